* mdac_residue: analog macro converting DC inputs, levels from bench sources
* ------------------------------------------------------------------------------
* mdac_residue.sp    Transient fixture of the residue, loop and noise benches
* ------------------------------------------------------------------------------
* The command benches put the corner's models, the cells, mdac, adc_analog and
* their parameters ahead of this text, and append the lines that write out the
* waveforms. Conversion j samples vin<j> at tsamp0 + j * 1 us with trim code
* code<j>, for nconv conversions (at most twelve).

.include spice/mdac.sp
.include spice/adc_analog.sp

* run parameters (the scripts override these)
.param nconv=2 vcm={vdd/2} tramp=200n tclk=300n
.param vin0=-0.4750 vin1=0.4750 vin2=0 vin3=0 vin4=0 vin5=0
+ vin6=0 vin7=0 vin8=0 vin9=0 vin10=0 vin11=0
.param code0=8 code1=8 code2=8 code3=8 code4=8 code5=8
+ code6=8 code7=8 code8=8 code9=8 code10=8 code11=8

* timing
* The first sampling edge is the seventh clock edge, after the supply ramp and
* three full tracking cycles. Levels move 0.2 ns after each falling clock edge,
* as the logic's outputs do, and the code 20 ns into cycle 8.
.param tsamp0={tclk + 600.5n}
.param tlevel={tsamp0 - 49.8n}
.param tvin={tsamp0 + 20n}
.param ttrim={tsamp0 + 720n}
.param tedge=1n
.csparam tsamp0={tsamp0}
.csparam tstop={tsamp0 + nconv*1u - 250n}
.csparam nconv={nconv}
.param reltol_tran=1e-4 tmax_tran=0.5n
.csparam reltol_tran={reltol_tran}
.csparam tmax_tran={tmax_tran}
.func bit(c, b) {floor(c/2**b) - 2*floor(c/2**(b+1))}

* ------------------------------------------------------------------------------
* Supply, bench references and IREF
* ------------------------------------------------------------------------------

vdd   vdd    0 pwl(0 0 {tramp} {vdd})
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

* ------------------------------------------------------------------------------
* Input, stepped 20 ns after each sampling edge
* ------------------------------------------------------------------------------

.param tv1={tvin+0u} tv2={tvin+1u} tv3={tvin+2u} tv4={tvin+3u} tv5={tvin+4u} tv6={tvin+5u}
+ tv7={tvin+6u} tv8={tvin+7u} tv9={tvin+8u} tv10={tvin+9u} tv11={tvin+10u}
vinp  inp_s 0 pwl(0 0 {tramp} {vcm+vin0/2}
+ {tv1} {vcm+vin0/2} {tv1+tedge} {vcm+vin1/2}   {tv2} {vcm+vin1/2} {tv2+tedge} {vcm+vin2/2}
+ {tv3} {vcm+vin2/2} {tv3+tedge} {vcm+vin3/2}   {tv4} {vcm+vin3/2} {tv4+tedge} {vcm+vin4/2}
+ {tv5} {vcm+vin4/2} {tv5+tedge} {vcm+vin5/2}   {tv6} {vcm+vin5/2} {tv6+tedge} {vcm+vin6/2}
+ {tv7} {vcm+vin6/2} {tv7+tedge} {vcm+vin7/2}   {tv8} {vcm+vin7/2} {tv8+tedge} {vcm+vin8/2}
+ {tv9} {vcm+vin8/2} {tv9+tedge} {vcm+vin9/2}   {tv10} {vcm+vin9/2} {tv10+tedge} {vcm+vin10/2}
+ {tv11} {vcm+vin10/2} {tv11+tedge} {vcm+vin11/2})
vinn  inn_s 0 pwl(0 0 {tramp} {vcm-vin0/2}
+ {tv1} {vcm-vin0/2} {tv1+tedge} {vcm-vin1/2}   {tv2} {vcm-vin1/2} {tv2+tedge} {vcm-vin2/2}
+ {tv3} {vcm-vin2/2} {tv3+tedge} {vcm-vin3/2}   {tv4} {vcm-vin3/2} {tv4+tedge} {vcm-vin4/2}
+ {tv5} {vcm-vin4/2} {tv5+tedge} {vcm-vin5/2}   {tv6} {vcm-vin5/2} {tv6+tedge} {vcm-vin6/2}
+ {tv7} {vcm-vin6/2} {tv7+tedge} {vcm-vin7/2}   {tv8} {vcm-vin7/2} {tv8+tedge} {vcm-vin8/2}
+ {tv9} {vcm-vin8/2} {tv9+tedge} {vcm-vin9/2}   {tv10} {vcm-vin9/2} {tv10+tedge} {vcm-vin10/2}
+ {tv11} {vcm-vin10/2} {tv11+tedge} {vcm-vin11/2})
rinp  inp_s vinp 100
rinn  inn_s vinn 100

* ------------------------------------------------------------------------------
* Clock and trim pins
* ------------------------------------------------------------------------------

vclk  clk_s 0 pulse(0 {vdd} {tclk} {tedge} {tedge} 49n 100n)
rclk  clk_s clk 100

* each bit steps 20 ns into cycle 8 of the conversion before
.param tt1={ttrim+0u} tt2={ttrim+1u} tt3={ttrim+2u} tt4={ttrim+3u} tt5={ttrim+4u} tt6={ttrim+5u}
+ tt7={ttrim+6u} tt8={ttrim+7u} tt9={ttrim+8u} tt10={ttrim+9u} tt11={ttrim+10u}
.param b00={bit(code0,0)} b01={bit(code1,0)} b02={bit(code2,0)} b03={bit(code3,0)} b04={bit(code4,0)}
+ b05={bit(code5,0)} b06={bit(code6,0)} b07={bit(code7,0)} b08={bit(code8,0)} b09={bit(code9,0)}
+ b010={bit(code10,0)} b011={bit(code11,0)}
.param b10={bit(code0,1)} b11={bit(code1,1)} b12={bit(code2,1)} b13={bit(code3,1)} b14={bit(code4,1)}
+ b15={bit(code5,1)} b16={bit(code6,1)} b17={bit(code7,1)} b18={bit(code8,1)} b19={bit(code9,1)}
+ b110={bit(code10,1)} b111={bit(code11,1)}
.param b20={bit(code0,2)} b21={bit(code1,2)} b22={bit(code2,2)} b23={bit(code3,2)} b24={bit(code4,2)}
+ b25={bit(code5,2)} b26={bit(code6,2)} b27={bit(code7,2)} b28={bit(code8,2)} b29={bit(code9,2)}
+ b210={bit(code10,2)} b211={bit(code11,2)}
.param b30={bit(code0,3)} b31={bit(code1,3)} b32={bit(code2,3)} b33={bit(code3,3)} b34={bit(code4,3)}
+ b35={bit(code5,3)} b36={bit(code6,3)} b37={bit(code7,3)} b38={bit(code8,3)} b39={bit(code9,3)}
+ b310={bit(code10,3)} b311={bit(code11,3)}
vt0   trim0 0 pwl(0 0 {tramp} {vdd*b00}
+ {tt1} {vdd*b00} {tt1+tedge} {vdd*b01}   {tt2} {vdd*b01} {tt2+tedge} {vdd*b02}
+ {tt3} {vdd*b02} {tt3+tedge} {vdd*b03}   {tt4} {vdd*b03} {tt4+tedge} {vdd*b04}
+ {tt5} {vdd*b04} {tt5+tedge} {vdd*b05}   {tt6} {vdd*b05} {tt6+tedge} {vdd*b06}
+ {tt7} {vdd*b06} {tt7+tedge} {vdd*b07}   {tt8} {vdd*b07} {tt8+tedge} {vdd*b08}
+ {tt9} {vdd*b08} {tt9+tedge} {vdd*b09}   {tt10} {vdd*b09} {tt10+tedge} {vdd*b010}
+ {tt11} {vdd*b010} {tt11+tedge} {vdd*b011})
vt1   trim1 0 pwl(0 0 {tramp} {vdd*b10}
+ {tt1} {vdd*b10} {tt1+tedge} {vdd*b11}   {tt2} {vdd*b11} {tt2+tedge} {vdd*b12}
+ {tt3} {vdd*b12} {tt3+tedge} {vdd*b13}   {tt4} {vdd*b13} {tt4+tedge} {vdd*b14}
+ {tt5} {vdd*b14} {tt5+tedge} {vdd*b15}   {tt6} {vdd*b15} {tt6+tedge} {vdd*b16}
+ {tt7} {vdd*b16} {tt7+tedge} {vdd*b17}   {tt8} {vdd*b17} {tt8+tedge} {vdd*b18}
+ {tt9} {vdd*b18} {tt9+tedge} {vdd*b19}   {tt10} {vdd*b19} {tt10+tedge} {vdd*b110}
+ {tt11} {vdd*b110} {tt11+tedge} {vdd*b111})
vt2   trim2 0 pwl(0 0 {tramp} {vdd*b20}
+ {tt1} {vdd*b20} {tt1+tedge} {vdd*b21}   {tt2} {vdd*b21} {tt2+tedge} {vdd*b22}
+ {tt3} {vdd*b22} {tt3+tedge} {vdd*b23}   {tt4} {vdd*b23} {tt4+tedge} {vdd*b24}
+ {tt5} {vdd*b24} {tt5+tedge} {vdd*b25}   {tt6} {vdd*b25} {tt6+tedge} {vdd*b26}
+ {tt7} {vdd*b26} {tt7+tedge} {vdd*b27}   {tt8} {vdd*b27} {tt8+tedge} {vdd*b28}
+ {tt9} {vdd*b28} {tt9+tedge} {vdd*b29}   {tt10} {vdd*b29} {tt10+tedge} {vdd*b210}
+ {tt11} {vdd*b210} {tt11+tedge} {vdd*b211})
vt3   trim3 0 pwl(0 0 {tramp} {vdd*b30}
+ {tt1} {vdd*b30} {tt1+tedge} {vdd*b31}   {tt2} {vdd*b31} {tt2+tedge} {vdd*b32}
+ {tt3} {vdd*b32} {tt3+tedge} {vdd*b33}   {tt4} {vdd*b33} {tt4+tedge} {vdd*b34}
+ {tt5} {vdd*b34} {tt5+tedge} {vdd*b35}   {tt6} {vdd*b35} {tt6+tedge} {vdd*b36}
+ {tt7} {vdd*b36} {tt7+tedge} {vdd*b37}   {tt8} {vdd*b37} {tt8+tedge} {vdd*b38}
+ {tt9} {vdd*b38} {tt9+tedge} {vdd*b39}   {tt10} {vdd*b39} {tt10+tedge} {vdd*b310}
+ {tt11} {vdd*b310} {tt11+tedge} {vdd*b311})

* ------------------------------------------------------------------------------
* Sequence levels
* ------------------------------------------------------------------------------
* One conversion of the control logic, repeated every microsecond from the
* falling edge before the first sampling edge: cycles 1 to 7 alternate bank A
* amplifying (lv2, lv3) and bank B amplifying (lv1, lv4), and cycles 8, 9 and 0
* track VIN in reset (lv0, lv5, lv6). The levels hold the tracking pattern
* from the start, as the logic's do after reset.

.param c1={tedge} c2={100n} c3={200n} c4={300n} c5={400n} c6={500n} c7={600n} c8={700n} cend={1u}
vlv0  lv0 0 pwl(0 {vdd} {c1} 0 {c8} 0 {c8+tedge} {vdd} {cend} {vdd}) r=0 td={tlevel}
vlv5  lv5 0 pwl(0 {vdd} {c1} 0 {c8} 0 {c8+tedge} {vdd} {cend} {vdd}) r=0 td={tlevel}
vlv6  lv6 0 pwl(0 {vdd} {c1} 0 {c8} 0 {c8+tedge} {vdd} {cend} {vdd}) r=0 td={tlevel}
vlv2  lv2 0 pwl(0 0 {c1} {vdd} {c2} {vdd} {c2+tedge} 0 {c3} 0 {c3+tedge} {vdd} {c4} {vdd} {c4+tedge} 0
+ {c5} 0 {c5+tedge} {vdd} {c6} {vdd} {c6+tedge} 0 {c7} 0 {c7+tedge} {vdd} {c8} {vdd} {c8+tedge} 0 {cend} 0)
+ r=0 td={tlevel}
vlv3  lv3 0 pwl(0 0 {c1} {vdd} {c2} {vdd} {c2+tedge} 0 {c3} 0 {c3+tedge} {vdd} {c4} {vdd} {c4+tedge} 0
+ {c5} 0 {c5+tedge} {vdd} {c6} {vdd} {c6+tedge} 0 {c7} 0 {c7+tedge} {vdd} {c8} {vdd} {c8+tedge} 0 {cend} 0)
+ r=0 td={tlevel}
vlv1  lv1 0 pwl(0 0 {c2} 0 {c2+tedge} {vdd} {c3} {vdd} {c3+tedge} 0 {c4} 0 {c4+tedge} {vdd}
+ {c5} {vdd} {c5+tedge} 0 {c6} 0 {c6+tedge} {vdd} {c7} {vdd} {c7+tedge} 0 {cend} 0) r=0 td={tlevel}
vlv4  lv4 0 pwl(0 0 {c2} 0 {c2+tedge} {vdd} {c3} {vdd} {c3+tedge} 0 {c4} 0 {c4+tedge} {vdd}
+ {c5} {vdd} {c5+tedge} 0 {c6} 0 {c6+tedge} {vdd} {c7} {vdd} {c7+tedge} 0 {cend} 0) r=0 td={tlevel}

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xadc vdd 0 vinp vinn vrefp vrefn vcm iref clk trim0 trim1 trim2 trim3
+ lv0 lv1 lv2 lv3 lv4 lv5 lv6 dec_hi dec_lo adc_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xadc.vop xadc.von vinp vinn vrefp vrefn dec_hi dec_lo xadc.rst
+ xadc.top_a xadc.top_b xadc.bvin_a xadc.bvo_a xadc.bvo_b xadc.amp_a xadc.amp_b xadc.mux_vin xadc.mux_vo
* At reltol 5e-4 the runs took half the CPU time but stopped on a timestep
* too small at node vcm, 0.3 ns after a clock edge, with gear and the
* trapezoidal rule, with step ceilings of 2, 1 and 0.5 ns, and with 100 Newton
* iterations a time point alike.
* With the reset window of phasegen lengthened, a 2 ns step ceiling stopped on
* a timestep too small at node vcm, 0.3 ns into a rising clock edge, at every
* process at 1.2 V and 27 C, and again at reltol 5e-5. A 0.5 ns ceiling runs
* through at about the same CPU time.
option method=gear reltol=$&reltol_tran
tran 0.1n $&tstop 0 $&tmax_tran uic
let vo = v(xadc.vop) - v(xadc.von)
let vi = v(vinp) - v(vinn)
let vr = v(vrefp) - v(vrefn)

* residues, decisions and reference of each conversion, V(0) being the input
let j = 0
while j lt nconv
  let k = 0
  while k le 7
    let tres = tsamp0 + j*1u + k*100n - 0.5n
    let tdec = tres + 40n
    if k eq 0
      meas tran res find vi at=$&tres
    else
      meas tran res find vo at=$&tres
    end
    meas tran dhi find v(dec_hi) at=$&tdec
    meas tran dlo find v(dec_lo) at=$&tdec
    meas tran ref find vr at=$&tres
    let index = 10*(j + 1) + k
    echo "res_$&index = $&res"
    echo "dhi_$&index = $&dhi"
    echo "dlo_$&index = $&dlo"
    echo "ref_$&index = $&ref"
    let k = k + 1
  end
  let j = j + 1
end
.endc
