.. ------------------------------------------------------------------------------
.. design_notes.rst    Design failures met and their fixes
.. ------------------------------------------------------------------------------

============
Design notes
============

1. Design failures
==================

Each entry below is a failure that a run showed during the first build of the converter, with its cause and
its fix. The runs are schematic simulations at the typical corner unless an entry names another.

1.1 Amplifier core and capacitor banks
--------------------------------------

Operating point of the residue deck
   The first operating point failed in gmin and source stepping. Bank plates and CMFB refresh capacitors
   floated at t = 0. Both banks now track for the first 2 ns of the deck and clk_a starts high.

VO common mode 67 mV low
   The tails ran 6 to 8 % below their mirror ratio because their drain voltage differed from the diode's, and
   the CM loop was too weak to pull the outputs back. The tail length went from 0.5 to 1 um, the vbias diode was
   matched to the sinks as they run, and the sense capacitors went from 50 to 80 fF.

A2 gain 31.6 dB
   The output sinks set the output conductance. They were lengthened from 1.5 to 2 um, which gave 32.2 dB.

Second residue 0.15 % high
   A 3 ns reset left 0.7 mV on VO (time constant about 0.6 ns), so each residue remembered the one before.
   Differential shorting gates were added across A1's inputs, A2's summing nodes, VO and VX, and the reset
   gates of A2's summing nodes and of the CM control nodes were widened.

Trim span +/-0.23 % and off-centre by +0.38 %
   The trim unit current was too small and the partial second path too strong. The unit went from 0.6 to
   1.08 uA and the partial path from 0.25 to 0.2 of the sink, then the balance was recentred.

Output common mode 70 to 90 mV off at ss_cold and ff_hot
   The fixed vbias diode was 16 to 20 mV away from the CM control voltage that the sinks needed at the
   extremes, and the sense capacitors (80 fF against about 0.6 pF on the control node) divided the correction
   by about five. A one-fifteenth replica of an A2 half now makes the CM reference, within 1 to 5 mV of the
   needed control voltage at every corner.

Residue ringing at ss_cold (period about 25 ns)
   A transmission-gate PMOS in an N-well on VDD measured 48.6 kohm at mid-rail at ss_cold, 1.08 V, -40 C, and
   the summing-node, feedback and DAC switches sit inside the loop. The PMOS wells of the signal switches are
   now on VCM (a 4 um PMOS drops from 113 to 14 kohm), and the summing-node, feedback and DAC-mid switches are
   wider.

Second residue 1.0 to 1.7 % high at ss_cold
   The 3 ns reset left about 9.5 mV on VO and 2.6 mV across A2's inputs, so Ca and Cb began the next amplify
   with the wrong charge, and the CMFB refresh clocks swapped at the falling edge in mid-amplify. Step 5 moved
   from about 3.5 to about 6 ns at tt, the reset driver grew from 0.5/1 um to 3/6 um, and the refresh clocks
   now swap once per cycle, only inside the reset. About 56 uV is left on VO, and the error fell to +0.44 %.

Bank B floating in the idle cycles
   With no switch closed, bank B drifted to about 0.87 V over 300 ns at ff_hot. It now tracks VO, which the
   reset holds at VCM, through cycles 8, 9 and 0.

Phase margin 47 deg at ss_cold
   The summing-node and feedback switch PMOS was one 24 um finger. In the kit model a single PMOS finger
   wider than about 12 um has a much higher threshold, and at ss_cold near mid-rail it measured 57 kohm
   against 2.4 kohm for the same width in eight fingers. With A1's input capacitance it made a pole near
   34 MHz inside the active-feedback loop. The switch is now eight fingers, and the phase margin at ss_cold
   is about 75 deg.

Noise above 500 uV at 125 C
   Most of the amplify-phase noise sampled on the tracking bank was leakage shot noise of the large PMOS
   switches on the floating summing nodes, rising as 1/f^2 toward the 1 kHz start of the integration, not
   OTA flicker noise. The summing-node switch is now a 6 um NMOS with a 2 um PMOS, and the common-mode
   resets of A2's summing nodes are small (a wide switch still clears the differential part).

Balance 0.45 % high after the switch change
   The smaller switches lowered the summing-node capacitance, which raised b1. The partial second path of
   A1 went from 0.28 to 0.19 of the sink to recentre the balance at tt.

A1 output common mode 35 to 50 mV high
   With the smaller second path, the remaining output sinks ran below the mirror current at the replica
   density, and the CM loop's finite gain left the difference. The sinks went from 7.5 to 8.5 um; the
   common mode is now within 8 mV of VCM at every corner.

Trim span +/-0.42 % in uneven steps
   The span must hold Ca/Cb and Cs/Cf mismatch with the process spread. The trim unit went from 1.08 to
   1.32 uA and the auxiliary base share from four units to two, with the main share lowered to keep the total
   tail at 150 uA. A code sweep of the earlier residue deck (ideal bias, 1.2 V, 27 C, vin = 0.05 V) reads
   -0.48 to +0.42 % at tt, -0.62 to +0.42 % at ss and -0.79 to +0.41 % at ff, in steps of 0.056 to 0.073 %,
   0.067 to 0.082 % and 0.078 to 0.095 %. The steps grow toward code 15 because the auxiliary pair's gm/ID
   rises as its current falls. Fifteen steps of at most 0.08 % can reach +/-0.6 % only if all are equal, so
   the span and step goals cannot both hold with a binary 4-bit code, and the item stays open.

Wire loads of the drawn core
   The first floorplan put 100 to 110 fF on A1's inputs, 150 to 170 fF on A2's summing nodes and about 200 fF
   on the outputs, against 5 to 20 fF estimated, and the loop crossover fell to 14 to 18 MHz. The summing-node
   blocks now sit at one end with the summing trunks 1.2 um apart and the output trunks 0.8 um apart, which
   gives about 50, 62 and 125 to 130 fF and a crossover of 18 to 23 MHz.

DRC of the drawn core
   The PMOS implant was drawn 0.18 um past Activ where the gate needs 0.30 um (pSD.i), the wider implants of
   neighbouring rows then came too close (pSD.b), and contacts spread along a bar were snapped edge by edge,
   so one came out 0.165 um wide and read as a contact bar (CntB). One implant now covers each PMOS block,
   and each contact is snapped at its centre.

LVS with estimated loads
   LVS refused the schematic while the cparasitic wire estimates were in amp_core. They were removed once the
   layout matched, because the extraction carries the real loads.

Residue offset of -3.5 mV from the drawn core
   The power_up bench read every code 2 LSB high once the core was extracted. The mdac_residue fixture at tt
   (single runs of this build by ``signoff sim``, extracted core, other blocks schematic),
   code 8, gave residue offsets of -3.28 and -3.76 mV (banks A and B) on the extracted core against +0.03 mV on
   the schematic, and the same extraction with each coupling capacitor replaced by the mean of itself and its
   p/n mirror gave +0.10 and +0.11 mV. The channel ordered trunks by name, so the two halves of each pair had
   different neighbours: inp saw 4.18 fF to sn2 where inn saw 0.77 fF to sp2, and rst_b, which swings the
   whole supply at the reset release, coupled 0.9 fF more into inn than into inp. Each pair now runs on
   neighbouring trunks between vss shields over one span, the summing pairs sit at the channel edges, and the
   blocks that hold pair nets are drawn as mirror images with mirrored drops. The couplings of inp/inn and
   sp2/sn2 now match within 0.09 fF, the offsets read -0.044 and -0.055 mV, and the core grew from 385 by 68
   to 399 by 76 um.

Noise 546 uV at ff_hot with the symmetric layout, first attempt
   The noise bench at ff_hot (125 C, single runs by ``signoff sim``, extracted core, other blocks schematic)
   read 474 uV on the earlier layout and 546 uV on the symmetric one, both
   with 1 pF on IREF, against a limit of 500 uV. The whole rise is below 1 MHz: integrated to 1 MHz the
   amplify-phase noise on the tracking bank is 604 uV against 405 uV, while above it the two spectra agree
   within 4 %. Every OTA device's share rose about threefold in power. In the steady state that the bench
   holds, the output common mode in bank A's amplify phase sits 77 mV above VCM (1.32 V supply) and the
   summing nodes 50 mV above it, against 50 and 20 mV on the earlier layout, so the P+ junctions of the reset
   PMOS, whose wells sit on VCM, are forward biased further. Their conductance sets where the floating summing
   nodes stop following the capacitive feedback at low frequency, below which OTA flicker noise reaches VO
   with a higher gain. The bench integrates from 1 kHz although the summing nodes are reset every 100 ns,
   which overstates this part, but its method stays as it is. The cause of the larger common-mode step in the
   symmetric layout was found afterwards in the coupling of the clocks into the CM control nodes (section 1.5).
   A trial layout on the branch cm-coupling, not part of this build, runs cmc1, cmc2, vrep and the CMFB's
   switched nodes in their own shielded group with grounded wires beside every clock drop in the CMFB blocks,
   which brings each of their clock couplings below 0.55 fF. Shielding the trunks alone left about 8 fF,
   because drops running side by side 0.22 um apart inside a block couple about 0.2 fF per um, against 0.03 fF
   for a trunk crossing. On it the noise bench at ff_hot reads 463.6 uV,
   the output common mode lies within 2 mV of 0.652 V in both banks' amplify phases, and core.toml passes.
   That branch was lost before it was merged, and the layout of this build redraws it (section 1.1, Clock
   coupling into the CM control nodes). The noise bench at ff_hot reads 460.8 uV on it, and the row is met.

Offset layout iterations
   While the pairs were made symmetric, the upper trunk of a pair picked up about 0.4 fF more from crossing
   nets because its drops were longer, the bottom gate bar's drop of A1's pair crossed the row so inn took
   about 0.9 fF more of the tail, a single reset gate across a pair faced vcm tracks on one side, and a tie in
   rounding capacitor tabs to the grid broke the mirror of Ca and Cb. The drops of a pair now run on to its
   farther trunk and reach as far as the farther terminal, gates across a pair are drawn as two mirrored
   halves, and ties round toward the group's axis. Centring the M2 tracks in every row broke M2 spacing in the
   0.3 um fingers, and a centred track off the 5 nm grid broke via enclosures, so tracks are centred only in
   rows with two gate bars and snapped to the grid.

Clock coupling into the CM control nodes
   On the symmetric layout rst, clk_a and clk_b coupled 8 to 17 fF into cmc1, cmc2 and vrep, which gave each
   bank its own output common mode in its amplify phase. The layout now runs cmc1, cmc2, vrep and the CMFB
   switched nodes as their own group of trunks between vss shields, with vss wires beside every clock drop in
   the CMFB and rc1/rc2 blocks. Each clock sits at the channel edge nearest most of its drops. Pairing every
   clock with its complement on neighbouring trunks was tried first, but then the rst_b drops ran beside the
   output drops across the channel (26 fF on vop), and clk_b took 305 fF to vss from the guard wires. On the
   extraction of this layout (``tools/pair_caps.py --clocks``) no clock couples more than 0.32 fF into any of
   those nodes, inp/inn still match within 0.081 fF and sp2/sn2 within 0.030 fF, and the output common mode
   lies at 659.0 and 660.2 mV in the two banks' amplify phases at ff_hot (VCM 660 mV). Ca and Cb are now 16
   unit capacitors of 7.05 um in two common-centroid rows inside a ring of 24 dummies, and each CMFB sense
   capacitor is four units in common-centroid order. Sign-off's LVS merges parallel cap_cmim by area, so the
   schematic keeps one capacitor for each. A first version of the capacitor arrays made core_loop stop on a
   timestep too small at ff_hot (node vcm), and a reordering of the CMFB rows cleared it. The two halves of
   each CMFB refresh pair still couple unequally to vrep (0.58 against 0.08 fF for r1p and r1n), as they did
   before.

Input tracking 8.6 ns at ss_cold
   The tracking bench read a time constant of 8.57 ns at VIN = -121 mV at ss_cold (3.67 ns at the ends of
   the swing, 0.85 ns at tt), against 5 ns. The input switches were capbank_tg1 (1 um NMOS, 4 um PMOS), which
   reach about 27 kohm when a side sits 60 mV below vcm at ss, 1.08 V, -40 C, and the top-plate switch adds
   about 2.7 ns at every level. With capbank_tg2 (2 um NMOS, 24 um PMOS in eight fingers) in their place the
   bench read 3.36 to 4.37 ns, but the tester runs of the model bench at ss, 1.2 V, 27 C and of the convert
   bench at tt both stopped on a timestep too small at node vcm, 0.3 ns after a clock edge (3.50 and 1.80 us),
   where no run had stopped in the CI run before. The PMOS wells of the switches sit on vcm, and the wide
   PMOS put far more junction there. The input switches are now capbank_tg4, with a 6 um NMOS and the 4 um
   PMOS of capbank_tg1, and the bench reads 3.34 to 4.71 ns at ss_cold (worst at VIN = 0). The switches on VO
   stay capbank_tg1. The time constant changes with VIN, and the model's sine takes it from this bench.

1.2 Comparator, ladder, bias and phase generator
------------------------------------------------

Comparator hysteresis of about 20 mV
   The NAND latch loaded the StrongARM's internal nodes, and its charge depended on the state it held, so the
   previous decision won. Two buffer inverters now sit on each side.

Thresholds at +/-115 mV
   The evaluating comparators pulled about 3.5 fC from each ladder tap, so the taps dropped about 23 mV during
   the decision. The tap decoupling went from 150 fF to 1 pF and the ladder current from 2.4 to 4.8 uA.

Bias 7 % high (11 % at ff_hot)
   The NMOS mirror's drain sat about 0.3 V above its diode's. The NMOS pair is now self-cascoded.

Top plate opened 0.5 ns after the clock
   The clock passed too many gates before the top-plate driver. A skewed first inverter and one complex gate
   on the squared clock bring it to 0.29 ns at tt (0.51 ns at ss_cold).

CMFB refresh clock at the sampling edge
   clk_b opened with the squared clock, before the top plates, so refresh charge landed on the sampled residue
   (up to 4 mV on VO when a refresh switch closed at the edge). The refresh pairs now swap once per cycle from
   a toggle flip-flop: the pair that was on opens at step 2 and the other closes at step 3, inside the reset.

Reset left 8 mV on VO at ff_hot
   The rst driver was sized for 20 fF, but the reset gates in amp_core load it with about 200 fF. The rst and
   amp-phase drivers were widened.

Converter thresholds at 213 to 270 mV
   The StrongARM kicked its inputs by about 66 mV differential through the 1/2 um mux and pulled the signal
   common mode down by about 70 mV at clkc while the ladder taps stayed put, so the converter saw its
   thresholds at 219 to 228 mV at tt and down to -270 mV at ss_cold. The 100 fF across the inputs held only
   the difference and carried charge from one residue to the next. A continuous preamplifier with rppd loads
   now sits ahead of the latch, with the signal and reference pairs on separate tails biased from the IREF
   diode, and the capacitor is gone. The comparator bench in the macro fixture reads +/-126.5, +/-123.5 and
   +/-123.7 mV at tt, ss_cold and ff_hot and a kick of 6 to 11 mV. On six mismatch samples at each corner
   (``signoff sim signoff/adc.toml comparator --corner C``, run outside CI) the worst errors are 21.0 mV at tt,
   21.0 mV at ss_cold and 23.6 mV at ff_hot, with a threshold sigma of about 7 to 8 mV. CI runs the tt samples
   only, to save about 60 CPU-minutes. With VO from the MDAC, the residue path reads 125 to 128 mV at ss_cold and ff_hot.

Preamplifier gain of 0.4
   The first preamplifier paired inp against inn and refp against refn in weak inversion. Each pair then
   carried the whole 125 mV at the threshold, the gain fell to 0.4 and the offset reached about 25 mV, so a tt
   sample read +153.5 and -84.5 mV. Each signal input is now paired with the tap on its own side, so both
   pairs sit near balance at the threshold. The gain is 2.8 and the offset sigma about 4 mV.

Comparator fixture start-up
   The comparator fixture stopped on a timestep too small at its second edge at tt, and one ss_cold sample
   failed its operating point at node vcm. The supplies now ramp from zero with uic, and a run that stops is
   repeated once with a 0.5 ns step ceiling.

Step 5 racing the reset release
   Every closing of step 5 came from the same delayed edge (c5) as the reset release. At ff_hot rst crossed
   VDD/2 5.52 ns after the clock while the comparator mux closed at 5.48 ns and the amplify switches at
   5.55 ns, so the comparator and bank charge landed on VO while the reset still conducted and A2 kept part of
   it. The closings now wait for a hold signal that falls only after rst_b has risen at the reset gates,
   through one short delay stage. The phasegen deck reads a reset lead of 0.96, 1.49 and 0.72 ns at tt,
   ss_cold and ff_hot, and 0.62 ns at its fastest crossing. The last closing lands 13.0 ns after the edge at
   ss, 1.08 V, 125 C, which leaves 86 ns of amplify window.

1.3 Control logic
-----------------

First conversion after reset
   The counter started straight at cycle 8, so the first falling edge loaded DOUT and VALID from a conversion
   that never ran. A state FIRST (cycle 8 with nothing to capture) now follows the reset state.

1.4 Benches
-----------

A2 loop gain of 0.06 at low frequency
   With the main loop closed, the returned signal at A2's feedback capacitor came mostly through A1, so the
   inner loop had no crossing to read. The loop bench now opens the main loop for the A2 loop with an AC short
   on A1's inputs, and reads the main loop with the A2 loop closed.

VO sweep stopping at +0.44 V
   The sweep turned VREFP below VCM, where the DAC's PMOS-only switch to VREFP does not conduct. The sweep now
   takes each half of the range with the decision that keeps VREFP above VCM and VREFN below it.

Timestep too small in the converter runs
   With method=gear the PSP devices stopped ngspice on 'timestep too small' at cycle edges, at reltol 2e-3 at
   3.6 us and at 1e-3 at 3.5 us into a run. The converter runs use reltol 5e-4 and repeat a run once at 1e-4 if
   it still stops; the benches print how many runs were repeated. After the comparator-input capacitor was
   added, runs at 5e-4 stopped too, each time where a clock edge starts (1.4, 2.0, 3.5 and 5.5 us), so most
   runs now take the slower repeat. The cause at those breakpoints is not found yet.

Models missing in side-by-side runs
   Two ngspice runs started in one folder each rewrote .spiceinit, so one of them read it half written, loaded
   no OSDI models and stopped on 'unknown model type psp103va'. The file is now written once before the runs
   start.

d_cosim time reversal
   The Icarus shim of d_cosim prints an error when ngspice steps back behind the logic's time by more than one
   1 ps tick, and goes on. The logic acts only on clock edges 50 ns apart, so the message is counted and
   printed as cosim_time_reversals instead of failing the run.

Codes repeated after a lost VALID pulse
   A measure that fails in ngspice keeps its old value, so a converter run that ended early printed the first
   code again for the missing conversions. The benches now check that each VALID pulse lies one conversion
   after the one before.

Banks trimming in opposite directions
   The earlier residue deck read bank B's gain from a second residue taken after a decision of +/-1, so any
   error of the reference term (VREF through the bench's 100 ohm and the DAC switches) was read as bank B's
   gain. With a decision of 0 on both residues (vin = 0.05 V) the two banks agree within 0.01 % at every code
   (-0.539 and -0.541 % at code 0, +0.304 and +0.307 % at code 15, tt). The residue fixture now fits each
   bank over recirculated residues of several conversions.

Timestep too small at node vcm in the macro fixtures
   With the whole macro as the fixture, gear at reltol 5e-4 stopped 0.3 ns after a clock edge with trouble at
   node vcm, with step ceilings of 2, 1 and 0.5 ns, and with abstol 1e-10, vntol 1e-5 or maxord 2 alike. The
   trapezoidal rule at 5e-4 ran one six-conversion run to its end in 741 CPU-s, but in a whole sign-off it
   stopped the same way on most mismatch samples and on the ss_cold and ff_hot runs. The fixture runs gear at
   1e-4, which ran through every time, at about 200 CPU-s per simulated microsecond. The cause is not found.

   With the shielded core layout, gear at 1e-4 stopped the same way in the loop bench's steady state at
   ss_cold (3.60 us, node vcm), in the CI run of commit 35ef2f7, so the loop rows had no figure there. The
   steady states of the loop and noise benches now repeat such a run once at 5e-5, as the fixture runs and
   core_loop do.

Extracted core with every gate finger a device
   Magic extracts each gate finger of the drawn core as its own transistor, so the extracted amp_core held 313
   PSP instances where its schematic has 141 devices, many of several fingers, and the macro fixture held 609.
   PSP evaluation takes most of the fixture's CPU time. ``tools/merge_fingers.py`` now merges the fingers of one
   model and size whose four nets are equal (drain and source in either order) into one device with the summed
   width, ng fingers and the junction areas and perimeters summed on the net they sit on; every capacitance
   passes unchanged. The merged netlist (140 devices) is the one that sign-off simulates (the cell's
   ``extracted`` key), and LVS matches it as it matches Magic's. The kit's model divides w evenly over ng and
   takes given junction areas as they are, and its mismatch scales with the total w l, so the statistics are
   those of the separate fingers. A single transistor of four fingers carries the same current to 1e-10 in
   strong inversion and 0.7 % less at a gate voltage of 0.3 V (tt), where the model's finger count enters. On
   the core's own bench at tt the merged netlist reads a phase margin of 72.67 deg, a unity-gain frequency of
   21.1 MHz and a loop gain of 23.22 dB against 72.38 deg, 20.4 MHz and 23.02 dB with the separate fingers, and
   takes 45.6 CPU-s against 62.7. In the CI run on commit 76ef34e the converter's sign-off took 208 CPU-minutes
   against 503 on commit 6e6de0a, and the whole run 37.5 minutes against 80. The residue bench reads 0.4302 %
   at ss_cold (trim code 3) where it read 0.4584 % (code 2), the phase margins move by less than 0.7 deg, and the
   noise by less than 2 uV.

Layout fault stopping the build
   With the merged netlist made by ``make layout``, the layout fault's copy stopped in its build step, because
   ``signoff extract`` refuses a layout that does not match its schematic and make then failed. The layout
   target now writes no merged netlist in that case and goes on, so sign-off's own LVS on the GDS reports the
   fault, and ``signoff run signoff/core.toml --only faults`` catches both planted faults again.

Fixture runs split by trim code
   To shorten the wait for the tester, each trim code of a fixture run was given its own ngspice run, side by
   side (commit 0c707df). Alone on the machine the residue bench at tt then took 8 minutes and 637 CPU-s with
   the same figures. In the CI run on commit c2bd00b, though, the tester run of code 0 alone at ss, 1.2 V, 27 C
   stopped on a timestep too small at reltol 1e-4 and again at 5e-5, in the residue, loop and convert benches
   alike, where the run of the three codes together had run through. Under CI load the split runs also put up
   to 30 ngspice processes on 8 cores, and the CPU time of a run grew by about 30 %. The split was reverted.

Residue mismatch samples beyond CI's time
   Each mismatch sample re-trims on the macro fixture (three codes with two conversions each at 1.2 V and
   27 C, then the held code at the corner). The 18 samples took about 9 CPU-hours on the extracted core with
   separate fingers, so in CI a sample run of the residue bench stops with that reason and the mismatch row
   stays open. ``make mismatch`` runs them outside CI (section 3), at 12 to 20 CPU-minutes a sample on the
   merged netlist.

Loop probes in the extracted core
   The loop bench found its probes (Cb and the CM inputs) by instance name inside amp_core, and the extracted
   core is flat. The probes are now found by their nets.

Converter waveforms without names
   ngspice wrote the converter's waves without vector names and with a scale column each, so the fit read
   nothing. The write now sets wr_singlescale and wr_vecnames.

Loop sweep short of the range at ff_hot
   The loop bench of the CI run on commit ebd92de stopped at ff_hot because its slow sweep, which ramps the
   reference difference to 0.5 V, moved VO only from -0.490 to +0.473 V, short of the 95 % of +/-0.5 V that
   the gain spread is read over. The reference term and the offset both take a few percent there. The ramp
   now runs to 0.55 V, and the same bench at ff_hot (schematic blocks, earlier core layout) reads margins of
   70.9, 89.8 and 87.1 deg.

Timestep too small at node iref
   The comparator bench stopped at the ff_wcs crossing (ff, 1.32 V, 125 C, wcs passives) 0.35 ns after its
   first clock edge with trouble at node iref, at both step ceilings. The bench's IREF was an ideal current
   source into the bias diode, whose node carried only 10 fF of wire load, and the comparators' preamplifier
   tails mirror from that node. Every bench now gives IREF 1 pF of pin and line capacitance, and the same run
   reads thresholds within 3.3 mV and a decision time of 0.63 ns. In the macro fixture the capacitor let two
   short runs through that had stopped at reltol 5e-4 (0.40 us) and 1e-3 (0.096 us), but a six-conversion
   run at 1e-3 still stopped at 5.6 us with trouble at node vcm. The fixtures therefore stay at 1e-4.

Start of the convert bench
   The convert bench spent 1.9 us of each converter run before its first sample, behind a 1 us supply ramp.
   Power-up is the subject of the power_up bench alone, so convert now ramps in 200 ns, as the residue
   fixture does, and shares its eight inputs between two converters instead of four. The clock, reset and
   sampling times follow the ramp, and the VALID pulses are checked against the first sampling time that the
   run prints. power_up keeps its 1 us ramp and also runs two converters.

Side-by-side runs stalling on a full pipe
   The bench runner started several ngspice runs at once but read their output pipes one after the other, so
   every run after the first stopped once its pipe held 64 kB and waited for the runs before it. In the
   residue, convert and power_up benches the second run (corner, second converter) showed half the CPU time
   of the first in single runs of this build. Each run now writes straight to its log, and a test with a
   stand-in ngspice reproduces the stall. The same CI run brought the residue testers within about a minute
   of the runner's 50-minute limit per run under load, so that limit was removed and sign-off's minutes for
   each bench bound the runs.

Tester runs stopping at node vcm with the longer reset window
   With the reset window twice as long (section 1.5), the residue bench's tester runs at 1.2 V and 27 C
   (single runs of ``signoff sim ... residue`` at tt, ss_cold and ff_hot, extracted core, other blocks
   schematic) all stopped on a timestep too small
   at node vcm, 0.31 to 0.39 ns after the start of a rising clock edge (3.80, 4.70 and 4.90 us), with the
   2 ns step ceiling and reltol 1e-4, while the corner runs went through. A copy of the ss tester deck with a
   0.5 ns ceiling ran through in 16.6 CPU-minutes and read +0.068/+0.052 % (banks A/B) at code 8, -0.073/-0.083
   % at code 0 and +0.181/+0.194 % at code 15. The fixture now runs with a 0.5 ns
   ceiling and repeats a stopped run at reltol 5e-5, and a converter run that stops is repeated at reltol
   1e-4 with the same ceiling. What makes vcm stiff at that instant was not traced.

1.5 Whole converter
-------------------
Residue coverage at ss_cold
   The residue, convert and loop benches of the CI run stopped at ss_cold and ff_hot with 'bank A: no decision
   +0'. Two conversions (-0.46 and +0.485 V) give each bank only six residues, and at those corners none of
   bank A's was decided 0. Two conversions cannot place a residue decided 0 in each bank at every corner, and
   the gain fit does not need one, so the check now asks for both ends of the range and both outer decisions.
   The inputs are now -0.475 and +0.475 V, which meet that for residue gains within 1.5 % of 2, offsets within
   20 mV and thresholds within 30 mV of +/-125 mV on the ideal transfer.

Lost held-code run in convert
   The convert bench runs the converter and the held-code fixture from two threads in one folder, and each
   wrote .spiceinit as it started. The fixture read it half written, found no source path and stopped on
   'could not find include file spice/mdac.sp'. The file is now written to a scratch name and renamed over the
   old one.


Eight DC inputs: 2 LSB at ss_cold
   The convert bench on commit f629972 read code 143 for the centre of code 145 at ss_cold. A run of that one
   conversion with its waveforms showed the first residue correct at 134.7 mV, above the 125 mV threshold,
   but the high comparator stayed low. When clkc rose, the StrongARM kicked its inputs by 66 mV
   differential, and the 1/2 um input mux could not return them from VO in time at ss_cold, so two decisions
   in a row were missed and the residue left the range. A 100 fF cap_cmim across the comparator inputs holds
   the kick to about 10 mV, and the same conversion now reads 145. Widening the mux instead made ngspice stop
   on a timestep too small during the supply ramp.

   The same waveforms show the high comparator still low at residues of 154 and 163 mV at ss_cold, so its
   threshold in the converter lies near 165 mV, against 124 mV on its own bench with a quiet 100 ohm source.
   The redundancy covers it, but the comparator bench does not see this.

Eight DC inputs: 3 LSB at ff_hot, second attempt
   With the capacitor in, the CI run on commit 32aa906 reads every input exactly at ss_cold and within 1 LSB at
   tt, but at ff_hot the codes spread outward by up to 3 LSB at both ends (10 for 13, 246 for 243), a
   converter gain about 2.5 % high where it was about 1 % before. The residue bench, which has no comparator,
   still reads 0.18 % after trim there, so the spread comes from the decision path or the references in the
   whole converter. The cause is not found yet, and the row stays open.

Eight DC inputs after power-up: every code 2 LSB high
   The power_up bench of the CI run of this build, on the extracted core with the comparator preamplifier and
   the new edge sequence, reads 15, 48, 81, 114, 147, 180, 213 and 245 for the centres of codes 13 to 243. The
   error is the same at every input, so it is an offset of about 8 mV at the input, and the converter's gain
   is right. The reset code has no offset removal, so function_typical reads 2 LSB. The offset came with the
   extracted core and the new comparator, which went in together. Later builds read 0 LSB on the same bench
   (the release run on commit e2168ca and the CI run on commit 63b7143), after the layout, the edge order
   and the comparator had changed again. No run separated the causes, so the cause of the offset was not found.

Residue gain of the converter against the fixture
   The power_up runs of the CI run (reset code 8, tt) give the converter's own residue gains when fitted from
   its VO at the sampling instants: +0.038 % for bank A and +0.010 % for bank B, with offsets of -3.7 and
   -3.3 mV. The fixture read +0.054 and -0.007 % at code 8, so the two agree within 0.02 %. The thresholds that
   the converter brackets are +123.7 to +125.8 mV and -126.9 to -119.1 mV.

Residue gain error above 0.4 % at ss_cold, met at the fifth attempt
   The CI run on commit ebd92de read 0.4012 % at ss_cold (trim code 5, bank B), and the same bench reproduced
   it. The trim centres both banks at ss, 1.2 V, 27 C (codes 0, 8 and 15 read -0.10/-0.14, +0.06/+0.03 and
   +0.20/+0.23 % for banks A/B), and from there to 1.08 V and -40 C both banks drift up by 0.33 to 0.45 %. The
   loop bench at ss_cold reads A1 and A2 at 32.7 and 31.9 dB and a balance of 1.142 at code 8 (1.115 at tt),
   which accounts for about 0.15 % of that. Neither a term in the residue before nor a cubic term takes up
   the rest, and the small-signal gain (residues within +/-0.26 V) reads even higher than the fit over the
   whole range.

   The symmetric core layout (section 1.1) changed the drift. In the CI run on commit 6ef2ab6 (extracted
   core, other blocks schematic), at ss_cold bank A now drifts by +0.10 to +0.16 %
   and bank B by -0.43 to -0.47 %, the fit residual grows to 1.9 mV, and the bench reads 0.4633 % at trim code
   1. Both layouts show an output common mode that differs between the two banks' amplify phases (at ff_hot
   0.74 V in bank A's and 0.67 V in bank B's against a VCM of 0.66 V on the symmetric layout), which at 1.08 V
   can take one side of VO toward the sinks' triode edge. In the symmetric layout rst couples 8.0 and 10.0 fF
   into the CM control nodes cmc1 and cmc2 (4.5 and 5.3 fF before), clk_a 7.6 and 7.5 fF (4.2 and 4.1 fF),
   and rst, clk_a and clk_b 15 to 17 fF each into vrep (8 to 10 fF), while the complementary clocks couple
   far less. The next attempt balances each CM control node's coupling to the complementary clock pairs, or
   shields those nodes, and the row stays open until then.

   The mdac_residue deck now fits its own two conversions (benches/mdac_gain.py), and a fit with a separate
   DAC term, y = G x + r D + c, shows where the symmetric layout's bank B went wrong. At ss_cold bank B read
   G = 2.0130 with r = -7.2 mV, and at ss, 1.08 V, -40 C with bcs passives G = 2.0158 with r = -10.1 mV, so
   bank B subtracted 1.4 to 2.0 % too much reference while bank A read r within 0.6 mV. Its bottom plates
   settled to the references and its Cf plates to VX within 0.01 mV, and its sampled charge followed VO
   within 0.6 mV, but VO - VX in bank B's amplify phase carried a term of about 7 mV against the decision.
   The cause was not traced further, because the shielded layout of the third attempt removes it.

   Third attempt: with the CM control nodes shielded (section 1.1) the mdac_residue deck at ss_cold reads
   r = +0.2 and +0.7 mV for banks A and B, and the residue bench (``signoff sim residue --corner ss_cold``)
   reads 0.4584 % at trim code 2, as does the CI run on commit 6e6de0a. The tester at ss, 1.2 V, 27 C now
   places both banks within 0.03 % of each other at every code (-0.05, +0.11 and +0.23 % at codes 0, 8 and
   15), and from there to 1.08 V and -40 C both banks rise by +0.40 to +0.45 % (2.0092 and 2.0079 at code 2). That drift of the active-feedback
   balance with temperature and supply is what a trim at 1.2 V and 27 C cannot remove. The row stays open
   with its three attempts. Cutting the drift needs an A1 whose gain tracks A2's over temperature, or more
   loop gain, and neither fits this build.

   Where the drift comes from: the mdac_residue deck (two conversions at code 8, merged extracted core,
   ``signoff sim ... mdac_residue --corner ss_cold --at ...``) reads +0.122/+0.094 % (banks A/B) at ss, 1.2 V,
   -40 C, +0.084/+0.068 % at ss, 1.08 V, 27 C, and +0.521/+0.461 % at ss, 1.08 V, -40 C, with a fit residual
   of 239, 118 and 622 uV. Neither the low supply nor the cold alone moves the gain; the two together do, and
   the residue turns nonlinear there. VO moves by less than 1 uV in the last 10 ns before each sampling
   instant and VX / VO stays within 1e-4 over them, so the error is static.

   The amplifier tails were the first suspect. At ss, 1.08 V, -40 C A2's tail sits 6 to 8 mV above vdsat, A1's
   main tail 23 to 26 mV, and the CM replica's tail 13 mV into triode, while every output device keeps at least
   150 mV. But A1 and A2 lose gain together there: in the transient at VO near 0.12 V they read 43.41 and 40.14
   against 47.14 and 43.66 at 1.2 V, -40 C, a ratio of 1.0815 against 1.0797, so the tails do not explain it.

   The cause is the reset. The differential shorts across A1's inputs (XRDI, a tg1) and across A2's inputs
   (XRDS, a tg4) are transmission gates at mid-rail with their PMOS wells on VCM, and at ss their on-resistance
   grows from 6.1 and 0.80 kohm at 1.2 V, 27 C to 27.2 and 3.26 kohm at 1.08 V, -40 C (13.2 and 1.66 kohm at
   1.08 V, 27 C, 9.0 and 1.13 kohm at 1.2 V, -40 C). The reset ends about 9 ns after the edge at ss_cold.
   XRDI then leaves 0.06 to 0.09 mV across A1's inputs, A1 holds VO about 0.38 mV off against XRDO, and while
   VO and VX collapse XRDS carries charge onto Ca and Cb that it drains with a time constant near 3.4 ns. The
   differential charge left on A2's input, q = (sp2 - sn2) - b (VO - VX) with b = 0.377, follows the previous
   residue at ss_cold (+0.49 mV after -0.451 V, +0.20 mV after -0.122 V, -0.43 mV after +0.451 V), and stays at
   +0.02 to +0.04 mV at 1.2 V, -40 C. Since a stage's input is the previous residue, that memory reads as
   gain, about 2.9 mV per volt on VO or +0.14 % of 2, and because q saturates and the first residue after the
   long tracking reset carries none, it also reads as nonlinearity. With an ideal 100 ohm switch added beside
   each of the four differential shorts (a diagnostic copy only), the schematic core at ss_cold reads
   +0.049/+0.037 % instead of +0.201/+0.172 %, and the extracted core +0.098/+0.073 % instead of
   +0.521/+0.461 %.

   Fourth attempt, tried and not kept: XRDI became a tg4 and XRDS a gate with three times the tg4's PMOS
   (48 um in 12 fingers, about 1.2 kohm at mid-rail at ss_cold), with the layout following. On the schematic
   core the mdac_residue deck at ss_cold read +0.086/+0.069 %, within 0.02 % of ss, 1.2 V, -40 C
   (+0.068/+0.051 %), and tt and ff_hot moved by 0.026 % or less. On the drawn and extracted core the residue
   bench (``signoff sim ... residue --corner tt,ss_cold,ff_hot`` on commit 84e69ca) read 0.1827 % at ss_cold
   (trim code 4, untrimmed 0.2485 % at code 8), 0.0541 % at tt (code 5) and 0.0599 % at ff_hot (code 7). But
   the CI run on that commit read a noise of 516.4 uV at ff_hot (463.96 at tt, 445.9 at ss_cold) against the
   limit of 500, where the shorts as they were read 459.2. The amplify phase's part grew from 511 to 610 uV at
   tt and to 714 uV at ff_hot, which points at the wider gates' off-state junctions and leakage on the summing
   nodes in the amplify phase; that was not traced further. On the schematic at ff_hot the noise reads 480.8 uV with both shorts as they
   were, 523.2 with only XRDS widened, 525.7 with only XRDI widened and 569.7 with both. The build therefore
   keeps the shorts as they were, and the row stays open. A next attempt needs a short that is strong when on
   at ss, 1.08 V, -40 C and quiet when off at ff, 125 C, for example longer gates, or a reset of the differential
   charge that ends before the amplify phase opens.

   Most of the rest of the cold drift comes from the output shorts XRDO and XRDX (with ideal switches beside
   those too, a scratch copy of the extracted core reads +0.109/+0.080 %). Widening both as well read
   +0.155/+0.124 % on a scratch copy of the extracted core and stopped on a timestep too small at node vcm at
   ss_cold on the schematic, and widening XRDX alone read +0.336/+0.324 %, because VX then collapsed ahead of
   VO and XRDS built up about 6.5 mV. The wider XRDI also injected more charge, which raised the residue
   offsets from about 0.03 to about 0.28 mV.

   With the merged extracted core (section 1.4) the residue bench of ``make mismatch`` reads 0.4302 % at
   ss_cold (trim code 3), 0.0677 % at tt (code 4) and 0.0565 % at ff_hot (code 6). The span at the ss_cold
   corner itself is +0.359 % (code 0) to +0.602 % (code 15), so no code reaches below +0.36 % there, and a
   trim aimed below a gain of 2 at 1.2 V and 27 C could not centre the drift either without a wider span.

   Fifth attempt, kept: the reset window of phasegen (step 3 to step 5, the starved stage XD5) is twice as
   long, its MIM load grown from 6.5 to 9.2 um square, so the differential shorts get twice the time to drain
   the last residue at ss, 1.08 V, -40 C, while the amplify phase still has most of the cycle. In the
   clean-clone CI run on commit 63b7143 (extracted core, other blocks schematic) the residue bench reads
   0.0488 % at ss_cold (trim code 1, untrimmed 0.1867 % at code 8), 0.0592 % at tt (code 3) and 0.1069 % at
   ff_hot (code 4), with the reset release 0.596 ns ahead of the closings at ff_hot. The fit's coefficient on
   the residue before the last reads -3.4, -3.1 and -4.8 mV per volt at ss_cold, tt and ff_hot. The window
   is fixed, so it does not follow the gates' conductance, and a boosted reset gate was not built. A
   booster from one capacitor precharged to VDD must put its bottom plate on VCM to hold every gate oxide
   within VDD, and the switch from the capacitor to the gates needs a gate of its own that follows the
   bottom plate. No such booster was simulated. The mismatch samples were not run with this window.

Converter and fixture banks trading places at ss_cold
   In the CI run on commit 6ef2ab6 the convert bench's fit of the converter's own residues agrees with the
   fixture within 0.11 % at tt (bank A +0.081 against -0.025 %), but at ss_cold the banks trade places: the
   converter reads -0.64 and +0.31 % for banks A and B where the fixture reads +0.12 and -0.46 %. Both still
   convert every input exactly. A bank-dependent common mode set by which of clk_a and clk_b rises at a bank's
   amplify phase would do this if the converter and the fixture start their conversions on opposite parities
   of those clocks. The CMFB toggle powers up in either state, and a conversion has ten cycles, so each run
   keeps one parity throughout, and the converter and the fixture need not share it. With the CM control
   nodes shielded, the two banks' output common modes lie within 1.2 mV of each other at ff_hot. In the CI
   run on commit 6e6de0a the banks no longer trade places: at ss_cold the converter reads +0.64 and +0.55 %
   where the fixture reads +0.46 and +0.40 % for banks A and B, at tt +0.068 and +0.000 % against -0.058 and
   -0.027 %, and at ff_hot +0.062 and -0.045 % against -0.068 and -0.080 %. The converter still reads 0.13 to
   0.18 % higher than the fixture in bank A at every corner, against a target of 0.1 %, and every input still
   converts exactly. The cause of that bank A difference is not traced yet.

Converter against fixture, second attempt: the slope fit
   Part of that difference was the fit. Both fits held the DAC step at VREF, and the converter's eight inputs and
   the fixture's two place their residues differently against the decisions, so the held step's misfit read as
   different gains. With each bank's slope fitted with a free DAC term (section 1.6), ``signoff sim convert`` at
   each corner on commit e893f5e reads the difference as 0.0379 % at tt and 0.0362 % at ff_hot, within the 0.1 %
   of the project's own row, but 0.1423 % at ss_cold, where the converter reads +0.160 / +0.198 % and the fixture
   +0.303 / +0.103 % for banks A / B at code 6. There a residue keeps a part of the one before (fixture fit
   residual 181 uV, converter 172 uV), and the fixture's six residues a bank, from two inputs, take that part
   into the slope differently from the converter's 24. A fit with the memory term as a fourth term would leave
   the fixture's odd residues no degree of freedom. More fixture inputs would cost CPU time that CI does not
   have, so the row stays open at ss_cold.

1.6 Real-number model and its benches
-------------------------------------
Model input as a sampled net
   The first model drove VIN as a real net on a 0.2 ns grid so that the sampler could integrate its lag. A
   ramp of 8192 conversions then cost about 41 million events in Icarus. VIN is now a function of time in a
   package (model/input_wave.sv), and the sampler integrates the lag over the last 40 ns (or ten largest time
   constants) before each sampling edge from the input at that time, which takes 11 to 19 s for the same ramp.

Tracking table out of order
   The first model bench at tt stopped after its block runs because the tracking table's VIN did not rise.
   The tracking fixture then stepped both ways at the ends of the swing. The two directions agreed within
   0.4 % in the 11-step runs, so the fixture now steps upward only, at nine levels.

make main silent for 15 minutes
   signoff prints a bench's output only when the bench ends, so `make main` showed nothing between the gm/ID
   tables and the codes. The converter runs now write a line to standard error as each starts and ends, which
   the bench's log takes at once, and `make main` follows that log while the bench runs.

Release run out of minutes
   The run of ``signoff run signoff/adc.toml --release`` on commit e2168ca took 91 minutes and ended SIGNOFF
   FAIL: the residue bench at ss_cold had not finished after its 90 minutes. Sign-off had started up to 16
   ngspice runs at once on 8 cores, and each run took about 2.5 times the CPU time of a run alone (about 200
   CPU-s per simulated microsecond of the macro fixture against 80). A comparison of two mdac_residue runs side
   by side under that load, one with the input switches of this build and one with capbank_tg1, was stopped
   before either ended, so the wider input NMOS is not ruled out as a part of the cost. The ss_cold corner run
   had also stopped at node vcm at 6.0 us and was repeated at the tighter reltol. Every ngspice run of the benches now takes one of the machine's slots, one a
   core, before it starts, and the benches that may wait for slots have more minutes.

Trim fit between two minima
   On the model tester at tt (tester run of the model bench on this build) the trim's fitted gain error steps
   from -0.028 % at code 3 to +0.079 % at code 4 and stays near +0.08 % up to code 7, where the tester's
   residues move by about 0.02 % a code. The squared code error against a single residue gain has two minima
   about 0.17 % apart (near 1.9995 and 2.0016), because the two banks' gains differ and the residues carry a
   cubic term, and the least one changes sides between codes 3 and 4. The trim then picked a code up to about
   0.1 % from the best. The squared code error is no longer the fit's measure (note 'Trim kept code 3 where
   the slope puts code 7' below).

Residue gain read below the slope
   The trim's transfer, the residue bench's fit and the model formed each residue as G r - D VREF, with the DAC
   step held at VREF. In this MDAC the DAC charge passes through the same closed loop as the held sample, so a
   bank forms G (r - D VREF / 2) and the DAC step follows the gain. A fit that holds the step reads below each
   bank's slope: on a clean transfer with planted errors of +0.4 and -0.4 % the trim read +0.149 and -0.125 %,
   and the residue fit on the fixture's inputs of +/-0.475 V read +0.173 % for +0.4 %
   (tests/unit/test_dac_step.py, before the change). The benches did not show it, because the model tester
   formed its residues in the same way as the fits, so trim, model and fixture agreed with one another and not
   with the circuit. The residue bench now fits each bank as V(k+1) = G V(k) - s D VREF + c with a free DAC term
   and gives G, the slope, as the gain; the trim's transfer is G (r - D VREF / 2); the model forms
   G (x - w D VREF / 2) + c with G, w and c from the residue bench's fit. In ``signoff sim residue --corner tt``
   on commit 81136b9 (extracted core) the DAC weight w reads 0.9996 in both banks, and the memory term, which
   had taken up part of the held step's misfit, reads +0.8 mV per volt where it read -3.1.

Model test decided the first stage after the offset
   With the DAC step following the gain, the model's unit test (tests/unit/test_model.py) disagreed with the model
   by one code at one level. Its reference took the first decision on the sample less the input offset, where the
   model, like the circuit, takes it on VIN through the comparator mux; with a gain of exactly 2 the redundancy had
   hidden the difference. The reference now decides the first stage on VIN.

Trim kept code 3 where the slope puts code 7
   In the same run the trim on the model tester kept code 3, where the residue bench's slope reads -0.305 %, and
   the slopes at codes 0, 8 and 15 put the best code near 7. With the DAC step following the gain, a gain error
   moves a code edge by at most about (G / 2 - 1) VREF / 4, a quarter of the held step's effect, and three
   causes added up. The fit of the squared code error on a 1/8 LSB staircase read clean transfers only to within
   7e-4 in G over G = 1.985 to 2.015, because the error is an integer count with narrow minima. The converter's
   VREF is 499.5 mV at tt, and its full scale, 0.1 % off the nominal, moved the fit by +0.12 %. The model's cubic
   term, fitted to six residues a bank, read +0.135 per V^2 in bank A at code 3, where the whole converter's 24
   residues a bank in ``signoff sim convert --corner tt`` on the same commit read -0.011, and it moved the
   trim's reading by another 0.1 %. The trim now reads each code edge from the share of a 1/64 LSB staircase below
   it and fits the edges to the transfer's with a free offset and input scale, which reads clean transfers within
   1e-4 in G and an input scale of 1.001 back; the model has no cubic term. Refitted from that run's tester
   waveforms, the trim reads -0.492, +0.079 and +0.592 % at codes 0, 8 and 15, where the residue bench reads
   -0.487 / -0.512, +0.085 / +0.035 and +0.590 / +0.575 %, and keeps code 7. With 0.45 mV rms of noise added to
   each sample of the model tester (six seeds, fitted from the tester runs of the CI run on commit dabd79c, outside
   the benches), the trim keeps code 7 at tt and code 8 at ff_hot every time, and code 6 or 5 (two of six) at
   ss_cold.

Trim read unequal DAC weights as a gain error
   The edge fit had one residue gain for both banks and no DAC weight. A bank whose DAC weight w differs from the
   other's moves the code edges as a gain error does, and the input scale cannot take it up: with both banks at
   +0.20 %, a weight of 0.9985 in bank A read +0.1325 % and in bank B +0.2808 %, and +0.3 % in one bank alone read
   +0.2253 % in bank A and +0.0761 % in bank B (tests/unit/test_dac_weight.py, before the change). On two ss
   mismatch samples whose weights differ by 0.001 to 0.0014, the trim kept a code one step above the one their
   slopes put, and one step decides the row at ss_cold. DOUT gives decision i the weight w VREF / 2 over the
   product of the gains before it, so the edges hold the product of the two banks' gains and the ratio of their
   weights only together with the ratio of their gains: no fit of DOUT at DC levels gives each bank's gain apart.
   The fit now has a free weight of bank B against bank A besides the gain, offset and input scale, and reads G
   as the geometric mean of the two slopes (the code that puts the mean nearest 2 also puts the worse bank
   nearest, as the banks' difference hardly moves with the code). The transfer's edges are computed exactly,
   piece by piece between decision thresholds, and the least squares is solved by Gauss-Newton steps. The same
   cases read +0.1978, +0.2007, +0.1509 and +0.1483 %, within 0.006 % for weights up to 1 % apart.

2. Corner crossings
===================

``make crossings`` runs the shortest bench of each block at the crossings of process, supply, temperature and
passives, from a scratch copy of the configuration under build/crossings. The phasegen deck was run at all six
crossings with the circuit of this build, and every run kept the order of the edge sequence.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 16 16 18

   * - Crossing
     - Reset lead (ns)
     - Top plate open (ns)
     - Last closing (ns)
     - Supply current (uA)
     - Order
   * - ss, 1.32 V, -40 C
     - 0.89
     - 0.30
     - 6.99
     - 14.7
     - kept
   * - ff, 1.08 V, 125 C
     - 0.98
     - 0.25
     - 7.73
     - 14.1
     - kept
   * - ss, 1.08 V, 125 C
     - 1.56
     - 0.45
     - 13.04
     - 12.2
     - kept
   * - ff, 1.32 V, -40 C
     - 0.62
     - 0.18
     - 4.23
     - 15.4
     - kept
   * - ss, 1.08 V, -40 C, bcs passives
     - 1.47
     - 0.51
     - 9.42
     - 11.7
     - kept
   * - ff, 1.32 V, 125 C, wcs passives
     - 0.73
     - 0.15
     - 7.07
     - 18.9
     - kept

With the reset window twice as long (section 1.5), the phasegen and mdac_residue decks were run again at ss,
1.08 V, 125 C only (``signoff sim signoff/adc.toml mdac_residue phasegen --corner ss_cold --at temp=125`` on the
circuit of commit 63b7143, extracted core). The order was kept, the reset lead reads 1.56 ns, the top plate
opens at 0.45 ns and the last closing comes at 15.37 ns, so the amplify phase keeps about 85 ns. The banks read
+0.0053 and +0.0037 % untrimmed at code 8 with a fit residual of 182 uV, so the conversion still works there.
The other five crossings were not run with this window.

The comparator bench was run at the six crossings with ``make crossings`` (``tools/crossings.py comparator``),
schematic blocks. At ff_wcs it stopped on a timestep too small at node iref (section 1.4). The bench then gained
1 pF on IREF, and that crossing was run again with it; the other five ran before the change. Every crossing
meets both comparator rows.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Crossing
     - Threshold error (mV)
     - Kick (mV)
     - Decision time (ns)
   * - ss, 1.32 V, -40 C
     - 3.00
     - 10.9
     - 0.89
   * - ff, 1.08 V, 125 C
     - 3.08
     - 6.0
     - 0.88
   * - ss, 1.08 V, 125 C
     - 3.00
     - 7.0
     - 1.50
   * - ff, 1.32 V, -40 C
     - 2.93
     - 9.2
     - 0.56
   * - ss, 1.08 V, -40 C, bcs passives
     - 3.00
     - 10.1
     - 1.43
   * - ff, 1.32 V, 125 C, wcs passives (1 pF on IREF)
     - 3.33
     - 6.5
     - 0.63

The amplifier core and the capacitor banks were run at the crossings through their two shortest benches, on the
shielded layout of this build: core_loop (``signoff/core.toml``) for the core's loop, and the mdac_residue deck,
whose two conversions at the reset code 8 give each bank's untrimmed residue gain (``benches/mdac_gain.py``).
The residue, convert and loop benches themselves were not run there, because each costs 50 to 90 CPU-minutes a
corner. The untrimmed gain at code 8 is not the gain_error row, which trims at 1.2 V and 27 C first. At ss,
1.2 V, 27 C code 8 reads +0.11 %, so the ss_bcs crossing drifts by about +0.55 % and would miss 0.4 % after trim,
as ss_cold does (section 1.5).

.. list-table::
   :header-rows: 1
   :widths: 30 18 26 26

   * - Crossing
     - core_loop margin (deg)
     - Bank A / B at code 8 (%)
     - Fit residual (uV)
   * - ss, 1.32 V, -40 C
     - 73.02 (repeated at reltol 5e-5)
     - stops
     - stops
   * - ff, 1.08 V, 125 C
     - 72.92
     - -0.026 / -0.033
     - 462
   * - ss, 1.08 V, 125 C
     - 74.64
     - +0.049 / +0.035
     - 78
   * - ff, 1.32 V, -40 C
     - 69.73
     - stops
     - stops
   * - ss, 1.08 V, -40 C, bcs passives
     - 71.35
     - +0.685 / +0.616
     - 475
   * - ff, 1.32 V, 125 C, wcs passives
     - 71.56
     - +0.013 / +0.012
     - 114

core_loop first stopped on a timestep too small at ss, 1.32 V, -40 C (node vcm, at the amplify edge). The bench
now repeats such a run once at reltol 5e-5, as the fixture benches do, and then reads 73.02 deg. The case is
kept as the row core_phase_margin_hv_cold of signoff/core.toml. Its level sources also moved 5 ns clear of the
falling clock edge, after two nearly equal extractions had flipped between a pass and a stop at ff_hot.

The mdac_residue deck stops on a timestep too small at node vcm at both 1.32 V, -40 C crossings, at the
ss one on the previous layout too (1.76 us). At ss it still stops at reltol 5e-5 (0.50 us), with gmin at
1e-10, with vntol 10 uV and abstol 0.1 nA, and with a step ceiling of 0.5 ns. At ff, 1.32 V, -40 C the
previous layout ran and read +0.126 / +0.085 %. Both cold high-supply crossings stay open in signoff/pending.
The stops fall 0.3 ns after a rising clock edge, where the top-plate and reset PMOS, whose wells sit on VCM,
switch. In trial copies of the deck with the capacitor banks' PMOS wells moved from VCM to VDD, ff, 1.32 V,
-40 C ran through and read +0.200 / +0.179 %, but ss, 1.32 V, -40 C still stopped, at 2.56 us, and with the
core's VCM-well PMOS moved to VDD as well it stopped at 0.66 us. The wells on VCM take part in the stops but
are not their whole cause, which is not traced yet. The trials changed no committed file.


With the merged extracted core (section 1.4) the mdac_residue deck ran through at ff, 1.32 V, -40 C and read
+0.081 / +0.072 % with a fit residual of 67 uV. At ss, 1.32 V, -40 C it still stopped at node vcm, now at
0.96 us (``signoff sim build/crossings/adc.toml mdac_residue --corner ss_hv_cold,ff_hv_cold``).

3. Mismatch samples of the residue gain
=======================================

``make mismatch`` ran the residue bench on the six mismatch samples of each corner, outside CI, on commit
d8cbf5c (merged extracted core, other blocks schematic, fixed seeds). Every sample trims on its own tester run
at 1.2 V and 27 C and then converts at the corner with its code held. The table below gives the trim code, the
error after trim (worse bank) and the sample's tester span, the worse bank's error at codes 0 and 15 at 1.2 V
and 27 C.

.. list-table::
   :header-rows: 1

   * - Sample
     - tt code, error %, span %
     - ss_cold code, error %, span %
     - ff_hot code, error %, span %
   * - nominal
     - 4, 0.0677
     - 3, 0.4302
     - 6, 0.0565
   * - 1
     - 3, 0.0548, -0.126 to +0.284
     - 3, 0.4541, -0.076 to +0.275
     - 5, 0.0777, -0.184 to +0.291
   * - 2
     - 7, 0.0373, -0.233 to +0.197
     - 7, 0.3996, -0.183 to +0.178
     - 8, 0.0736, -0.293 to +0.203
   * - 3
     - 4, 0.0335, -0.130 to +0.247
     - 3, 0.1826, -0.084 to +0.240
     - 7, 0.0356, -0.180 to +0.256
   * - 4
     - 5, 0.0225, -0.137 to +0.270
     - 4, 0.4781, -0.086 to +0.262
     - 6, 0.0606, -0.199 to +0.276
   * - 5
     - 5, 0.0449, -0.165 to +0.220
     - 4, 0.7243, -0.124 to +0.212
     - 6, 0.1110, -0.215 to +0.248
   * - 6
     - 4, 0.0346, -0.094 to +0.304
     - 1, 0.5648, -0.050 to +0.296
     - 5, 0.0766, -0.148 to +0.305

Every tt and ff_hot sample meets 0.4 %, with 0.111 % the worst. At ss_cold four of the six samples miss, from
0.4541 to 0.7243 %, and one reads 0.1826 %. At tt the samples spread by 0.045 % about the nominal, at ss_cold
by 0.54 %. No sample's code lies at an end of the range, so the span does not limit them. The ss_cold spread
comes with the drift of the nominal miss, the residue memory of the differential reset shorts (section 1.5),
whose on-resistance at mid-rail depends on the threshold of each gate. That link is likely but was not shown
sample by sample. The row gain_error_mismatch stays open until the drift is removed.

``make mismatch`` ran again on commit 63b7143 (merged extracted core, other blocks schematic, fixed seeds), with
the reset window twice as long (section 1.5), in 75 minutes
on 8 cores and 541 CPU-minutes for the three nominal runs and 18 samples (18 to 27 CPU-minutes a sample). The
table below has the same columns.

.. list-table::
   :header-rows: 1

   * - Sample
     - tt code, error %, span %
     - ss_cold code, error %, span %
     - ff_hot code, error %, span %
   * - nominal
     - 3, 0.0592
     - 1, 0.0488
     - 4, 0.1069
   * - 1
     - 0, 0.1363, -0.136 to +0.273
     - 0, 0.0668, -0.085 to +0.265
     - 1, 0.1813, -0.163 to +0.280
   * - 2
     - 3, 0.1599, -0.236 to +0.185
     - 3, 0.0459, -0.185 to +0.178
     - 5, 0.1861, -0.302 to +0.191
   * - 3
     - 1, 0.1121, -0.138 to +0.239
     - 0, 0.0282, -0.092 to +0.231
     - 0, 0.2437, -0.187 to +0.244
   * - 4
     - 0, 0.1465, -0.146 to +0.260
     - 0, 0.0368, -0.094 to +0.253
     - 1, 0.2415, -0.210 to +0.266
   * - 5
     - 3, 0.1017, -0.174 to +0.211
     - 1, 0.1373, -0.132 to +0.204
     - 0, 0.2892, -0.224 to +0.216
   * - 6
     - 2, 0.0496, -0.098 to +0.297
     - 0, 0.0950, -0.054 to +0.290
     - 1, 0.1673, -0.157 to +0.298

Every sample now reads within 0.4 %: ss_cold 0.0282 to 0.1373 %, tt 0.0496 to 0.1599 % and ff_hot 0.1673 to
0.2892 %. These figures come from a fit that holds the DAC step at VREF, which reads below each bank's slope; with
the residue gain taken as each bank's slope, the row fails at ss_cold on a mismatch sample, at one of the codes
that the trim keeps under tester noise.
The ss_cold spread has closed with the reset memory. But the trim now puts eight of the 18 samples on code 0,
an end of the range, and their errors after trim are higher at tt and ff_hot than on commit d8cbf5c. The main
cause is the trim fit. The trim reads each code's gain from DOUT at tester levels 1/8 LSB apart, and
for tt sample 1 it reads -0.019 % at code 0 where the residue fit reads -0.136 %. Its fitted gains also step
unevenly between codes (section 1.6), so it takes code 0 although a higher code would land nearer a gain of 2.
A finer or longer set of tester levels, or a fit over more of the transfer, is the next step. Until the trim
keeps every sample on codes 1 to 14, trim_span_mismatch stays open.

The two runs above used the fit that held the DAC step at VREF, which reads below each bank's slope, and the trim
that read DOUT against the same transfer. ``make mismatch`` ran again on commit e893f5e, with each bank's gain
taken as its slope with a free DAC term and the trim fitting code edges with a free input scale (section 1.6), in
54 minutes on 8 cores beside three convert runs and a model run. A sample took 10 to 14 CPU-minutes. The span is
now the tester's slope at codes 0 and 15, worse bank with its sign.

.. list-table::
   :header-rows: 1

   * - Sample
     - tt code, error %, span %
     - ss_cold code, error %, span %
     - ff_hot code, error %, span %
   * - nominal
     - 7, 0.0318
     - 6, 0.3025
     - 8, 0.1264
   * - 1
     - 7, 0.0559, -0.523 to +0.603
     - 5, 0.0914, -0.378 to +0.596
     - 8, 0.1553, -0.684 to +0.614
   * - 2
     - 10, 0.0574, -0.699 to +0.457
     - 9, 0.1937, -0.540 to +0.458
     - 11, 0.0229, -0.867 to +0.457
   * - 3
     - 7, 0.0485, -0.471 to +0.619
     - 5, 0.0543, -0.317 to +0.618
     - 8, 0.1313, -0.638 to +0.618
   * - 4
     - 7, 0.0553, -0.521 to +0.605
     - 5, 0.1008, -0.371 to +0.604
     - 8, 0.1536, -0.686 to +0.605
   * - 5
     - 8, 0.1109, -0.513 to +0.684
     - 7, 0.3233, -0.364 to +0.684
     - 9, 0.0308, -0.688 to +0.683
   * - 6
     - 5, 0.0786, -0.427 to +0.724
     - 3, 0.2040, -0.264 to +0.725
     - 6, 0.2582, -0.606 to +0.716

Every sample reads within 0.4 %: tt 0.0485 to 0.1109 %, ss_cold 0.0543 to 0.3233 % and ff_hot 0.0229 to 0.2582 %,
and every code lies from 3 to 11. The tester spans are about -0.5 to +0.6 % at tt, so the codes step by about
0.07 % each. The errors after trim at ss_cold are mostly the drift from the trim condition: the nominal ss die
keeps code 6, where its slope is near 0 at 1.2 V and 27 C and +0.3025 % at 1.08 V and -40 C.

Against the trim before these changes, measured as the slope: the codes that trim kept in the CI run on commit
63b7143 (3, 1 and 4 at tt, ss_cold and ff_hot) read 0.3051 % at tt (``signoff sim residue --corner tt`` on
commit 81136b9), 0.1832 % at ss_cold and 0.4632 % at ff_hot (fixture runs of those codes at the corners, on the
netlists of the ``make mismatch`` run above, outside the benches). The new trim reads 0.0318, 0.3025 and
0.1264 %. So ss_cold reads 0.12 % higher than with the earlier trim, while tt and ff_hot read lower and ff_hot
no longer exceeds 0.4 %. The earlier trim read the gain high, by 0.3 % at tt, where the trim condition is the
corner, so it kept low codes; at ss_cold that offset the drift of about +0.3 % from the trim condition, and at
ff_hot, where the slope falls from the trim condition at the low codes, it added to the error. The mismatch samples were not compared code by code with the earlier trim.


``make mismatch`` ran again on commit d6539db, with the trim that fits a free DAC weight of bank B against bank A
(section 1.6, 'Trim read unequal DAC weights as a gain error'). Its tt and ss_cold samples ran in one run beside a
clean-clone CI run; stopping that CI run also ended the ff_hot samples, which then ran again on their own
(``signoff sim signoff/adc.toml residue --samples 6 --corner ff_hot``), on the same sample netlists. A sample took
27 to 31 CPU-minutes (the bench's cpu_s) with the machine's slots shared. The residue bench's sample rows do not
print the codes 0 and 15, so the table gives the trim code and the error after trim (worse bank) only.

.. list-table::
   :header-rows: 1

   * - Sample
     - tt code, error %
     - ss_cold code, error %
     - ff_hot code, error %
   * - nominal
     - 7, 0.0318
     - 6, 0.3025
     - 8, 0.1264
   * - 1
     - 7, 0.0559
     - 6, 0.1216
     - 8, 0.1553
   * - 2
     - 10, 0.0574
     - 9, 0.1937
     - 10, 0.1142
   * - 3
     - 7, 0.0485
     - 6, 0.0975
     - 8, 0.1313
   * - 4
     - 7, 0.0553
     - 6, 0.1441
     - 8, 0.1536
   * - 5
     - 7, 0.0703
     - 6, 0.2468
     - 8, 0.1298
   * - 6
     - 6, 0.0772
     - 4, 0.1865
     - 7, 0.1769

Every sample reads within 0.4 %: tt 0.0485 to 0.0772 %, ss_cold 0.0975 to 0.2468 % and ff_hot 0.1142 to
0.1769 %, and every code lies from 4 to 10. Against the run on commit e893f5e, the trim kept another code on
tt samples 5 and 6, ss_cold samples 1, 3, 4, 5 and 6 and ff_hot samples 2, 5 and 6. The worst ss_cold sample moved
from 0.3233 % (sample 5, code 7) to 0.2468 % (code 6) and the worst ff_hot sample from 0.2582 % (sample 6, code 6)
to 0.1769 % (code 7); ss_cold samples 1, 3 and 4 read 0.03 to 0.04 % higher at one code up, and ff_hot samples 2
and 5 read 0.1142 and 0.1298 % where they read 0.0229 and 0.0308 % one code up. The two ss
samples on which the earlier trim kept a code one step too high were not among these 18 and were not rebuilt here;
the unit tests hold their slopes and DAC weights on a clean transfer, where the trim now keeps their codes 6 and 1.
