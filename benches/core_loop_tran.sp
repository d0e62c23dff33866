* core_loop_tran: converter analog part clocked into its first amplify phase
* ------------------------------------------------------------------------------
* core_loop_tran.sp    Clocked transient of the amplifier core and its loads
* ------------------------------------------------------------------------------
* The amplifier core sits in the converter's analog part, so its loads are the
* two capacitor banks, the comparator input mux and both comparators, and its
* bias comes from the bias cell. Supplies, references and IREF ramp up in the
* first 50 ns, because the operating point of the whole part with its latches
* did not converge at ss_cold. Bank A tracks VIN with the core in reset until
* the edge at 310 ns, then amplifies while bank B tracks VO. The bench script
* reads every node at 395 ns, late in that amplify window.

.param code=8 vin=0 vcm={vdd/2} vref=0.5 tramp=50n
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
+ bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8)}

* ------------------------------------------------------------------------------
* Supplies, references and input
* ------------------------------------------------------------------------------

VDD    vdd     0  PWL(0 0 {tramp} {vdd})
VCMS   cms     0  PWL(0 0 {tramp} {vcm})
VRPS   rps     0  PWL(0 0 {tramp} {vcm + vref/2})
VRNS   rns     0  PWL(0 0 {tramp} {vcm - vref/2})
RCM    cms     vcm    50
RRP    rps     vrefp  50
RRN    rns     vrefn  50
CCM    vcm     0  20p
CRP    vrefp   0  20p
CRN    vrefn   0  20p

VINP   ips     0  PWL(0 0 {tramp} {vcm + vin/2})
VINN   ins     0  PWL(0 0 {tramp} {vcm - vin/2})
RINP   ips     vinp   100
RINN   ins     vinn   100

* IREF arrives over 1 pF of pin and line capacitance
VIRS   irs     0  PWL(0 0 {tramp} {vdd})
IREF   irs     iref   PWL(0 0 {tramp} 10u)
CIREF  iref    0      1p

* trim pins
VT0    trim0   0  PWL(0 0 {tramp} {bit0*vdd})
VT1    trim1   0  PWL(0 0 {tramp} {bit1*vdd})
VT2    trim2   0  PWL(0 0 {tramp} {bit2*vdd})
VT3    trim3   0  PWL(0 0 {tramp} {bit3*vdd})

* ------------------------------------------------------------------------------
* Clock and levels
* ------------------------------------------------------------------------------
* The clock rises at 110, 210 and 310 ns, after the supply ramp. The levels
* move 5 ns after the falling edge of 260 ns, from idle (bank A tracks VIN,
* reset, mux on VIN) to amp_a with bank B tracking VO, which phasegen applies
* at 310 ns. Levels that moved with the clock edge itself made the run stop on
* a timestep too small on some extractions.

VCLK   cks     0  PULSE(0 {vdd} 110n 1n 1n 49n 100n)
RCLK   cks     clk    100

VL0    lv0     0  PWL(0 0 {tramp} {vdd} 265n {vdd} 266n 0)
VL1    lv1     0  0
VL2    lv2     0  PWL(0 0 265n 0 266n {vdd})
VL3    lv3     0  PWL(0 0 265n 0 266n {vdd})
VL4    lv4     0  0
VL5    lv5     0  PWL(0 0 {tramp} {vdd} 265n {vdd} 266n 0)
VL6    lv6     0  PWL(0 0 {tramp} {vdd} 265n {vdd} 266n 0)

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

XADC   vdd 0 vinp vinn vrefp vrefn vcm iref clk trim0 trim1 trim2 trim3
+      lv0 lv1 lv2 lv3 lv4 lv5 lv6 dec_hi dec_lo  adc_analog

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 0.1n 400n 0 2n
.endc
