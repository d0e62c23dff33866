* converter: whole cyclic ADC on eight DC inputs, logic in d_cosim
* ------------------------------------------------------------------------------
* converter.sp    Whole-converter fixture for power_up and convert
* ------------------------------------------------------------------------------
* The command benches put the corner's models, the cells, adc_analog and the
* parameters below ahead of this text. Supply, references and inputs start
* from zero with every capacitor empty. nconv conversions (at most eight) take
* vin0 onwards, one each.

* run parameters (the scripts override these)
.param tramp=1u vin0=-0.4482 vin1=-0.3193 vin2=-0.1904 vin3=-0.0615
+ vin4=0.0674 vin5=0.1963 vin6=0.3252 vin7=0.4502
+ trim0=0 trim1=0 trim2=0 trim3=1
.param nconv=8 vcm={vdd/2}
.param tclk={tramp + 200n} trst={tclk + 330n} tsamp0={tclk + 700.5n}
.param vsupply={vdd}
.csparam vsupply={vsupply}
.csparam nconv={nconv}
.csparam tstop={tsamp0 + nconv*1u}
.csparam tpower_from={tsamp0 - 300n}
.csparam tpower={tsamp0 - 300n + nconv*1u}
.param reltol_tran=5e-4 tmax_tran=2n
.csparam reltol_tran={reltol_tran}
.csparam tmax_tran={tmax_tran}
.csparam tsamp0={tsamp0}

* supply and bench references
vdd   vdd   0 pwl(0 0 {tramp} {vdd})
vcms  vcm_s  0 pwl(0 0 {tramp} {vcm})
vrps  vrp_s  0 pwl(0 0 {tramp} {vcm+0.25})
vrns  vrn_s  0 pwl(0 0 {tramp} {vcm-0.25})
rcm   vcm_s  vcm   50
rrp   vrp_s  vrefp 50
rrn   vrn_s  vrefn 50
ccm   vcm    0 20p
crp   vrefp  0 20p
crn   vrefn  0 20p
* IREF arrives over 1 pF of pin and line capacitance
vref_sup iref_s 0 {vdd}
iref  iref_s iref 10u
ciref iref   0    1p

* inputs through 100 ohm per side, stepped 20 ns after each sampling edge
.param tstep={tsamp0+20n}
vinp  inp_s 0 pwl(0 0 {tramp} {vcm+vin0/2}
+ {tstep+0u} {vcm+vin0/2} {tstep+0u+1n} {vcm+vin1/2}
+ {tstep+1u} {vcm+vin1/2} {tstep+1u+1n} {vcm+vin2/2}
+ {tstep+2u} {vcm+vin2/2} {tstep+2u+1n} {vcm+vin3/2}
+ {tstep+3u} {vcm+vin3/2} {tstep+3u+1n} {vcm+vin4/2}
+ {tstep+4u} {vcm+vin4/2} {tstep+4u+1n} {vcm+vin5/2}
+ {tstep+5u} {vcm+vin5/2} {tstep+5u+1n} {vcm+vin6/2}
+ {tstep+6u} {vcm+vin6/2} {tstep+6u+1n} {vcm+vin7/2})
vinn  inn_s 0 pwl(0 0 {tramp} {vcm-vin0/2}
+ {tstep+0u} {vcm-vin0/2} {tstep+0u+1n} {vcm-vin1/2}
+ {tstep+1u} {vcm-vin1/2} {tstep+1u+1n} {vcm-vin2/2}
+ {tstep+2u} {vcm-vin2/2} {tstep+2u+1n} {vcm-vin3/2}
+ {tstep+3u} {vcm-vin3/2} {tstep+3u+1n} {vcm-vin4/2}
+ {tstep+4u} {vcm-vin4/2} {tstep+4u+1n} {vcm-vin5/2}
+ {tstep+5u} {vcm-vin5/2} {tstep+5u+1n} {vcm-vin6/2}
+ {tstep+6u} {vcm-vin6/2} {tstep+6u+1n} {vcm-vin7/2})
rinp  inp_s vinp 100
rinn  inn_s vinn 100

* clock, reset and trim pins
vclk  clk_s 0 pulse(0 {vdd} {tclk} 1n 1n 49n 100n)
rclk  clk_s clk 100
vrst  rst_n 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
vt0   trim0 0 {trim0*vdd}
vt1   trim1 0 {trim1*vdd}
vt2   trim2 0 {trim2*vdd}
vt3   trim3 0 {trim3*vdd}

* macro
xadc vdd 0 vinp vinn vrefp vrefn vcm iref clk trim0 trim1 trim2 trim3
+ lv0 lv1 lv2 lv3 lv4 lv5 lv6 dec_hi dec_lo adc_analog

* control logic in d_cosim; every XSPICE delay is set because each defaults to 1 ns
.model ctrl_in  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model ctrl_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model ctrl_sim d_cosim (simulation="ivlng" sim_args=["ctrl_cosim.vvp"] delay=10p)
ain   [dec_lo dec_hi rst_n clk] [dlo dhi drst dclk] ctrl_in
actrl [dlo dhi drst dclk]
+     [dvalid dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dlv6 dlv5 dlv4 dlv3 dlv2 dlv1 dlv0] ctrl_sim
aout  [dvalid dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dlv6 dlv5 dlv4 dlv3 dlv2 dlv1 dlv0]
+     [valid d7 d6 d5 d4 d3 d2 d1 d0 lv6 lv5 lv4 lv3 lv2 lv1 lv0] ctrl_out

.control
set num_threads=1
save vdd#branch valid d0 d1 d2 d3 d4 d5 d6 d7 xadc.vop xadc.von vinp vinn vrefp vrefn dec_hi dec_lo

* The converter is decided to within a code, so a reltol of 5e-4 serves here.
* 1e-3 and 2e-3 ran into 'timestep too small' at cycle edges.
option method=gear reltol=$&reltol_tran
tran 0.5n $&tstop 0 $&tmax_tran uic

* supply power over whole conversions, from the first tracking cycle
meas tran supply_avg avg vdd#branch from=$&tpower_from to=$&tpower
let power_analog_mw = -supply_avg * vsupply * 1e3
echo "power_analog_mw = $&power_analog_mw"

* one code for each valid pulse
let half = 0.6
let k = 1
while k le nconv
  meas tran tvalid when v(valid)=0.6 rise=$&k
  let tread = tvalid + 40n
  meas tran b0 find v(d0) at=$&tread
  meas tran b1 find v(d1) at=$&tread
  meas tran b2 find v(d2) at=$&tread
  meas tran b3 find v(d3) at=$&tread
  meas tran b4 find v(d4) at=$&tread
  meas tran b5 find v(d5) at=$&tread
  meas tran b6 find v(d6) at=$&tread
  meas tran b7 find v(d7) at=$&tread
  let code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half) + 64*(b6 gt half) + 128*(b7 gt half)
  echo "code_$&k = $&code"
  let valid_ns = tvalid * 1e9
  echo "valid_ns_$&k = $&valid_ns"
  let k = k + 1
end
let tsamp0_ns = tsamp0 * 1e9
echo "tsamp0_ns = $&tsamp0_ns"
.endc
