* ------------------------------------------------------------------------------
* amp_core.sp    Active-feedback amplifier pair with resets and CMFB
* ------------------------------------------------------------------------------

.subckt amp_core vdd vss inp inn vop von vxp vxn vcm ibias_a1 ibias_a2 vbias
+ trim0 trim1 trim2 trim3 rst rst_b clk_a clk_b

* ------------------------------------------------------------------------------
* Amplifiers
* ------------------------------------------------------------------------------

* main amplifier
XA1    vdd vss inp inn vop von cmc1 ibias_a1 trim0 trim1 trim2 trim3  ota_a1

* unity buffer
* Its outputs are crossed (outp on vxn), so VX follows VO through Ca = Cb.
XA2    vdd vss sp2 sn2 vxn vxp cmc2 ibias_a2  ota_a2
XCAP   sp2    vop      cap_cmim w=14.1u l=14.1u   ; Ca, 300 fF
XCAN   sn2    von      cap_cmim w=14.1u l=14.1u
XCBP   sp2    vxn      cap_cmim w=14.1u l=14.1u   ; Cb, equal to Ca
XCBN   sn2    vxp      cap_cmim w=14.1u l=14.1u

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------

* CM reference replica
* A fifteenth of one A2 half at the same densities, its input on vcm, so vrep
* sits where the output sinks carry exactly what the mirrors source, tail
* triode and channel-length modulation included, at every corner.
XRT    rt     ibias_a2 vss   vss  sg13_lv_nmos w=5u    l=1u   ; one tail finger, 10 uA
XRI    rd     vcm      rt    vss  sg13_lv_nmos w=3.47u l=0.5u
XRL    rd     rd       vdd   vdd  sg13_lv_pmos w=3.73u l=0.5u
XRO    vrep   rd       vdd   vdd  sg13_lv_pmos w=1.69u l=0.5u
XRS    vrep   vrep     vss   vss  sg13_lv_nmos w=1.5u  l=2u
XCR    vrep   vss      cap_cmim w=18u l=18u               ; holds vrep while the resets dump cmc onto it

* vbias load
XMBV   vbias  vbias    vss   vss  sg13_lv_nmos w=3.6u l=2u

XCM1   vdd vss vop von vcm vrep cmc1 clk_a clk_b  cmfb
XCM2   vdd vss vxp vxn vcm vrep cmc2 clk_a clk_b  cmfb

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* The PMOS wells of the reset gates sit on vcm, as in capbank, so the gates
* still conduct at mid-rail at ss, 1.08 V and -40 C.

* amplifier inputs and summing nodes
XRIP   inp    vcm      rst rst_b vcm vss  amp_core_tg1
XRIN   inn    vcm      rst rst_b vcm vss  amp_core_tg1
* The CM resets of sp2 are small because XRDS clears the differential part and
* their junctions leak into sp2 during amplify.
XRSP   sp2    vcm      rst rst_b vcm vss  amp_core_tg1
XRSN   sn2    vcm      rst rst_b vcm vss  amp_core_tg1

* outputs
XROP   vop    vcm      rst rst_b vcm vss  amp_core_tg4
XRON   von    vcm      rst rst_b vcm vss  amp_core_tg4
XRXP   vxp    vcm      rst rst_b vcm vss  amp_core_tg4
XRXN   vxn    vcm      rst rst_b vcm vss  amp_core_tg4

* differential shorts
* The outputs settle to vcm with a tau near 0.6 ns against the OTAs, so 3 ns
* left 0.7 mV on VO and a memory of 0.15 % of the last residue. The shorts
* clear the differential part directly.
XRDI   inp    inn      rst rst_b vcm vss  amp_core_tg1
XRDS   sp2    sn2      rst rst_b vcm vss  amp_core_tg4
XRDO   vop    von      rst rst_b vcm vss  amp_core_tg4
XRDX   vxp    vxn      rst rst_b vcm vss  amp_core_tg4

* CM control nodes
* Each reset also puts cmc on vrep while the outputs sit on vcm, so the sense
* caps restart from their ideal charge on every edge and at power-up.
XRC1   cmc1   rst      vrep  vss  sg13_lv_nmos w=2u l=0.13u
XRC2   cmc2   rst      vrep  vss  sg13_lv_nmos w=2u l=0.13u

.ends amp_core

* ------------------------------------------------------------------------------
* Reset transmission gates
* ------------------------------------------------------------------------------

.subckt amp_core_tg1 a b en en_b well vss
XMN    a     en    b     vss sg13_lv_nmos w=1u   l=0.13u
XMP    a     en_b  b     well sg13_lv_pmos w=2u   l=0.13u
.ends amp_core_tg1

.subckt amp_core_tg4 a b en en_b well vss
XMN    a     en    b     vss sg13_lv_nmos w=4u   l=0.13u ; clears 0.7 pF within the 3 ns reset
XMP    a     en_b  b     well sg13_lv_pmos w=16u  l=0.13u ng=4
.ends amp_core_tg4
