.. ------------------------------------------------------------------------------
.. design_review.rst    Review findings of the plan and their cover
.. ------------------------------------------------------------------------------

=========================
Design review of the plan
=========================

1. Findings
===========

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst corner.
Findings R1 to R7 were accepted and fixed in the plan. Items S1 to S4 come from a second reading of the plan and
were checked against the first circuit. No limit of the specification was eased.
The table gives the failing case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A2 built as a differential-difference buffer carries the whole residue on its pairs. A +0.45 V input gives a
       0.40 V first residue, VX stops near 0.23 V, A1 saturates and DOUT reads 255 where 243 is ideal.
     - blocking
     - A2 is a fully differential OTA closed to unity by Ca = Cb, so its pair sees only the summing-node error.
       Its summing nodes are reset to VCM.
     - ``loop`` bench: slow sweep of VO over +/-0.5 V in the amplify phase, ``vo_vx_max_mv`` and
       ``buffer_gain_spread_pct`` at every corner. ``power_up`` and ``convert``: DC inputs out to +/-0.45 V.
   * - R2
     - A differential-difference A2 has a quarter of the gain of a two-path A1, so b1 A1 = 60 against A2 + 1 = 34
       at tt, an untrimmed error of +1.3 % that the code cannot reach.
     - blocking
     - A1 and A2 are one OTA cell at one current density. A1 gains about 25 % by a partial second mirror path, and
       the code trims the rest.
     - ``loop`` bench: ``a1_gain_db``, ``a2_gain_db`` and ``balance`` = b1 A1 / (b2 A2 + 1) at the reset code.
       ``residue`` bench: gain error at codes 0 and 15.
   * - R3
     - A 3:1 tail on A1's own pair moves its gain only by gm/ID, so the code spans +/-0.3 to +/-0.6 % with uneven
       binary steps.
     - major
     - The code steers a constant tail between A1's pair and a cross-coupled auxiliary pair, so the gain scales as
       (1 - 2f) at constant current.
     - ``residue`` bench: ``gain_error_code0_pct`` and ``gain_error_code15_pct`` at every corner.
   * - R4
     - A quarter-size reference pair is cut off at ss_cold, so the threshold follows overdrive (190 to 260 mV)
       instead of geometry (125 mV).
     - major
     - Equal signal and reference pairs, fed from ladder taps at VCM +/- 62.5 mV.
     - ``convert`` bench: ``th_hi_mv`` and ``th_lo_mv`` from the comparator deck at every corner. Mismatch samples
       of the thresholds are listed as pending. In the converter the high threshold at ss_cold sits near 165 mV,
       inside the budget (design notes, section 1.5).
   * - R5
     - Summing and CMFB control nodes have no DC path, so ``.op`` sets them from leakage near 0.2 V and ``.ac``
       linearises a dead amplifier.
     - blocking
     - ``loop`` and ``noise`` run the clocked transient first and hold each floating node at its transient voltage
       through a 1 GH inductor.
     - ``loop`` and ``noise`` benches: ``op_error_mv``, and the bench fails above 20 mV.
   * - R6
     - No tester reads the residue node, and a trim from codes on the transistor converter costs hours of CPU.
     - major
     - The trim fits gain and offset from DOUT at tester DC levels. In CI its tester is the converter's transfer
       with residue gains from transistor MDAC runs.
     - Unit tests ``test_planted_gain_error_picks_code`` (planted +0.3 % and -0.3 %) and the bad-data cases.
   * - R7
     - The converter holds 300 to 400 PSP devices, so the plan's CPU estimate was three times too low.
     - major
     - The trim runs on the transfer model, and the residue bench simulates three codes.
     - ``make cpu-times`` and the table of CPU time in the README.
   * - S1
     - If the logic changes its levels at the rising edge, bank B's plates start moving while cycle 1's top-plate
       switch is still opening, and the d_cosim delay hides the race.
     - major
     - The logic changes its levels at the falling edge. Phasegen latches them in a latch that is transparent only
       between step 3 and step 5, and applies them from step 5.
     - ``logic`` bench checks the levels before and after every falling edge. ``phasegen`` deck: ``order_ok`` and
       the step times, run by hand at each corner (``make sim-phasegen CORNER=...``), since no row reads it.
   * - S2
     - An input tracking time constant of 20 ns at mid-scale and 10 ns at the ends gives a third harmonic of
       -42.5 dB at 480 kHz, and SNDR falls to about 41.7 dB.
     - major
     - The input tracking time constant is limited to 5 ns over the full swing at ss_cold, and the model's sine test
       takes the time constant against input voltage from the capbank run.
     - Listed as pending until the model and its tracking bench are built.
   * - S3
     - A1's inputs are never reset, so the next bank picks up -VO/A1 and recirculated residues run 0.33 % high.
     - major
     - ``rst`` shorts A1's inputs, A2's summing nodes and both outputs to VCM between step 3 and step 5 of every
       edge and through the idle cycles.
     - ``residue`` bench: gain of bank A on the input and of bank B on the recirculated first residue.
   * - S4
     - The trim span counts Cs/Cf mismatch but leaves out Ca/Cb, which enters the gain at full weight.
     - major
     - Ca/Cb mismatch belongs in the budget, which asks for a span of +/-0.6 % in steps of 0.08 %. Not done yet.
     - ``residue`` bench with six mismatch samples at each corner. The span stays at about +/-0.42 % at tt in
       steps of 0.041 to 0.069 %, so this case is listed as pending.

2. Review of the first circuit
==============================

The first whole circuit was reviewed against the specification with its schematic runs. Findings F1 to F8 were
accepted. The table gives the failing case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The residue fixture drove the switches from PWL sources timed for ss_cold, biased the core from ideal
       current sources, took ideal decisions, left the comparators and the mux off VO and fitted the gain from
       two inputs at +/-0.1 V. The loop and noise fixtures had the same ideal bias.
     - blocking
     - Every fixture that feeds a row is the analog macro itself (``adc_analog``) with its bias cell on the bench
       IREF, the transistor phasegen on CLK and the real comparators. Only the phase levels come from bench
       sources. Each bank's gain is fitted by least squares over the residues of several conversions.
     - ``residue``, ``loop`` and ``noise`` benches at every corner. The residue bench's mismatch samples are not
       run in CI (about 30 CPU-minutes each) and are listed as pending.
   * - F2
     - No run compared the residue bench with the whole converter, and the two disagreed by up to 1.7 % at
       ff_hot.
     - blocking
     - The ``convert`` bench fits each bank's residue gain from the converter's own VO at its sampling instants,
       with the decisions that the converter made, and prints its difference from the residue bench.
     - ``convert`` bench at every corner.
   * - F3
     - Step 5 raced the reset release. At ff_hot rst crossed VDD/2 at 5.52 ns while the comparator mux closed at
       5.48 ns and the amplify switches at 5.55 ns, so the comparator and bank charge landed on VO while the
       reset still conducted.
     - blocking
     - Every step-5 closing in phasegen waits for rst_b to have risen at the reset gates, plus one delay stage.
     - ``residue`` bench: ``reset_lead_ns``, a row of the project's own configuration. ``phasegen`` deck at the
       corners and crossings.
   * - F4
     - The two banks trimmed in opposite directions in the residue bench.
     - major
     - The old fixture read bank B's gain from a second residue taken with a decision of +/-1, so the reference
       term was read as gain. With a decision of 0 on both residues the banks agree within 0.01 % at every code.
       The new fit takes each bank's gain from its own recirculated residues with the reference measured at
       each residue.
     - ``residue`` bench: gain of each bank from the same conversions.
   * - F5
     - The trim span was +/-0.42 % at tt in steps of 0.041 to 0.069 %, too narrow for Ca/Cb and Cs/Cf mismatch
       with the process spread.
     - major
     - The trim unit went from 1.08 to 1.32 uA and the auxiliary base share from four units to two. Fifteen
       steps of at most 0.08 % span at most 1.2 %, so +/-0.6 % would need exactly equal steps. The binary steering
       has steps that grow by 1.2 to 1.3 times from code 0 to code 15, so both goals cannot hold at once. The
       span was widened as far as the step allows at tt.
     - ``residue`` bench: ``gain_error_code0_pct`` and ``gain_error_code15_pct`` at every corner, and its
       mismatch samples. Listed as pending.
   * - F6
     - The StrongARM kicked its inputs by about 66 mV through the mux and dropped the signal common mode, so the
       converter's thresholds sat at 213 to 270 mV against the ladder's 125 mV.
     - major
     - A continuous preamplifier with separate tails for the signal and reference pairs keeps the latch off the
       mux and the ladder taps. The capacitor across the comparator inputs is gone.
     - ``comparator`` bench in the macro fixture at every corner and on six mismatch samples, rows of the
       project's own configuration. ``convert`` bench: thresholds as the converter brackets them.
   * - F7
     - The loop bench ran at the reset code only, while the code moves A1's gm and poles.
     - major
     - The loop bench reads the margins at codes 0 and 15 and at the trimmed code, and reports the worst.
     - ``loop`` bench at every corner.
   * - F8
     - Converter runs stopped on 'timestep too small' at clock edges and were repeated at reltol 1e-4, and CI
       took 47 minutes with the convert bench timing out.
     - major
     - A step ceiling of 2 ns on every transient. The product fixtures run several inputs and trim codes in one
       transient, with TRIM stepped between conversions. The side-by-side runs of a bench write straight to
       their logs, because a run whose output pipe was read only after the run before it stalled once the pipe
       was full. IREF enters every bench through 1 pF. The macro fixture still stops now and then at reltol
       5e-4 and costs about 200 CPU-s per simulated microsecond at 1e-4, so CI stays above its aim. The fixture
       benches and core_loop repeat a run that stops once at reltol 5e-5.
     - The CPU table in the README, from the last whole run, and ``tests/unit/test_spice.py`` for the stall.
       Listed as pending (``ci_time``).

3. Review of the converter on the drawn core
============================================

The converter on the extracted core was reviewed with a clean-clone CI run and trial copies that changed one
thing each. Findings G1 to G5 were accepted. The table gives the failing case, its severity, the fix and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At ss, 1.08 V, -40 C the mid-rail reset gates reach 27 and 3.3 kohm, and the reset window, which ended
       about 8.5 ns after the edge, left a memory of the last residue. The residue gain drifted by +0.44 % from
       the trim condition, and gain_error read 0.4302 % after trim.
     - blocking
     - The reset window of phasegen (step 3 to step 5) is twice as long. Its length does not yet follow the
       gates' conductance, and no gate booster was built. The fixture runs with a 0.5 ns step ceiling, because
       the longer window made every tester run stop on a timestep too small at node vcm with 2 ns.
     - ``residue`` bench: ``gain_error_pct`` and ``memory_mv_per_v`` at every corner. The CI run on commit
       63b7143 reads 0.0488 % at ss_cold, 0.0592 % at tt and 0.1069 % at ff_hot, and noise 454.6 uV at ff_hot.
       ``make mismatch`` on the same commit, outside CI, reads all 18 samples within 0.4 % (worst 0.2892 % at
       ff_hot, ss_cold 0.1373 %) from a fit that holds the DAC step at VREF; with each bank's slope, a sample
       fails at ss_cold.
   * - G2
     - The 18 residue mismatch samples never run in CI, so gain_error_mismatch can never be met, and CI takes
       longer than its aim.
     - blocking
     - Not done. A sample still stops with its reason in CI and runs under ``make mismatch``.
     - Listed as pending (``gain_error_mismatch``, ``ci_time``), with the CPU table in the README.
   * - G3
     - The convert bench read the converter's bank A 0.11 to 0.24 % above the fixture, so the fixture understates
       the converter.
     - major
     - The difference is a row of the project's own configuration, at most 0.1 % at every corner.
     - ``convert`` bench: ``gain_difference_pct``, 0.1160, 0.1211 and 0.1428 % at tt, ss_cold and ff_hot in
       the CI run on commit 63b7143. Listed as pending (``fixture_agreement``).
   * - G4
     - Fifteen binary steps of at most 0.08 % cannot span +/-0.6 %.
     - minor
     - trim_span_mismatch now asks that every mismatch sample picks a code from 1 to 14 and that the largest step
       at 1.2 V and 27 C is at most 0.08 %. The residue bench does not print the largest step yet.
     - Listed as pending (``trim_span_mismatch``).
   * - G5
     - The mdac_residue deck stopped on a timestep too small at node vcm at ss, 1.32 V, -40 C, and a design note
       left the cause of a 2 LSB offset after power-up open.
     - minor
     - The crossings were not run again with the longer reset window. The design note says plainly that the
       cause of the offset was not found.
     - Listed as pending (``crossings``).

4. Review of the residue gain's measure
=======================================

Whole-converter runs on the extracted core, fitted per bank with a free DAC term, showed that the DAC step follows
the residue gain, and that the two banks' DAC weights differ. The table gives the four findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Trim, residue fit and model held the DAC step at VREF; +0.4 % read +0.149 %.
     - blocking
     - Step follows the gain in all three; trim fits code edges.
     - ``tests/unit/test_dac_step.py``; residue, convert, model; ``make mismatch``.
   * - H2
     - Documents called the mismatch row and gain-error stretch met.
     - major
     - Corrected, then figures from the new runs.
     - README, datasheet, pending.
   * - H3
     - Documents called the mismatch row met; banks' unequal DAC weights fail it at ss_cold.
     - major
     - Stated the miss, then replaced it with the figures of the runs after H4.
     - README, datasheet, pending.
   * - H4
     - Trim had one gain and no DAC weight; unequal bank weights read as gain, one code too high.
     - major
     - Free weight of bank B; reads the slopes' geometric mean.
     - ``tests/unit/test_dac_weight.py``; residue, convert, model; ``make mismatch``.
