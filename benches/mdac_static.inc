* ------------------------------------------------------------------------------
* mdac_static.inc    Analog macro held in one phase for .ac and .noise
* ------------------------------------------------------------------------------
* Included by loop_ac.sp and noise_ac.sp. adc_static is adc_analog without its
* phase generator (the bench script writes it), so the bias cell, ladder,
* comparators and input mux load the MDAC as in the converter while the phases
* are DC. Every node that has no DC path in that phase, and the comparators'
* latched outputs, are held at their transient voltages through 1 GH inductors,
* which are shorts for the operating point and open above a few kHz. The loop
* probes sit in wires that the bench script split off (xadc.xmdac.vxp_drv,
* xadc.xmdac.xcore.vxn_cb, xadc.xmdac.xcore.cmc1_ota and their twins).

* phase levels (amplify bank A, bank B tracks VO; the scripts override)
.param p_top_a=0 p_bvin_a=0 p_bvo_a=0 p_amp_a=1 p_top_b=1 p_bvo_b=1 p_amp_b=0
+ p_rst=0 p_mux_vin=0 p_clk_a=0 p_clk_b=1
.param code=8 vin=0 vcm={vdd/2} vref=0.5
.param h_sump={vcm} h_sumn={vcm} h_sp2={vcm} h_sn2={vcm} h_cmc1=0.4 h_cmc2=0.4 h_dhi=0 h_dlo={vdd}
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
+ bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8)}

* supply, bench references, IREF and input
vdd    vdd   0 {vdd}
vcms   cms   0 {vcm}
vrps   rps   0 {vcm + vref/2}
vrns   rns   0 {vcm - vref/2}
rcm    cms   vcm   50
rrp    rps   vrefp 50
rrn    rns   vrefn 50
ccm    vcm   0 20p
crp    vrefp 0 20p
crn    vrefn 0 20p
vref_sup iref_s 0 {vdd}
iref   iref_s iref 10u
vinp   ips   0 dc {vcm + vin/2} ac 0
vinn   ins   0 {vcm - vin/2}
rinp   ips   vinp 100
rinn   ins   vinn 100
vt0    trim0 0 {bit0*vdd}
vt1    trim1 0 {bit1*vdd}
vt2    trim2 0 {bit2*vdd}
vt3    trim3 0 {bit3*vdd}

* phases; the comparators precharge late in every cycle
vtopa  top_a     0 {p_top_a*vdd}
vbia   bvin_a    0 {p_bvin_a*vdd}
vbiab  bvin_a_b  0 {(1-p_bvin_a)*vdd}
vboa   bvo_a     0 {p_bvo_a*vdd}
vboab  bvo_a_b   0 {(1-p_bvo_a)*vdd}
vampa  amp_a     0 {p_amp_a*vdd}
vampab amp_a_b   0 {(1-p_amp_a)*vdd}
vtopb  top_b     0 {p_top_b*vdd}
vbob   bvo_b     0 {p_bvo_b*vdd}
vbobb  bvo_b_b   0 {(1-p_bvo_b)*vdd}
vampb  amp_b     0 {p_amp_b*vdd}
vampbb amp_b_b   0 {(1-p_amp_b)*vdd}
vrst   rst       0 {p_rst*vdd}
vrstb  rst_b     0 {(1-p_rst)*vdd}
vmi    mux_vin   0 {p_mux_vin*vdd}
vmib   mux_vin_b 0 {(1-p_mux_vin)*vdd}
vmo    mux_vo    0 {(1-p_mux_vin)*vdd}
vmob   mux_vo_b  0 {p_mux_vin*vdd}
vcka   clk_a     0 {p_clk_a*vdd}
vckb   clk_b     0 {p_clk_b*vdd}
vckc   clkc      0 0

* macro without its phase generator
xadc   vdd 0 vinp vinn vrefp vrefn vcm iref 0 trim0 trim1 trim2 trim3
+      0 0 0 0 0 0 0 dec_hi dec_lo
+      top_a bvin_a bvin_a_b bvo_a bvo_a_b amp_a amp_a_b top_b bvo_b bvo_b_b amp_b amp_b_b
+      rst rst_b clk_a clk_b clkc mux_vin mux_vin_b mux_vo mux_vo_b adc_static

* holds of the floating nodes and latched decisions
vhsp   hsump  0 {h_sump}
vhsn   hsumn  0 {h_sumn}
vhs2p  hsp2   0 {h_sp2}
vhs2n  hsn2   0 {h_sn2}
vhc1   hcmc1  0 {h_cmc1}
vhc2   hcmc2  0 {h_cmc2}
vhdh   hdhi   0 {h_dhi}
vhdl   hdlo   0 {h_dlo}
lhsp   xadc.xmdac.sump        hsump 1g
lhsn   xadc.xmdac.sumn        hsumn 1g
lhs2p  xadc.xmdac.xcore.sp2   hsp2  1g
lhs2n  xadc.xmdac.xcore.sn2   hsn2  1g
lhc1   xadc.xmdac.xcore.cmc1  hcmc1 1g
lhc2   xadc.xmdac.xcore.cmc2  hcmc2 1g
lhdh   dec_hi                 hdhi  1g
lhdl   dec_lo                 hdlo  1g

* AC shorts of A1's inputs, 1 aF unless a run opens the main loop with them
ckp    xadc.xmdac.sump  0 1e-18
ckn    xadc.xmdac.sumn  0 1e-18

* loop probes: series source from driver to load, current into the load side
vzmp   xadc.xmdac.vxp           xadc.xmdac.vxp_drv     dc 0 ac 0
vzmn   xadc.xmdac.vxn           xadc.xmdac.vxn_drv     dc 0 ac 0
izmp   0                        xadc.xmdac.vxp         dc 0 ac 0
izmn   0                        xadc.xmdac.vxn         dc 0 ac 0
vzbp   xadc.xmdac.xcore.vxn_cb  xadc.xmdac.vxn_drv     dc 0 ac 0
vzbn   xadc.xmdac.xcore.vxp_cb  xadc.xmdac.vxp_drv     dc 0 ac 0
izbp   0                        xadc.xmdac.xcore.vxn_cb dc 0 ac 0
izbn   0                        xadc.xmdac.xcore.vxp_cb dc 0 ac 0
vzc1   xadc.xmdac.xcore.cmc1_ota xadc.xmdac.xcore.cmc1 dc 0 ac 0
izc1   0                        xadc.xmdac.xcore.cmc1_ota dc 0 ac 0
vzc2   xadc.xmdac.xcore.cmc2_ota xadc.xmdac.xcore.cmc2 dc 0 ac 0
izc2   0                        xadc.xmdac.xcore.cmc2_ota dc 0 ac 0
