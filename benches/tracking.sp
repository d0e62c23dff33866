* input tracking of bank A in the analog macro, small VIN steps
* ------------------------------------------------------------------------------
* tracking.sp    Input tracking time constant fixture
* ------------------------------------------------------------------------------
* The command bench (benches/tracking.py) puts the corner's models and the
* cells ahead of this text and adds the VIN sources vinp_s and vinn_s, one
* small step a clock cycle. The levels hold bank A on VIN with the amplifiers
* in reset (cycles 8, 9 and 0), and the clock keeps running, so every rising
* edge opens and closes the bank as in the converter.

.include spice/mdac.sp
.include spice/adc_analog.sp

.param vcm={vdd/2} tramp=200n tclk=300n tstop=1.6u tmax_tran=2n reltol_tran=1e-4
.param tedge=1n
.csparam tstop={tstop}
.csparam tmax_tran={tmax_tran}
.csparam reltol_tran={reltol_tran}

* ------------------------------------------------------------------------------
* Supply, bench references and IREF
* ------------------------------------------------------------------------------

vdd    vdd     0  pwl(0 0 {tramp} {vdd})
vcms   vcm_s   0  pwl(0 0 {tramp} {vcm})
vrps   vrp_s   0  pwl(0 0 {tramp} {vcm+0.25})
vrns   vrn_s   0  pwl(0 0 {tramp} {vcm-0.25})
rcm    vcm_s   vcm    50
rrp    vrp_s   vrefp  50
rrn    vrn_s   vrefn  50
ccm    vcm     0  20p
crp    vrefp   0  20p
crn    vrefn   0  20p
* IREF arrives over 1 pF of pin and line capacitance
vref_sup iref_s 0 {vdd}
iref   iref_s  iref   10u
ciref  iref    0      1p

* inputs through 100 ohm per side
rinp   vinp_s  vinp   100
rinn   vinn_s  vinn   100

* ------------------------------------------------------------------------------
* Clock, trim pins and levels
* ------------------------------------------------------------------------------

vclk   clk_s   0  pulse(0 {vdd} {tclk} {tedge} {tedge} 49n 100n)
rclk   clk_s   clk    100

* reset code 8
vt0    trim0   0  0
vt1    trim1   0  0
vt2    trim2   0  0
vt3    trim3   0  pwl(0 0 {tramp} {vdd})

* bank A on VIN, amplifiers in reset, mux on VIN
vlv0   lv0     0  pwl(0 0 {tramp} {vdd})
vlv1   lv1     0  0
vlv2   lv2     0  0
vlv3   lv3     0  0
vlv4   lv4     0  0
vlv5   lv5     0  pwl(0 0 {tramp} {vdd})
vlv6   lv6     0  pwl(0 0 {tramp} {vdd})

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xadc vdd 0 vinp vinn vrefp vrefn vcm iref clk trim0 trim1 trim2 trim3
+ lv0 lv1 lv2 lv3 lv4 lv5 lv6 dec_hi dec_lo adc_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vinp) v(vinn) v(xadc.top_a) v(xadc.bvin_a)
+ v(xadc.xmdac.xbka.csp) v(xadc.xmdac.xbka.cfp) v(xadc.xmdac.xbka.tpp)
+ v(xadc.xmdac.xbka.csn) v(xadc.xmdac.xbka.cfn) v(xadc.xmdac.xbka.tpn)

* The run starts from zero (uic), as the other macro fixtures do, and the
* bench repeats a run that stops on a timestep too small at a tighter setting.
option method=gear reltol=$&reltol_tran
tran 0.05n $&tstop 0 $&tmax_tran uic

* Cs and Cf of each side share their top plate, and their mean is the
* charge that the sampling edge holds.
let vin_mv = (v(vinp) - v(vinn)) * 1e3
let cap_p = (v(xadc.xmdac.xbka.csp) + v(xadc.xmdac.xbka.cfp)) / 2 - v(xadc.xmdac.xbka.tpp)
let cap_n = (v(xadc.xmdac.xbka.csn) + v(xadc.xmdac.xbka.cfn)) / 2 - v(xadc.xmdac.xbka.tpn)
let cap_mv = (cap_p - cap_n) * 1e3
let cap_p_mv = cap_p * 1e3
let cap_n_mv = cap_n * 1e3
let top_a = v(xadc.top_a)
let bvin_a = v(xadc.bvin_a)
wrdata tracking_waves.txt vin_mv cap_mv cap_p_mv cap_n_mv top_a bvin_a
.endc

.end
