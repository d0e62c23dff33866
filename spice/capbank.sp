* ------------------------------------------------------------------------------
* capbank.sp    Bottom-plate sampling bank with 1.5-bit DAC
* ------------------------------------------------------------------------------

.subckt capbank vdd vss vinp vinn vop von vxp vxn sump sumn vrefp vrefn vcm
+ dec_hi dec_lo top bvin bvin_b bvo bvo_b amp amp_b

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------

* top plates on the summing side
XCSP   tpp    csp      cap_cmim w=11.5u l=11.5u   ; Cs, 200 fF
XCFP   tpp    cfp      cap_cmim w=11.5u l=11.5u   ; Cf, equal to Cs
XCSN   tpn    csn      cap_cmim w=11.5u l=11.5u
XCFN   tpn    cfn      cap_cmim w=11.5u l=11.5u

* ------------------------------------------------------------------------------
* Tracking
* ------------------------------------------------------------------------------

* top plates
XIT    top    top_b    vdd vss  capbank_inv
XTTP   tpp    top      vcm   vss  sg13_lv_nmos w=2u l=0.13u   ; carries Cs and Cf, twice the bottom switch
XTTN   tpn    top      vcm   vss  sg13_lv_nmos w=2u l=0.13u
XTPP   tpp    top_b    vcm   vcm  sg13_lv_pmos w=8u l=0.13u   ; well on vcm, see the switches
XTPN   tpn    top_b    vcm   vcm  sg13_lv_pmos w=8u l=0.13u

* bottom plates on VIN
* The input switches carry a wide NMOS, because with capbank_tg1 the input
* tracked with 8.6 ns at ss, 1.08 V, -40 C (27 kohm a switch 60 mV below vcm)
* and a VIN-dependent lag distorts a fast input. A wider PMOS would do as well
* but puts more junction on vcm, and with capbank_tg2 here the macro fixture
* stopped on a timestep too small at node vcm.
XVSP   csp    vinp     bvin  bvin_b  vcm vss  capbank_tg4
XVFP   cfp    vinp     bvin  bvin_b  vcm vss  capbank_tg4
XVSN   csn    vinn     bvin  bvin_b  vcm vss  capbank_tg4
XVFN   cfn    vinn     bvin  bvin_b  vcm vss  capbank_tg4

* bottom plates on VO
XOSP   csp    vop      bvo   bvo_b   vcm vss  capbank_tg1
XOFP   cfp    vop      bvo   bvo_b   vcm vss  capbank_tg1
XOSN   csn    von      bvo   bvo_b   vcm vss  capbank_tg1
XOFN   cfn    von      bvo   bvo_b   vcm vss  capbank_tg1

* ------------------------------------------------------------------------------
* Amplify
* ------------------------------------------------------------------------------

* summing nodes and feedback
XASP   tpp    sump     amp   amp_b   vcm vss  capbank_tg3
XASN   tpn    sumn     amp   amp_b   vcm vss  capbank_tg3
XAFP   cfp    vxp      amp   amp_b   vcm vss  capbank_tg2
XAFN   cfn    vxn      amp   amp_b   vcm vss  capbank_tg2

* DAC decode
* Every select is gated by amp, and lo and mid also need dec_hi low, so an
* invalid decision pair never shorts VREFP to VREFN.
XIH    dec_hi  dec_hi_b  vdd vss  capbank_inv
XIL    dec_lo  dec_lo_b  vdd vss  capbank_inv
XGH    amp_b  dec_hi_b          hi   vdd vss  capbank_nor2
XGL    amp_b  dec_hi   dec_lo   lo   vdd vss  capbank_nor3
XGM    amp_b  dec_hi   dec_lo_b mid  vdd vss  capbank_nor3
XIHB   hi     hi_b     vdd vss  capbank_inv
XILB   lo     lo_b     vdd vss  capbank_inv
XIMB   mid    mid_b    vdd vss  capbank_inv

* DAC switches, PMOS to VREFP and NMOS to VREFN
XDPH   csp    hi_b     vrefp vdd  sg13_lv_pmos w=4u l=0.13u
XDPL   csp    lo       vrefn vss  sg13_lv_nmos w=2u l=0.13u
XDPM   csp    vcm      mid   mid_b  vcm vss  capbank_tg2
XDNH   csn    hi       vrefn vss  sg13_lv_nmos w=2u l=0.13u
XDNL   csn    lo_b     vrefp vdd  sg13_lv_pmos w=4u l=0.13u
XDNM   csn    vcm      mid   mid_b  vcm vss  capbank_tg2

* ------------------------------------------------------------------------------
* Estimated bottom-plate and wire loads
* ------------------------------------------------------------------------------

XWTP   tpp    vss      cparasitic c=8f
XWTN   tpn    vss      cparasitic c=8f
XWSP   csp    vss      cparasitic c=12f
XWSN   csn    vss      cparasitic c=12f
XWFP   cfp    vss      cparasitic c=12f
XWFN   cfn    vss      cparasitic c=12f

.ends capbank

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* The PMOS wells sit on vcm rather than vdd. At ss, 1.08 V and -40 C a switch
* at mid-rail is otherwise nearly off (4 um PMOS 110 kohm, 2 um NMOS 80 kohm),
* and the well on vcm lowers the PMOS to 14 kohm. Sources reach at most
* 0.25 V above the well, so the junctions stay off.
* PMOS fingers stay at 8 um or less. A single 24 um finger falls in a model
* bin with a higher threshold and conducts 20 times less at mid-rail.

.subckt capbank_tg1 a b en en_b well vss
XMN    a     en    b     vss sg13_lv_nmos w=1u   l=0.13u
XMP    a     en_b  b     well sg13_lv_pmos w=4u   l=0.13u
.ends capbank_tg1

.subckt capbank_tg2 a b en en_b well vss
XMN    a     en    b     vss sg13_lv_nmos w=2u   l=0.13u
XMP    a     en_b  b     well sg13_lv_pmos w=24u  l=0.13u ng=8 ; 2.5 kohm at vcm, ss, 1.08 V, -40 C
.ends capbank_tg2

* input switch
.subckt capbank_tg4 a b en en_b well vss
XMN    a     en    b     vss sg13_lv_nmos w=6u   l=0.13u ; six times tg1, 4.7 ns tracking at ss_cold
XMP    a     en_b  b     well sg13_lv_pmos w=4u   l=0.13u
.ends capbank_tg4

* summing-node switch
* The PMOS is kept small because its junctions and gate leak into the floating
* summing nodes, and that leakage noise dominated them at 125 C. The NMOS is one
* wide finger, which conducts best near vcm at ss and -40 C.
.subckt capbank_tg3 a b en en_b well vss
XMN    a     en    b     vss sg13_lv_nmos w=6u   l=0.13u ; 11 kohm at 0.57 V, ss, 1.08 V, -40 C
XMP    a     en_b  b     well sg13_lv_pmos w=2u   l=0.13u
.ends capbank_tg3

* ------------------------------------------------------------------------------
* DAC gates
* ------------------------------------------------------------------------------

.subckt capbank_inv in out vdd vss
XMN    out   in    vss   vss sg13_lv_nmos w=0.5u l=0.13u
XMP    out   in    vdd   vdd sg13_lv_pmos w=1u   l=0.13u
.ends capbank_inv

.subckt capbank_nor2 a b out vdd vss
XMNA   out   a     vss   vss sg13_lv_nmos w=0.5u l=0.13u
XMNB   out   b     vss   vss sg13_lv_nmos w=0.5u l=0.13u
XMPA   mid   a     vdd   vdd sg13_lv_pmos w=2u   l=0.13u
XMPB   out   b     mid   vdd sg13_lv_pmos w=2u   l=0.13u
.ends capbank_nor2

.subckt capbank_nor3 a b c out vdd vss
XMNA   out   a     vss   vss sg13_lv_nmos w=0.5u l=0.13u
XMNB   out   b     vss   vss sg13_lv_nmos w=0.5u l=0.13u
XMNC   out   c     vss   vss sg13_lv_nmos w=0.5u l=0.13u
XMPA   m1    a     vdd   vdd sg13_lv_pmos w=3u   l=0.13u
XMPB   m2    b     m1    vdd sg13_lv_pmos w=3u   l=0.13u
XMPC   out   c     m2    vdd sg13_lv_pmos w=3u   l=0.13u
.ends capbank_nor3
