* core_loop_ac: active-feedback loop gain of the amplifier core
* ------------------------------------------------------------------------------
* core_loop_ac.sp    Amplifier core and its loads held in the amplify phase
* ------------------------------------------------------------------------------
* The bench script adds the device under test: a copy of adc_analog without
* its phase generator, whose phase nets and held decisions become ports driven
* by DC sources at the levels of the transient at 395 ns. Every node with no DC
* path in this phase is held at its transient voltage through a 1 GH inductor,
* and the script splits the VX wires between the core and the banks
* (xadc.xmdac.vxp_drv, xadc.xmdac.vxn_drv) for the loop probe.

.param code=8 vin=0 vcm={vdd/2} vref=0.5
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
+ bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8)}

* holds (the bench script overrides)
.param h_sump={vcm} h_sumn={vcm} h_sp2={vcm} h_sn2={vcm} h_cmc1=0.4 h_cmc2=0.4

* ------------------------------------------------------------------------------
* Supplies, references and input
* ------------------------------------------------------------------------------

VDD    vdd     0  {vdd}
VCMS   cms     0  {vcm}
VRPS   rps     0  {vcm + vref/2}
VRNS   rns     0  {vcm - vref/2}
RCM    cms     vcm    50
RRP    rps     vrefp  50
RRN    rns     vrefn  50
CCM    vcm     0  20p
CRP    vrefp   0  20p
CRN    vrefn   0  20p

VINP   ips     0  {vcm + vin/2}
VINN   ins     0  {vcm - vin/2}
RINP   ips     vinp   100
RINN   ins     vinn   100

* IREF arrives over 1 pF of pin and line capacitance
VIRS   irs     0  {vdd}
IREF   irs     iref   10u
CIREF  iref    0      1p

VT0    trim0   0  {bit0*vdd}
VT1    trim1   0  {bit1*vdd}
VT2    trim2   0  {bit2*vdd}
VT3    trim3   0  {bit3*vdd}

* ------------------------------------------------------------------------------
* Holds and loop probe
* ------------------------------------------------------------------------------

VHSP   hsump  0 {h_sump}
VHSN   hsumn  0 {h_sumn}
VHS2P  hsp2   0 {h_sp2}
VHS2N  hsn2   0 {h_sn2}
VHC1   hcmc1  0 {h_cmc1}
VHC2   hcmc2  0 {h_cmc2}
LHSP   xadc.xmdac.sump        hsump 1g
LHSN   xadc.xmdac.sumn        hsumn 1g
LHS2P  xadc.xmdac.xcore.sp2   hsp2  1g
LHS2N  xadc.xmdac.xcore.sn2   hsn2  1g
LHC1   xadc.xmdac.xcore.cmc1  hcmc1 1g
LHC2   xadc.xmdac.xcore.cmc2  hcmc2 1g

* series source from driver to load, current into the load side
VZMP   xadc.xmdac.vxp  xadc.xmdac.vxp_drv  dc 0 ac 0
VZMN   xadc.xmdac.vxn  xadc.xmdac.vxn_drv  dc 0 ac 0
IZMP   0          xadc.xmdac.vxp      dc 0 ac 0
IZMN   0          xadc.xmdac.vxn      dc 0 ac 0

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

* voltage injection
alter @vzmp[acmag] = 1
alter @vzmn[acmag] = 1
alter @vzmn[acphase] = 180
ac dec 20 1k 100g
let va = v(xadc.xmdac.vxp_drv) - v(xadc.xmdac.vxn_drv)
let vb = v(xadc.xmdac.vxp) - v(xadc.xmdac.vxn)
wrdata main_v.txt va vb
alter @vzmp[acmag] = 0
alter @vzmn[acmag] = 0

* current injection
alter @izmp[acmag] = 1
alter @izmn[acmag] = 1
alter @izmn[acphase] = 180
ac dec 20 1k 100g
let id = i(vzmp) - i(vzmn)
wrdata main_i.txt id
.endc
