.. ------------------------------------------------------------------------------
.. datasheet.rst    Datasheet of the 8-bit cyclic ADC macro
.. ------------------------------------------------------------------------------

================================================
bottomplate_cyclic_adc, 8-bit 1 MS/s cyclic ADC
================================================

1. Description
==============

bottomplate_cyclic_adc is an 8-bit, 1 MS/s cyclic ADC hard macro on IHP SG13G2 for the I or Q baseband of a
narrowband receiver. It converts a 1.0 Vpp differential input from one 1.08 to 1.32 V supply over -40 to 125 C,
and it uses only the 1.2 V MOS, cap_cmim capacitors and a poly-resistor ladder.

One fully differential 1.5-bit MDAC with two ping-pong capacitor banks samples the input on the bottom plates and
recirculates its residue once per cycle of a 10 MHz clock. The MDAC uses active feedback. A unity-gain buffer A2
copies the residue VO to VX, which drives the feedback capacitors, so the finite gain of the main amplifier A1
cancels when b1 A1 = b2 A2 + 1. The 4-bit code TRIM[3:0] on A1 sets that balance. Two StrongARM comparators behind
resistively loaded preamplifiers make the 1.5-bit decisions, and the control logic sequences the ten cycles of a
conversion and forms DOUT with digital redundancy. The signal path and the control are shown below.

.. code-block:: text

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

2. Pins
=======

The macro has the pins listed below.

============  ===========  =======================================================
Pin           Direction    Function
============  ===========  =======================================================
VDD, VSS      supply       1.08 to 1.32 V
VINP, VINN    analog in    differential input, 1.0 Vpp full scale about VCM
VREFP, VREFN  analog in    VCM +/- 0.25 V from the board
VCM           analog in    VDD / 2
IREF          analog in    10 uA into the macro
CLK           digital in   10 MHz, ten cycles a conversion
RST_N         digital in   asynchronous reset, active low
TRIM[3:0]     digital in   residue gain code, 8 after reset, held on the pins
DOUT[7:0]     digital out  conversion result, held between VALID pulses
VALID         digital out  high for one clock cycle when DOUT is new
============  ===========  =======================================================

3. Operating conditions
=======================

The macro is specified under the conditions below. The source impedance is an assumption, and the input
tracking row is judged with it.

===============================  ========  ========  ========  ======
Parameter                        Min       Typ       Max       Unit
===============================  ========  ========  ========  ======
Supply VDD                       1.08      1.2       1.32      V
Temperature                      -40       27        125       C
VCM                                        VDD / 2             V
VREFP - VREFN                              0.5                 V
IREF                                       10                  uA
CLK frequency                              10                  MHz
Conversion rate                            1                   MS/s
Input range, differential        -0.5                0.5       V
Input source impedance, a side             100                 ohm
===============================  ========  ========  ========  ======

4. Electrical characteristics
=============================

The converter rows are judged at the three corners below.

=========  =======  ======  ===========  =====================
Corner     Process  VDD     Temperature  Resistors, capacitors
=========  =======  ======  ===========  =====================
tt         tt       1.2 V   27 C         typical
ss_cold    ss       1.08 V  -40 C        worst case
ff_hot     ff       1.32 V  125 C        best case
=========  =======  ======  ===========  =====================

The converter rows are given below, one row a figure with the corners in columns. Typ is the tt column, and Min
and Max are taken over the corners. The run dabd79c is the whole run of ``.ci/run`` on a clean clone of commit
dabd79c, which ended SIGNOFF OPEN for the converter and SIGNOFF PASS for the core, and the run mmd6539 is ``make
mismatch`` on commit d6539db. The source "extracted" is
a transistor simulation in which the amplifier core is the netlist extracted from its drawn layout, with each
transistor's fingers merged, and the other blocks are schematics with estimated wire loads. The source "model"
is the real-number model with block parameters from such simulations at the corner. A cell "--" was not run.
Each residue gain is the bank's slope, fitted with a free DAC term, and the error is the worse bank's.

============================================  ========  ======  =============  ======  ======  ======  ============  =======
Parameter                                     Limit     tt      ss_cold        ff_hot  Min     Max     Source        Run
============================================  ========  ======  =============  ======  ======  ======  ============  =======
Residue gain error after trim (%)             max 0.4   0.0318  0.3025         0.1264  0.0318  0.3025  extracted     dabd79c
Same, worst of 6 mismatch samples (%)         max 0.4   0.0772  0.2468         0.1769  0.0772  0.2468  extracted     mmd6539
Residue gain error before trim, code 8 (%)    reported  0.0846  0.4294         0.1264  0.0846  0.4294  extracted     dabd79c
Converter against fixture, gain (%)           max 0.1   0.0379  0.1423 missed  0.0362  0.0362  0.1423  extracted     dabd79c
Trim code kept                                --        7       6              8       6       8       model tester  dabd79c
Reset release ahead of step-5 closings (ns)   min 0.3   0.800   0.986          0.596   0.596   0.986   extracted     dabd79c
Phase margin, active-feedback loop (deg)      min 55    70.92   67.27          68.74   67.27   70.92   extracted     dabd79c
Phase margin, A2 loop (deg)                   min 45    92.31   91.82          89.66   89.66   92.31   extracted     dabd79c
Phase margin, CM loops (deg)                  min 45    86.01   88.81          88.26   86.01   88.81   extracted     dabd79c
Phase margin, core alone with its load (deg)  min 55    72.75   73.83          71.19   71.19   73.83   extracted     dabd79c
Eight DC inputs after power-up, code 8 (LSB)  max 1     0       --             --      0       0       extracted     dabd79c
Eight DC inputs after trim (LSB)              max 1     0       0              0       0       0       extracted     dabd79c
Model against transistors, DC inputs (LSB)    max 1     0       0              0       0       0       model         dabd79c
DNL, ramp histogram (LSB)                     max 0.5   0.200   0.141          0.201   0.141   0.201   model         dabd79c
INL, ramp histogram (LSB)                     --        0.169   0.341          0.194   0.169   0.341   model         dabd79c
Missing codes                                 max 0     0       0              0       0       0       model         dabd79c
SNDR, 479.5 kHz at -0.5 dBFS (dB)             min 46    49.07   48.24          48.59   48.24   49.07   model         dabd79c
THD, same input (dB)                          --        -71.9   -56.2          -67.8   -71.9   -56.2   model         dabd79c
Input tracking time constant, bank A (ns)     max 5     0.596   4.705          0.257   0.257   4.705   schematic     dabd79c
SNDR with the measured tracking alone (dB)    min 46    49.35   48.84          49.37   48.84   49.37   model         dabd79c
Supply power with comparators and logic (mW)  max 1.2   0.914   --             --      0.914   0.914   extracted     dabd79c
Noise at 125 C, .noise estimate (uV rms)      max 500   415.8   405.3          454.6   405.3   454.6   extracted     dabd79c
Comparator threshold error (mV)               max 62.5  3.01    3.00           2.70    2.70    3.01    schematic     dabd79c
Same, worst of 6 tt mismatch samples (mV)     max 62.5  21.0    --             --      21.0    21.0    schematic     dabd79c
Comparator decision time (ns)                 max 2.5   0.90    1.49           0.61    0.61    1.49    schematic     dabd79c
============================================  ========  ======  =============  ======  ======  ======  ============  =======

The residue gain error after trim is met at every corner, and on all 18 mismatch samples of the run mmd6539, on
trim codes 4 to 10. CI does not run the samples because the 18 runs, each trimming again, do not fit its time.
The whole converter's own residues read 0.142 % below the fixture's in bank A at ss_cold, against the 0.1 % of
the project's own row, and within 0.04 % at tt and ff_hot. The specification judges the power-up and power rows at tt only. The
comparator's mismatch samples run at tt only, because 21 sample runs took about 90 CPU-minutes. The phase
margins are the worst over trim codes 0, 8 and 15, over which each margin must be monotonic, and the core alone
also reads 73.52 deg at ss, 1.32 V, -40 C. The noise row is an estimate from .noise with the sampled kT/C added,
at 125 C at each process and supply. The model takes that estimate at the corner's own temperature, and an
assumed comparator noise of 1 mV rms.

The SNDR stretch goal of 48 dB is met at every corner. The gain-error stretch goal of 0.15 % is met at tt and
ff_hot and missed at ss_cold (0.3025 %).

The digital and layout rows have no corners. They are given below from the run dabd79c.

==================================================  =========  =======================  ====================
Parameter                                           Limit      Figure                   Source
==================================================  =========  =======================  ====================
Logic bench failures                                0          0                        RTL in Icarus
Unknown outputs after reset                         0          0                        RTL in Icarus
Routing and antenna violations                      0          0                        routed netlist
Setup slack, slow and fast corners (ns)             min 0      45.95                    routed netlist
Hold slack, slow and fast corners (ns)              min 0      0.126                    routed netlist
Core DRC errors, LVS                                0, match   0, match                 drawn core
==================================================  =========  =======================  ====================

5. Conversion timing
====================

A conversion takes ten 100 ns cycles of CLK, numbered 0 to 9. Bank A tracks VIN in cycles 8, 9 and 0 while A1
and A2 are reset, and bank B tracks VO, which the reset holds at VCM. The rising edge that ends cycle 0 samples
VIN. In cycles 1 to 7 the banks alternate, one amplifying the residue while the other tracks VO. The comparators
decide at each rising edge, and the logic captures the decision at the following falling edge. The cycle
sequence is given in the table below, with r0 = VIN and rk = 2 r(k-1) - Dk VREF.

=====  ===========================  ================  ========================  ======================
Cycle  Bank A                       Bank B            Decision at rising edge   At the falling edge
=====  ===========================  ================  ========================  ======================
1      samples VIN, amplifies r1    tracks VO         D1 on VIN, through mux    D1 captured
2      tracks VO                    amplifies r2      D2 on r1                  D2 captured
3      amplifies r3                 tracks VO         D3 on r2                  D3 captured
4, 6   tracks VO                    amplifies r4, r6  D4 on r3, D6 on r5        D4, D6 captured
5, 7   amplifies r5, r7             tracks VO         D5 on r4, D7 on r6        D5, D7 captured
8      tracks VIN                   tracks VO         D8 on r7                  DOUT loaded, VALID set
9      tracks VIN                   tracks VO         none                      VALID cleared
0      tracks VIN                   tracks VO         none                      none
=====  ===========================  ================  ========================  ======================

DOUT is loaded 7.5 cycles (750 ns) after the sampling edge and held for one conversion. Every rising edge runs
the same sequence in phasegen:

1. The tracking bank's top plates open, which is the sampling instant.
2. The comparators latch.
3. All other switches open and the amplifiers are reset.
4. The reset is released, at least 0.3 ns ahead of every closing.
5. The new configuration closes, 10.7 ns after the edge at tt, 14.9 ns at ss_cold and 9.8 ns at ff_hot (run
   63b7143).

The logic changes its levels at the falling edge, and phasegen latches them only between the opening and the
closing of the next rising edge. RST_N is not synchronised. After its release the first conversion tracks VIN for
three full cycles and is valid, and a release seen by only some registers starts the sequence one cycle late.

6. Transfer function and digital correction
===========================================

Each decision compares the residue with +/-VREF/4 (+/-125 mV). The comparator outputs are decoded as below.

=======  =======  =====  ==============================================
DEC_HI   DEC_LO   D      Residue
=======  =======  =====  ==============================================
1        1        +1     above +125 mV
0        1        0      between -125 and +125 mV
0        0        -1     below -125 mV
1        0        +1     never in a working circuit, taken as +1
=======  =======  =====  ==============================================

The logic adds the eight decisions and clamps the code::

    S = sum(D_i 2^(7-i), i = 1..7) + D8 / 2,    DOUT = clamp(floor(S + 128), 0, 255)

With a residue gain of 2 this gives DOUT = floor(128 VIN / VREF + 128.25), clamped, with an LSB of VREF / 128
(3.906 mV). The decisions are redundant. Every residue stays within +/-VREF, and the later decisions correct the
code, as long as each threshold lies within VREF/4 (125 mV) of its nominal place. The specification allows half
of that, 62.5 mV. A residue gain error is not corrected. The DAC charge passes through the same closed loop as the
held sample, so a bank of gain G forms rk = G (r(k-1) - Dk VREF / 2), and the DAC step follows the gain. The
error scales the weight of every later decision and shows as DNL, so the gain is trimmed. The residue gain error
is G / 2 - 1 with G each bank's slope, fitted with a free DAC term.

7. Trim procedure
=================

The residue gain is trimmed once at the tester, at 1.2 V and 27 C, and the kept code is held on TRIM[3:0] at every
supply and temperature. For each code the tester applies DC levels at VIN and writes one CSV row a conversion
under the header ``trim_code,vin_v,dout``. The code lies in 0 to 15, the level within +/-0.6 V and DOUT in 0 to
255, and every code needs at least 64 distinct levels in a uniform staircase, each converted the same number of
times, with two codes at least. The benches use a staircase of 1/64 LSB over +/-0.49 V at all 16 codes. The trim
package needs nothing of the bench harness:

.. code-block:: text

    PYTHONPATH=python python3 -m adc_trim captures.csv --out result.json

The residue transfer of section 6 is r' = G (r - D VREF / 2): the DAC step follows the gain, so a gain error moves
each code edge by at most about (G / 2 - 1) VREF / 4, a tenth of an LSB at 0.3 %. For each code the trim reads
every code edge, where DOUT passes from j - 1 to j, from the share of the staircase below j, and fits the edges by
least squares to those of the transfer at a residue gain G in both banks, with a free DAC weight of bank B against
bank A, shifted by the mid-scale offset and scaled by a free input scale, since the converter's own VREF sets its
full scale. DOUT gives each decision the weight w VREF / 2 over the product of the gains before it, so the code
edges hold the product of the two banks' gains but not each gain apart from the DAC weights, and G is the
geometric mean of the two banks' slopes, whatever their DAC weights. G is searched within 2 +/- 0.03 and the
weight within 1 +/- 0.05. The code whose G lies nearest 2 is kept, the lower one on a tie.
The command prints trim_code, trim_gain and trim_offset_lsb and writes the result below. Missing, garbled or
out-of-range captures, and a fit at the edge of the search span, end with a message and exit code 2, and no code
is given.

============================  ======================================================
Key                           Value
============================  ======================================================
trim_code                     kept code, 0 to 15
gain, gain_error_pct          fitted G of the kept code, and G / 2 - 1 in %
offset_v, offset_lsb          mid-scale offset of the kept code
gains, offsets_v              G and offset of every code, keyed by the code as text
input_scale                   full scale of the kept code against the nominal VREF
============================  ======================================================

8. Typical characteristics
==========================

``make plots`` draws the curves below from the last whole run, here the run dabd79c.

Each bank's residue transfer at tt and its deviation from a straight line are shown below (the model bench's
fixture at the trimmed code, extracted core).

.. image:: img/residue_tt.png

The DNL and INL at the corner with the worst DNL are shown below (model).

.. image:: img/dnl_inl.png

The output spectrum at the corner with the worst SNDR is shown below (model).

.. image:: img/spectrum.png

The fitted residue gain error of every trim code at tt, as the trim reads it from DOUT of the model tester, is
shown below.

.. image:: img/trim_tt.png

The loop gains of the amplify phase at tt and trim code 8 are shown below (extracted core).

.. image:: img/loop_gain_tt.png

The difference VO - VX over the residue range at tt is shown below (extracted core).

.. image:: img/vo_vx_tt.png

The drawn amplifier core (427.4 by 101.5 um) is shown below as ``make layout-image`` rendered it at commit
884e39e, whose layout is the present one.

.. image:: img/amp_core_layout.png
