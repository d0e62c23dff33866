# bottomplate_cyclic_adc

bottomplate_cyclic_adc is an 8-bit, 1 MS/s cyclic ADC hard macro on IHP SG13G2 for the I or Q baseband of a
narrowband receiver. It converts a 1.0 Vpp differential input from one 1.08 to 1.32 V supply over -40 to 125 C,
using only the 1.2 V MOS, cap_cmim capacitors and a poly-resistor ladder.

One fully differential 1.5-bit MDAC with two ping-pong capacitor banks samples the input on the bottom plates and
recirculates its residue once per cycle of a 10 MHz clock. The MDAC uses active feedback. A unity-gain buffer A2
copies the residue VO to VX, which drives the feedback capacitors, so the finite-gain error of the main amplifier
A1 cancels when b1 A1 = b2 A2 + 1. A 4-bit code on A1 (TRIM[3:0]) sets that balance, and a Python trim procedure
picks the code from DOUT at tester DC levels. Two StrongARM comparators behind small resistively loaded
preamplifiers make the 1.5-bit decisions, and one SystemVerilog module sequences the ten cycles and forms DOUT
with digital redundancy. The amplifier core (A1, A2, Ca, Cb and both CMFB) is drawn by a gdstk script, and the
converter benches simulate its extracted netlist.

## 1. Block diagram

The signal path and the control are shown below.

```
 VINP/VINN -+-> capbank A <-+          +--------- amp_core ---------+
            |   capbank B <-+--sum---> | A1 (ota_a1, TRIM[3:0])      |--VO--+--> tracking bank, Ca
            |      ^    ^              | A2 (ota_a2), Ca = Cb        |--VX--+--> Cf bottom plates
            |      |    +-- DAC <----- | two SC CMFB, resets         |
            |      |                   +-----------------------------+
            +-> input mux <------------------------------------------- VO
                  |
   preamplifier + comparator hi, lo <-- ladder taps VCM +/- 62.5 mV (VREFP - VREFN)
                  | DEC_HI, DEC_LO
 CLK, RST_N --> cyclic_ctrl.sv --> levels --> phasegen --> switch phases
                  +--> DOUT[7:0], VALID
 IREF 10 uA --> bias --> A1 tail, A2 tail, CM replica, comparator preamplifier tails
```

## 2. Results

The table gives each row of the specification with its figures from the clean-clone run of `.ci/run` on commit
dabd79c, which took 51.3 minutes on 8 cores and ended SIGNOFF OPEN for the converter and SIGNOFF PASS for the
core. The transistor figures come from simulations in which the amplifier core is the netlist extracted from its
drawn layout (with each transistor's fingers merged) and the other blocks are schematics with estimated wire
loads. The model figures come from the real-number model with that corner's block parameters. Each residue gain
is the bank's slope, fitted with a free DAC term, and the error is the worse bank's. With the trim that reads the
geometric mean of the banks' slopes (section 4), the residue bench of a clean-clone CI run on commit d6539db, stopped
after that bench, kept the same codes 7, 6 and 8 and read the same residue figures at the three corners.
`signoff run signoff/adc.toml --release` was run once, on commit e2168ca before the longer reset window, and
ended SIGNOFF FAIL: its residue bench at ss_cold ran out of its 90 minutes while up to 16 ngspice runs shared 8
cores, and the model bench's fixture read 0.4032 % there. It was not run again on this build, whose rows in
`signoff/pending` would still stop it.

| Row | Limit | Figure | Where | Bench | Source |
|---|---|---|---|---|---|
| Residue gain error after trim | at most 0.4 % | 0.3025 % (bank A, trim code 6); tt 0.0318 % at code 7, ff_hot 0.1264 % at code 8 | ss_cold | residue | extracted core |
| Residue gain error after trim, 6 mismatch samples a corner | at most 0.4 % | not run in CI (section 7); `make mismatch` on d6539db: 0.2468 % at ss_cold sample 5 (tt 0.0772, ff_hot 0.1769 worst), every sample within 0.4 %, codes 4 to 10 | ss_cold | residue | extracted core, pending |
| Residue gain error before trim (reported) | none | 0.4294 % at ss_cold, 0.0846 % at tt, 0.1264 % at ff_hot (code 8); codes 0 and 15 read -0.512 and +0.590 % at tt | | residue | extracted core |
| Converter against fixture, residue gain (own row) | at most 0.1 % | 0.1423 %, missed (bank A); tt 0.0379, ff_hot 0.0362 | ss_cold | convert | extracted core, pending |
| Reset release ahead of every step-5 closing (own row) | at least 0.3 ns | 0.596 ns at ff_hot (tt 0.800, ss_cold 0.986) | | residue | extracted core |
| Phase margin, active-feedback loop | at least 55 deg | 67.27 deg at ss_cold, code 15 (tt 70.92, ff_hot 68.74; margins fall monotonically from code 0 to 15) | | loop | extracted core |
| Phase margin, A2 loop | at least 45 deg | 89.66 deg at ff_hot (tt 92.31, ss_cold 91.82) | | loop | extracted core |
| Phase margin, CM loops | at least 45 deg | 86.01 deg at tt (ss_cold 88.81, ff_hot 88.26) | | loop | extracted core |
| Phase margin, core alone with its load (core.toml) | at least 55 deg | 71.19 deg at ff_hot (tt 72.75, ss_cold 73.83), 73.52 deg at ss, 1.32 V, -40 C (own row) | | core_loop | extracted core |
| Eight DC inputs after power-up, reset code | at most 1 LSB | 0 LSB (codes 13, 46, 79, 112, 145, 178, 211, 243) | tt | power_up | extracted core |
| Eight DC inputs after trim, offset removed | at most 1 LSB | 0 LSB at every corner (trim codes 7, 6 and 8 at tt, ss_cold and ff_hot) | | convert | extracted core |
| Model against transistors on the eight DC inputs | at most 1 LSB | 0 LSB at every corner | | convert | model and extracted core |
| DNL, ramp histogram | at most 0.5 LSB | 0.2010 LSB (tt 0.2000, ss_cold 0.1409), INL 0.341 LSB at ss_cold | ff_hot | model | model |
| Missing codes | 0 | 0 at every corner | | model | model |
| SNDR at 479.5 kHz, -0.5 dBFS | at least 46 dB (48 stretch) | 48.24 dB (tt 49.07, ff_hot 48.59), THD -56.2 dB, ENOB 7.72 | ss_cold | model | model |
| Input tracking time constant over the full swing (own row) | at most 5 ns | 4.705 ns at VIN = 0 (tt 0.596, ff_hot 0.257) | ss_cold | tracking | schematic |
| SNDR with the measured tracking alone (own row) | at least 46 dB | 48.84 dB (tt 49.35, ff_hot 49.37) | ss_cold | tracking | model |
| Supply power, comparators and logic included | at most 1.2 mW | 0.914 mW (analog 0.894, logic 0.020) | tt | power_up | extracted core, logic from OpenSTA |
| Input-referred noise at 125 C (.noise estimate) | at most 500 uV | 454.6 uV (tt 415.8, ss_cold 405.3) | ff_hot | noise | extracted core |
| Comparator threshold error from +/-125 mV (own row) | at most 62.5 mV | 3.01 mV at tt (ss_cold 3.00, ff_hot 2.70), tt samples 6.0 to 21.0 mV | | comparator | schematic |
| Comparator decision time (own row) | at most 2.5 ns | 1.485 ns at ss_cold (tt 0.896, ff_hot 0.609) | | comparator | schematic |
| Logic bench failures (sequences and the model), unknown outputs after reset | 0, 0 | 0, 0 | | logic, reset | RTL in Icarus |
| Flow violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 45.95 ns, 0.126 ns | slow and fast | flow | routed netlist |
| Core DRC errors, LVS (core.toml) | 0, match | 0, match | | drc, lvs | drawn core |

All four planted faults were caught in that run: fault_circuit_model reads a tracking SNDR of 45.04 dB at ss_cold,
logic_low_polarity 42235 logic bench failures, and fault_layout and fault_circuit_loop fail the core's LVS and
core_loop (34.93 deg at ss_cold).

The gain error after trim is worst at ss_cold, where the code held from 1.2 V and 27 C meets 1.08 V and -40 C. The
trim reads each code's gain from DOUT against the transfer r' = G (r - D VREF / 2), with a free offset and input
scale (section 4), and keeps the code nearest a gain of 2 at 1.2 V and 27 C: code 6 on the ss die, whose slope
then drifts to +0.3025 % at 1.08 V and -40 C. The reset window is twice the first cut's, and the residue bench
prints the fit's coefficient on the residue before the last (memory): +1.02, +0.42 and +0.71 mV per volt at
ss_cold, tt and ff_hot. The earlier trim, which held the DAC step at VREF, kept codes 3, 1 and 4; there the slope
reads 0.3051, 0.1832 and 0.4632 % (at tt, where the trim condition is the corner, it read the gain 0.3 % high), so
the present trim is 0.12 % worse at ss_cold and better at tt and ff_hot (design notes, section 3). `make mismatch` on commit d6539db, outside CI (section 7), with
the trim that reads the geometric mean of the banks' slopes whatever their DAC weights, reads every sample within
0.4 %, the worst 0.2468 % at ss_cold, and keeps every sample on codes 4 to 10.

The loop bench at tt reads A1 and A2 DC gains of 32.8 and 32.3 dB and a balance b1 A1 / (b2 A2 + 1) of 1.214 at
code 8 (1.119 and 1.321 at codes 0 and 15). Its slow sweep reads an A2 closed-loop gain of 0.929 whose local slope
varies by 1.8 % over VO = +/-0.5 V at tt, 1.5 % at ff_hot and 1.9 % at ss_cold, with VO - VX up to 48 mV. The
convert bench's fit of the converter's own residues differs from the fixture's by 0.038 % at tt and 0.036 % at
ff_hot, but by 0.142 % at ss_cold (bank A, the converter reading +0.160 % where the fixture reads +0.303 %), where a
residue keeps a part of the one before and the fixture's two inputs do not stand for the converter's residue
sequence. Every input still converts exactly. The datasheet shows the
curves of this run (`make plots`).

## 3. Pins

The macro pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VINP, VINN | analog in | differential input, 1.0 Vpp full scale about VCM |
| VREFP, VREFN | analog in | VCM +/- 0.25 V from the board |
| VCM | analog in | VDD / 2 |
| IREF | analog in | 10 uA into the macro |
| CLK | digital in | 10 MHz, ten cycles per conversion |
| RST_N | digital in | asynchronous reset, active low |
| TRIM[3:0] | digital in | residue gain code, 8 after reset, held on pins |
| DOUT[7:0] | digital out | conversion result, held between VALID pulses |
| VALID | digital out | one clock cycle high when DOUT is new |

## 4. Operation

Bank A tracks VIN in cycles 8, 9 and 0 while A1 and A2 are reset. The rising edge that ends cycle 0 samples VIN,
and the comparators decide D1 on VIN through the input mux. In cycles 1 to 7 the banks alternate, one amplifying
the residue while the other tracks VO, and the comparators decide on each residue at the end of its cycle. The
logic captures the decisions at the falling edges and forms

    S = sum(D_i 2^(7-i), i = 1..7) + D8 / 2,    DOUT = clamp(floor(S + 128), 0, 255).

Every rising edge runs the same sequence in phasegen: the tracking bank's top plates open first (the sampling
instant), the comparators latch, all other switches open and the amplifiers are reset, and the new configuration
closes once the reset has been released, 10.7 ns after the edge at tt, 14.9 ns at ss_cold and 9.8 ns at ff_hot in
the residue bench of the CI run on commit 63b7143 (the crossing ss, 1.08 V, 125 C was not run with this window).
Every closing waits for rst_b to have risen at the reset gates, through one short delay stage, so no charge lands
on VO while the reset still conducts. The logic changes its levels at the falling edge, and phasegen latches them
only between the opening and the closing of the next edge.

The trim applies a fine staircase of DC levels at VIN for each code, fits the residue gain and the mid-scale
offset by least squares against the converter's transfer, and keeps the code whose gain lies nearest 2. The
transfer is r' = G (r - D VREF / 2): the DAC charge passes through the same closed loop as the held sample, so the
DAC step follows the gain, and a gain error moves each code edge by at most about (G / 2 - 1) VREF / 4. The fit
therefore reads every code edge from the share of the staircase below it and fits the edges to the transfer's,
with a free offset, a free input scale, since the converter's own VREF sets its full scale, and a free DAC weight of
bank B against bank A. DOUT gives each decision the weight w VREF / 2 over the product of the gains before it, so
the code edges hold the product of the two banks' gains but not each gain apart from the DAC weights: the gain
the trim reads is the geometric mean of the two banks' slopes, whatever their DAC weights. The production tester writes one
CSV row a conversion under the header `trim_code,vin_v,dout` (code 0 to 15, level within +/-0.6 V, DOUT 0 to 255),
with at least 64 levels at each of two or more codes. The trim package python/adc_trim needs nothing of the bench
harness and reads these captures:

    PYTHONPATH=python python3 -m adc_trim captures.csv --out result.json

Missing, garbled or out-of-range captures end with an error and exit code 2, never with a code. In the benches the
tester is the real-number model (section 5) with each bank's residue fitted on the macro fixture at codes 0, 8 and
15 at the corner's process, 1.2 V and 27 C and interpolated between, nominal thresholds and no noise, converting a
staircase of 1/64 LSB over +/-0.49 V. The benches write its captures into their run folder and the trim reads them
back as the command does.

## 5. Real-number model

The model in model/ is the analog part in real-number SystemVerilog under the product's own rtl/cyclic_ctrl.sv,
run in Icarus. At each rising clock edge it takes the configuration that the logic's levels held during the cycle
that ends, and in that order

    V(0) = vtrack(t_s) - Vos + n_s,        dvtrack/dt = (VIN - vtrack) / tau(vtrack),
    D    = +1 if u > Vth,hi + n_c,  -1 if u < Vth,lo + n_c,  else 0,   u = VIN or VO,
    VO   = G (x - w D VREF / 2) + c + n_r,

with x the held sample of the bank that amplifies (G, w and c of bank A or B, and no c on bank A's first residue).
The DAC charge passes through the same closed loop as x, so the DAC step follows the gain, and its weight w is 1
when it does so exactly. G, w and c are the residue bench's fit with a free DAC term; the fixture's six residues a
bank at a code do not determine a curvature as well, so the model has none. VO = 0 in reset. The noise terms come from one seeded generator. The model bench takes every parameter from
block runs of its own at the corner: each bank's residue fit at the trimmed code on the macro fixture, both
comparator thresholds from the comparator fixture, tau against VIN from the tracking fixture, and n_s and n_r
from the .noise estimate of the noise bench (n_s the sampled input, n_r the amplify phase and both resets of a
residue). The comparator noise does not show in .noise and is taken as 1 mV rms, an assumption. The model then
converts a ramp of 8500 conversions over +/-0.51 V for the histogram DNL and 1024 conversions of a 479.5 kHz sine
(491 cycles) at -0.5 dBFS for the SNDR, and the convert bench runs it without noise on the same eight DC inputs as
the transistor converter.

## 6. Tools and set-up

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the benches
at the typical, slow-cold and fast-hot corners and judges every row; only a last line SIGNOFF PASS is signed off.
It also needs ngspice 45 with d_cosim and Icarus Verilog (the logic in co-simulation and the real-number model),
Yosys, OpenSTA and the OpenROAD flow scripts, and the IHP SG13G2 kit under `$PDK_ROOT`, with KLayout, Magic and
Netgen for the drawn core. Python 3 needs numpy, gdstk and matplotlib, and pytest for the tests
(`requirements.txt`). The trim package python/adc_trim needs numpy alone.

Two commands do all set-up and work:

| Command | What it does |
|---|---|
| `make main` | builds from source, then converts the eight DC inputs on the whole transistor converter at tt and prints codes, errors and power |
| `make test` | what CI runs: unit tests, logic tests, then `signoff run` whole on signoff/adc.toml and signoff/core.toml |

`bash .ci/run` installs the packages and then calls `make test`. While designing, `make sim-BENCH CORNER=ss_cold`
runs one bench at one corner, `make gmid` writes the gm/ID tables in `gmid/`, `make layout` draws the amplifier
core into build/layout/amp_core.gds (`make layout-image` renders doc/img/amp_core_layout.png), `make crossings`
runs the shortest block benches at the corner crossings, `make mismatch` runs the residue bench on its six
mismatch samples a corner outside CI (27 to 31 CPU-minutes a sample in the run on commit d6539db), `make cpu-times` prints the CPU
time of each bench from the last whole run, and `make plots` draws the datasheet's curves from it into doc/img.
`make main` prints a line as each converter run starts and ends.

## 7. Benches and CPU time

Every bench that feeds a row runs the analog macro itself as its fixture: the bias cell on the 10 uA IREF, the
transistor phasegen on CLK, both capacitor banks, the mux, the comparators and the ladder. Only the phase levels
come from bench sources, and in power_up and convert the logic runs in d_cosim. IREF reaches the macro over 1 pF
of pin and line capacitance in every bench. The table below gives the CPU time of each run as the benches
printed it (cpu_s) in the clean-clone CI run on commit dabd79c, which took 51.3 minutes on 8 cores with
core.toml beside it.

| Bench | Runs | CPU per run | What one run simulates |
|---|---|---|---|
| residue | 3 corners (mismatch samples stop, see pending) | 14 min at tt, 20 min at ff_hot, 26 min at ss_cold | trim codes 0, 8, 15 with two conversions each at 1.2 V, 27 C, the same at the corner, then the held code |
| convert | 3 | 31 to 34 min | the same trim, the comparator thresholds, eight DC inputs on two converters after a 200 ns supply ramp, the held code beside them, then the model on the same inputs |
| model | 3 | 21 to 23 min | the same trim, the held code, the comparator, tracking and noise fixtures, then the model's ramp and sine |
| loop | 3 | 6 min | steady states at codes 0, 8 and 15, .ac, and a slow sweep |
| power_up | 1 | 15 min | eight DC inputs on two converters from a 1 us supply ramp |
| noise | 3 (at 125 C) | 2.2 to 2.5 min | a steady state and .noise |
| comparator | 3 corners and 6 tt samples | 1.6 to 2.8 min | input staircases through the mux on both comparators |
| tracking | 3, and 3 more under fault_circuit_model | 1.5 to 2.1 min | nine VIN steps on bank A's input tracking, then the model's sine |
| core_loop (core.toml) | 4, and 3 more under fault_circuit_loop | under 1 min | the macro to a steady amplify phase, then .ac of the core |
| flow | 1 | 3 min (wall) | synthesis, place and route of the logic |

The converter's sign-off took 295 CPU-minutes in all (`make cpu-times`: convert 99, model 67, residue 60, loop
18, comparator 18, power_up 15, tracking 10.5, noise 7), and core.toml 4.5. That is about half the CPU time of
the CI run on commit 63b7143 (575 CPU-minutes), in the benches whose circuits and decks did not change as well
as in the others; the cause was not traced. It is still above CI's aim of 30 minutes on 8 cores, and a machine
with 2 cores, on which CI's 120 minutes hold about 200 CPU-minutes, could not run it. Each trim converts a
staircase of 1/64 LSB at 16 codes on the model, about a minute of CPU. Every ngspice run of the benches waits for
one of the machine's slots, one a core, held by a lock file for as long as the run lives (`cyclic_adc.spice`).
The fixture runs with a 0.5 ns step ceiling, because with the longer reset window a 2 ns ceiling stopped every
tester run on a timestep too small at node vcm. Every run that stops is repeated once at a tighter setting
(reltol 5e-5 for the fixtures and core_loop, reltol 1e-4 with a 0.5 ns ceiling for the converter runs, a 0.5 ns
ceiling for the comparator), and the converter benches print how many runs were repeated (none in that run). The
18 residue mismatch samples, at 27 to 31 CPU-minutes each on this machine in the `make mismatch` run on commit
d6539db (which shared the machine's slots with a CI run), run only under `make mismatch`. CI time and the samples are in `signoff/pending`. A run has no
wall-clock limit of its own; sign-off's minutes for each bench bound it.

The decks phasegen and mdac_residue feed no row on their own; `make sim-phasegen CORNER=...` runs the first by
hand, and the second is the transient that the residue, convert and loop benches run. On its own, mdac_residue
converts two inputs at the reset code, and `benches/mdac_gain.py` fits each bank's untrimmed residue gain from
them, which makes it the capacitor banks' shortest bench at the corner crossings. The logic power comes from
OpenSTA on the synthesised netlist at 10 MHz, with the switching activity of the logic testbench run on that
netlist, because the RTL's internal names do not survive synthesis.

## 8. Amplifier core layout

The amplifier core is drawn by `layout/amp_core.py` (gdstk) in 427.4 by 101.5 um (43,371 um2). A1's and A2's input
pairs and mirrors are common-centroid finger rows with a dummy at each end. Ca and Cb are each 16 unit cap_cmim
of 7.05 um in two common-centroid rows inside a ring of 24 dummy units, and each CMFB sense capacitor is four
units in common-centroid order. The reset gates' PMOS sit in their own N-wells on VCM, every block has a guard
ring, and every port is labelled on metal in the top cell. `signoff run signoff/core.toml` checks DRC and LVS and
runs core_loop on the extracted core. The wiring is one trunk per net in a channel with one drop per terminal.
Magic extracts every gate finger as its own transistor (313 in the core), and PSP evaluation sets the CPU time of
every converter bench, so `make layout` also merges the fingers of each transistor into one device with ng
fingers, the summed width and the summed junction areas (`tools/merge_fingers.py`, 140 devices). That netlist,
with every wire capacitance of Magic's, is the one both configurations simulate (the cell's `extracted` key), and
LVS matches it as it matches Magic's (design notes, section 1.4).

The summing nodes float through the amplify phase, so any difference between the p and n halves in their coupling
to a switching net becomes an offset. The two nets of each pair run on neighbouring trunks between vss shields and
over the same span, the summing pairs sit at the edges of the channel next to their own blocks, and every block
that holds a pair net is drawn as its own mirror image with mirrored drops. The CM control nodes (cmc1, cmc2,
vrep and the CMFB's switched nodes) run as their own group of trunks between vss shields, with vss wires beside
every clock drop in the CMFB and reset blocks, because clock charge on them shifts the output common mode of one
bank's amplify phase against the other's. `tools/pair_caps.py` prints each pair's coupling to every other net from
an extracted netlist, and with `--clocks` each clock's coupling into the CM control nodes. On the extraction of
this layout every coupling of inp/inn matches within 0.081 fF and of sp2/sn2 within 0.030 fF, and no clock couples
more than 0.32 fF into a CM control node, where the previous layout coupled 8 to 17 fF.

![Amplifier core layout](doc/img/amp_core_layout.png)

## 9. Documents

`doc/datasheet.rst` is the converter's datasheet. `doc/design_review.rst` holds the review findings of the plan
and of the first circuit, and the run that covers each. `doc/design_notes.rst` holds the design failures met
while building, their fixes, and the corner crossings.
