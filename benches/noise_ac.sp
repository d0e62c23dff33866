* noise_ac: .noise of the MDAC held in one phase
* ------------------------------------------------------------------------------
* noise_ac.sp    Noise sampled on each bank and on the reset nodes
* ------------------------------------------------------------------------------
* The outputs are the voltages that a bank keeps when its top plate opens
* ((Cs + Cf) / 2 bottom plates less the top plate, per side), the charge that
* the reset leaves on A2's summing nodes over Cb (which is the offset it puts
* on VX), and the voltage it leaves across A1's inputs. ngspice has no
* periodic noise analysis, so each is the integrated .noise of the static
* phase, an estimate of what is sampled. Cin2 is taken as 0.2 Cb.

.include benches/mdac_static.inc

bsa  nsa 0 v = 0.5*(v(xadc.xmdac.xbka.csp)+v(xadc.xmdac.xbka.cfp)) - v(xadc.xmdac.xbka.tpp) - 0.5*(v(xadc.xmdac.xbka.csn)+v(xadc.xmdac.xbka.cfn)) + v(xadc.xmdac.xbka.tpn)
bsb  nsb 0 v = 0.5*(v(xadc.xmdac.xbkb.csp)+v(xadc.xmdac.xbkb.cfp)) - v(xadc.xmdac.xbkb.tpp) - 0.5*(v(xadc.xmdac.xbkb.csn)+v(xadc.xmdac.xbkb.cfn)) + v(xadc.xmdac.xbkb.tpn)
bq2  nq2 0 v = 2.2*(v(xadc.xmdac.xcore.sp2)-v(xadc.xmdac.xcore.sn2)) - (v(xadc.vop)-v(xadc.von)) + (v(xadc.xmdac.vxp)-v(xadc.xmdac.vxn))

.control
set num_threads=1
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

noise v(nsa) vinp dec 20 1k 100g
let bank_a_uv = onoise_total * 1e6
echo "bank_a_uv = $&bank_a_uv"
noise v(nsb) vinp dec 20 1k 100g
let bank_b_uv = onoise_total * 1e6
echo "bank_b_uv = $&bank_b_uv"
noise v(nq2) vinp dec 20 1k 100g
let a2_charge_uv = onoise_total * 1e6
echo "a2_charge_uv = $&a2_charge_uv"
noise v(xadc.xmdac.sump, xadc.xmdac.sumn) vinp dec 20 1k 100g
let a1_node_uv = onoise_total * 1e6
echo "a1_node_uv = $&a1_node_uv"
.endc
