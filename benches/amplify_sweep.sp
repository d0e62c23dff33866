* amplify_sweep: VO swept over half the range in one long amplify phase
* ------------------------------------------------------------------------------
* amplify_sweep.sp    Slow sweep of the residue, VX against VO
* ------------------------------------------------------------------------------
* Bank A samples VIN = 0 and amplifies from 304 ns on with the decision dsign,
* which the comparators take on VIN = 0.3 V dsign through the input mux at
* 100 ns and hold in their latches. The reference difference then moves slowly
* from vref_from to vref_to, so VO = -dsign (VREFP - VREFN) follows while A2
* keeps the charge of its reset on Ca and Cb. VREFP stays above VCM and VREFN
* below it, as the DAC's single-device switches need, so each half of the
* range takes its own run. adc_static is adc_analog without its phase
* generator, written by the bench script, so the bias cell, ladder and
* comparators load the MDAC as in the converter.

.param code=8 vcm={vdd/2} vref_from=0.5 vref_to=0 dsign=1 tr=0.3n
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
+ bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8)}

* supply, bench references, IREF and input
vdd    vdd   0 {vdd}
vcms   cms   0 {vcm}
vrps   rps   0 pwl(0 {vcm + vref_from/2} 400n {vcm + vref_from/2} 1400n {vcm + vref_to/2})
vrns   rns   0 pwl(0 {vcm - vref_from/2} 400n {vcm - vref_from/2} 1400n {vcm - vref_to/2})
rcm    cms   vcm   50
rrp    rps   vrefp 50
rrn    rns   vrefn 50
ccm    vcm   0 20p
crp    vrefp 0 20p
crn    vrefn 0 20p
* IREF arrives over 1 pF of pin and line capacitance
vref_sup iref_s 0 {vdd}
iref   iref_s iref 10u
ciref  iref   0    1p
vinp   ips   0 pwl(0 {vcm + 0.15*dsign} 150n {vcm + 0.15*dsign} 151n {vcm})
vinn   ins   0 pwl(0 {vcm - 0.15*dsign} 150n {vcm - 0.15*dsign} 151n {vcm})
rinp   ips   vinp 100
rinn   ins   vinn 100
vt0    trim0 0 {bit0*vdd}
vt1    trim1 0 {bit1*vdd}
vt2    trim2 0 {bit2*vdd}
vt3    trim3 0 {bit3*vdd}

* phases: reset and track to 300 ns, then bank A amplifies to the end
vrst   rst       0 pwl(0 {vdd} 304n {vdd} {304n+tr} 0)
vrstb  rst_b     0 pwl(0 0 304n 0 {304n+tr} {vdd})
vtopa  top_a     0 pwl(0 {vdd} 300n {vdd} {300n+tr} 0)
vbia   bvin_a    0 pwl(0 {vdd} 301n {vdd} {301n+tr} 0)
vbiab  bvin_a_b  0 pwl(0 0 301n 0 {301n+tr} {vdd})
vboa   bvo_a     0 0
vboab  bvo_a_b   0 {vdd}
vampa  amp_a     0 pwl(0 0 304n 0 {304n+tr} {vdd})
vampab amp_a_b   0 pwl(0 {vdd} 304n {vdd} {304n+tr} 0)
vtopb  top_b     0 pwl(0 {vdd} 2n {vdd} {2n+tr} 0 304n 0 {304n+tr} {vdd})
vbob   bvo_b     0 pwl(0 {vdd} 2n {vdd} {2n+tr} 0 304n 0 {304n+tr} {vdd})
vbobb  bvo_b_b   0 pwl(0 0 2n 0 {2n+tr} {vdd} 304n {vdd} {304n+tr} 0)
vampb  amp_b     0 0
vampbb amp_b_b   0 {vdd}
vmi    mux_vin   0 pwl(0 {vdd} 301n {vdd} {301n+tr} 0)
vmib   mux_vin_b 0 pwl(0 0 301n 0 {301n+tr} {vdd})
vmo    mux_vo    0 pwl(0 0 304n 0 {304n+tr} {vdd})
vmob   mux_vo_b  0 pwl(0 {vdd} 304n {vdd} {304n+tr} 0)
vcka   clk_a     0 pulse(0 {vdd} 0 {tr} {tr} 49.2n 100n)
vckb   clk_b     0 pulse(0 {vdd} 50.5n {tr} {tr} 48.7n 100n)
vckc   clkc      0 pwl(0 0 100n 0 {100n+tr} {vdd} 140n {vdd} {140n+tr} 0)

* macro without its phase generator
xadc   vdd 0 vinp vinn vrefp vrefn vcm iref 0 trim0 trim1 trim2 trim3
+      0 0 0 0 0 0 0 dec_hi dec_lo
+      top_a bvin_a bvin_a_b bvo_a bvo_a_b amp_a amp_a_b top_b bvo_b bvo_b_b amp_b amp_b_b
+      rst rst_b clk_a clk_b clkc mux_vin mux_vin_b mux_vo mux_vo_b adc_static

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xadc.vop) v(xadc.von) v(xadc.xmdac.vxp) v(xadc.xmdac.vxn) v(dec_hi) v(dec_lo)
tran 1n 1450n 0 2n
meas tran dhi find v(dec_hi) at=300n
meas tran dlo find v(dec_lo) at=300n
echo "dec_hi_v = $&dhi"
echo "dec_lo_v = $&dlo"
linearize v(xadc.vop) v(xadc.von) v(xadc.xmdac.vxp) v(xadc.xmdac.vxn)
let vo = v(xadc.vop) - v(xadc.von)
let vx = v(xadc.xmdac.vxp) - v(xadc.xmdac.vxn)
wrdata sweep.txt vo vx
echo "sweep_done = 1"
.endc
