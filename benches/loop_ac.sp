* loop_ac: loop gains of the MDAC in the amplify phase
* ------------------------------------------------------------------------------
* loop_ac.sp    Operating point, DC gains and four loop gains
* ------------------------------------------------------------------------------
* The bench script appends the DC gain runs, which move one held input by
* 0.5 mV, because each op leaves the vectors of the one before behind.

.include benches/mdac_static.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point against the transient
op
let op_vop  = v(xadc.vop)
let op_von  = v(xadc.von)
let op_vxp  = v(xadc.xmdac.vxp)
let op_vxn  = v(xadc.xmdac.vxn)
let op_sump = v(xadc.xmdac.sump)
let op_sumn = v(xadc.xmdac.sumn)
let op_sp2  = v(xadc.xmdac.xcore.sp2)
let op_sn2  = v(xadc.xmdac.xcore.sn2)
let op_cmc1 = v(xadc.xmdac.xcore.cmc1)
let op_cmc2 = v(xadc.xmdac.xcore.cmc2)
echo "op_vop = $&op_vop"
echo "op_von = $&op_von"
echo "op_vxp = $&op_vxp"
echo "op_vxn = $&op_vxn"
echo "op_sump = $&op_sump"
echo "op_sumn = $&op_sumn"
echo "op_sp2 = $&op_sp2"
echo "op_sn2 = $&op_sn2"
echo "op_cmc1 = $&op_cmc1"
echo "op_cmc2 = $&op_cmc2"

* main loop, at the VX wire to the amplifying bank
alter @vzmp[acmag] = 1
alter @vzmn[acmag] = 1
alter @vzmn[acphase] = 180
ac dec 20 1k 100g
let va = v(xadc.xmdac.vxp_drv) - v(xadc.xmdac.vxn_drv)
let vb = v(xadc.xmdac.vxp) - v(xadc.xmdac.vxn)
let vo = v(xadc.vop) - v(xadc.von)
wrdata main_v.txt va vb vo
alter @vzmp[acmag] = 0
alter @vzmn[acmag] = 0
alter @izmp[acmag] = 1
alter @izmn[acmag] = 1
alter @izmn[acphase] = 180
ac dec 20 1k 100g
let id = i(vzmp) - i(vzmn)
wrdata main_i.txt id
alter @izmp[acmag] = 0
alter @izmn[acmag] = 0

* A2 loop, at the VX side of Cb, with the main loop opened by shorting A1's inputs
alter @ckp[capacitance] = 1
alter @ckn[capacitance] = 1
alter @vzbp[acmag] = 1
alter @vzbn[acmag] = 1
alter @vzbn[acphase] = 180
ac dec 20 1k 100g
let va = v(xadc.xmdac.vxn_drv) - v(xadc.xmdac.vxp_drv)
let vb = v(xadc.xmdac.xcore.vxn_cb) - v(xadc.xmdac.xcore.vxp_cb)
wrdata buffer_v.txt va vb
alter @vzbp[acmag] = 0
alter @vzbn[acmag] = 0
alter @izbp[acmag] = 1
alter @izbn[acmag] = 1
alter @izbn[acphase] = 180
ac dec 20 1k 100g
let id = i(vzbp) - i(vzbn)
wrdata buffer_i.txt id
alter @izbp[acmag] = 0
alter @izbn[acmag] = 0
alter @ckp[capacitance] = 1e-18
alter @ckn[capacitance] = 1e-18

* CM loops, at the CM control input of each OTA
alter @vzc1[acmag] = 1
ac dec 20 1k 100g
let va = v(xadc.xmdac.xcore.cmc1)
let vb = v(xadc.xmdac.xcore.cmc1_ota)
wrdata cm1_v.txt va vb
alter @vzc1[acmag] = 0
alter @izc1[acmag] = 1
ac dec 20 1k 100g
let id = i(vzc1)
wrdata cm1_i.txt id
alter @izc1[acmag] = 0
alter @vzc2[acmag] = 1
ac dec 20 1k 100g
let va = v(xadc.xmdac.xcore.cmc2)
let vb = v(xadc.xmdac.xcore.cmc2_ota)
wrdata cm2_v.txt va vb
alter @vzc2[acmag] = 0
alter @izc2[acmag] = 1
ac dec 20 1k 100g
let id = i(vzc2)
wrdata cm2_i.txt id
.endc
