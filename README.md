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

The table gives each row of the specification with its worst figure over the corners, from one whole run of
`signoff run signoff/adc.toml` in CI on commit 32aa906 (SIGNOFF FAIL there: dc_inputs missed at ff_hot, and the
model rows not measured). All transistor figures come from schematic simulations with kit devices and estimated
wire loads. The amplifier core is not drawn yet, so no figure comes from an extracted layout, and the
real-number model is not built yet. Rows still open are listed in `signoff/pending`, which CI prints.

| Row | Limit | Figure | Where | Bench | Source |
|---|---|---|---|---|---|
| Residue gain error after trim | at most 0.4 % | 0.239 % (tt 0.091, ff_hot 0.179) | ss_cold | residue | schematic |
| Residue gain error after trim, 6 mismatch samples a corner | at most 0.4 % | 0.318 % | ss_cold sample 4 | residue | schematic |
| Residue gain error before trim (reported) | none | 0.091 to 0.319 % | tt, ff_hot | residue | schematic |
| Phase margin, active-feedback loop | at least 55 deg | 73.4 deg (tt 75.9, ff_hot 74.4) | ss_cold | loop | schematic |
| Phase margin, A2 loop | at least 45 deg | 85.6 deg | ff_hot | loop | schematic |
| Phase margin, CM loops | at least 45 deg | 86.3 deg | tt | loop | schematic |
| Eight DC inputs after power-up, reset code | at most 1 LSB | 1 LSB | tt | power_up | schematic |
| Eight DC inputs after trim, offset removed | at most 1 LSB | 3 LSB (tt 1, ss_cold 0), missed | ff_hot | convert | schematic |
| Supply power, comparators and logic included | at most 1.2 mW | 0.897 mW (analog 0.877, logic 0.020) | tt | power_up | schematic, logic from OpenSTA |
| Input-referred noise at 125 C (.noise estimate) | at most 500 uV | 479 uV (tt 434, ss_cold 419) | ff_hot | noise | schematic |
| DNL, missing codes, SNDR | 0.5 LSB, 0, 46 dB | not measured | | model | model not built |
| Model against transistors | at most 1 LSB | not measured | | convert | model not built |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | logic, reset | RTL in Icarus; the bench checks DOUT against the formula, not yet around the model |
| Flow violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 45.95 ns, 0.126 ns | slow and fast | flow | routed netlist |

The loop bench also reports A1 and A2 DC gains of 32.8 and 32.3 dB at tt (32.8 and 32.1 dB at ss_cold), a balance
b1 A1 / (b2 A2 + 1) of 0.978 at tt at the reset code, and an A2 closed-loop gain of 0.936 whose local slope varies by
1.1 to 1.4 % over VO = +/-0.5 V. The noise estimate at ff_hot, 125 C is made of 217 uV sampled on the input and
427 uV from the seven residues (627 uV sampled in the amplify phase, 374 uV of A2 reset charge and 115 uV of A1
reset charge, each in residue volts). The curves below come from the CI run on commit f629972, whose loop and
residue figures are the same to the last digit.

![Loop gains at tt](doc/img/loop_gain_tt.png)

![VO - VX over the residue range at tt](doc/img/vo_vx_tt.png)

![Residue gain against trim code at tt](doc/img/trim_tt.png)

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
closes once the reset has been released, about 6 ns after the edge at tt and at most 13 ns at ss, 1.08 V, 125 C.
Every closing waits for rst_b to have risen at the reset gates, through one short delay stage, so no charge lands
on VO while the reset still conducts. The logic changes its levels at the falling edge, and phasegen latches them
only between the opening and the closing of the next edge.

The trim applies DC levels at VIN for each code, fits the residue gain and the mid-scale offset by least squares
against the converter's transfer, and keeps the code whose gain lies nearest 2:

    python3 -m cyclic_adc.trim TESTER.json --out result.json

In the benches its tester is the converter's transfer with the residue gains that the macro fixture measures at
codes 0, 8 and 15 at the corner's process, 1.2 V and 27 C. Missing, garbled or out-of-range tester data ends with an error
and exit code 2, never with a code.

## 5. Tools and set-up

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the benches
at the typical, slow-cold and fast-hot corners and judges every row; only a last line SIGNOFF PASS is signed off.
It also needs ngspice 45 with d_cosim and Icarus Verilog, Yosys, OpenSTA and the OpenROAD flow scripts, and the
IHP SG13G2 kit under `$PDK_ROOT`, with KLayout, Magic and Netgen for the drawn core. Python 3 needs numpy and
gdstk, and pytest for the tests (`requirements.txt`).

Two commands do all set-up and work:

| Command | What it does |
|---|---|
| `make main` | builds from source, then converts the eight DC inputs on the whole transistor converter at tt and prints codes, errors and power |
| `make test` | what CI runs: unit tests, logic tests, then `signoff run` whole on signoff/adc.toml and signoff/core.toml |

`bash .ci/run` installs the packages and then calls `make test`. While designing, `make sim-BENCH CORNER=ss_cold`
runs one bench at one corner, `make gmid` writes the gm/ID tables in `gmid/`, `make layout` draws the amplifier
core into build/layout/amp_core.gds (`make layout-image` renders doc/img/amp_core_layout.png), `make crossings`
runs the shortest block benches at the corner crossings, and `make cpu-times` prints the CPU time of each bench
from the last whole run.

## 6. Benches and CPU time

The benches are listed below with the CPU time that each took in the same whole run (`make cpu-times` prints
it from `build/signoff/adc/spec`; command benches report their own CPU time as cpu_s).

| Bench | Runs | CPU per run | Longest run | Total |
|---|---|---|---|---|
| residue | 21 (3 corners, 18 samples) | 3.9 min | 7.0 min | 81.6 min |
| convert | 3 | 31.3 min | 41.8 min | 93.8 min |
| power_up | 1 | 26.5 min | 26.5 min | 26.5 min |
| loop | 3 | 0.8 min | 1.0 min | 2.4 min |
| noise | 3 (at 125 C) | 0.5 min | 0.6 min | 1.6 min |
| flow | 1 | 1.9 min (wall) | | 1.9 min |
| logic, reset | 1 each | seconds | | |

The whole sign-off took 206 CPU-minutes and 40 minutes on eight cores; CI as a whole took about 43 minutes,
over its aim of 30. The converter runs are the longest, at about 100 s of CPU per simulated microsecond at
reltol 5e-4, and most of them are repeated at 1e-4 after a 'timestep too small' (design notes, section 1.4), so
power_up and convert share their eight inputs over four and two simulations side by side.

The decks comparator, phasegen and mdac_residue feed no row, so `signoff run` does not run them; they are run by
hand with `make sim-NAME CORNER=...`. The logic power comes from OpenSTA on the synthesised netlist at 10 MHz, with
the switching activity of the logic testbench run on that netlist, because the RTL's internal names do not survive
synthesis.

## 7. Documents

`doc/design_review.rst` holds the review findings of the plan and the run that covers each.
`doc/design_notes.rst` holds the design failures met while building and their fixes.
