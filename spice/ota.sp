* ------------------------------------------------------------------------------
* ota.sp    Current-mirror OTAs of the active-feedback MDAC
* ------------------------------------------------------------------------------
* Both cells invert: outp - outn = -A * (inp - inn). The output sinks are steered
* by cmc from the CMFB and sit at the density of the replica sink in amp_core.
* Sink fingers are 1.5 um wide like the replica's, because narrower fingers
* shift the threshold by about 25 mV.

* ------------------------------------------------------------------------------
* A2, the buffer amplifier (tail 300 uA)
* ------------------------------------------------------------------------------

.subckt ota_a2 vdd vss inp inn outp outn cmc ibias

* tail
XMB    ibias ibias vss   vss sg13_lv_nmos w=5u    l=1u ng=1  ; 10 uA at gm/ID 16
XMT    tail  ibias vss   vss sg13_lv_nmos w=150u  l=1u ng=30 ; 30 fingers of the diode, low Vdsat at VCM 0.54 V

* input pair
XM1    d1    inp   tail  vss sg13_lv_nmos w=52u  l=0.5u ng=8  ; gm/ID 15 at 150 uA, Cgg near 120 fF
XM2    d2    inn   tail  vss sg13_lv_nmos w=52u  l=0.5u ng=8

* mirror loads
XM3    d1    d1    vdd   vdd sg13_lv_pmos w=56u  l=0.5u ng=8  ; gm/ID 10, mirror pole near 750 MHz
XM4    d2    d2    vdd   vdd sg13_lv_pmos w=56u  l=0.5u ng=8
XM5    outn  d1    vdd   vdd sg13_lv_pmos w=28u  l=0.5u ng=4  ; B = 0.5, 75 uA per output
XM6    outp  d2    vdd   vdd sg13_lv_pmos w=28u  l=0.5u ng=4

* output sinks
XM7    outp  cmc   vss   vss sg13_lv_nmos w=22.5u l=2u ng=15 ; long for output resistance, 3.3 uA/um, replica finger width
XM8    outn  cmc   vss   vss sg13_lv_nmos w=22.5u l=2u ng=15

.ends ota_a2

* ------------------------------------------------------------------------------
* A1, the main amplifier (tail 150 uA shared with the trim pair)
* ------------------------------------------------------------------------------
* The auxiliary pair is cross-coupled onto the same loads and takes a share f of
* the constant tail, so the gain scales as (1 - 2f). A set trim bit steers its
* unit from the auxiliary to the main pair and raises the gain.

.subckt ota_a1 vdd vss inp inn outp outn cmc ibias trim0 trim1 trim2 trim3

* tail reference
XMB    ibias ibias vss   vss sg13_lv_nmos w=5u     l=1u ng=1  ; same finger as A2
XMTM   tailm ibias vss   vss sg13_lv_nmos w=63.8u  l=1u ng=14 ; main share, 127.6 uA
XMTA   taila ibias vss   vss sg13_lv_nmos w=1.32u  l=1u ng=2  ; auxiliary share, 2 units

* trim units, binary fingers of 0.66 um (1.32 uA each)
* The unit sets the span, about -0.5 to +0.4 % of residue gain at tt. Steps grow
* toward code 15, where the auxiliary pair runs at its lowest density.
XMU0   u0    ibias vss   vss sg13_lv_nmos w=0.66u  l=1u ng=1
XMU1   u1    ibias vss   vss sg13_lv_nmos w=1.32u  l=1u ng=2
XMU2   u2    ibias vss   vss sg13_lv_nmos w=2.64u  l=1u ng=4
XMU3   u3    ibias vss   vss sg13_lv_nmos w=5.28u  l=1u ng=8

* trim steering
XI0    trim0 trimb0 vdd vss ota_inv
XI1    trim1 trimb1 vdd vss ota_inv
XI2    trim2 trimb2 vdd vss ota_inv
XI3    trim3 trimb3 vdd vss ota_inv
XS0M   u0    trim0  tailm vss sg13_lv_nmos w=1u l=0.13u
XS0A   u0    trimb0 taila vss sg13_lv_nmos w=1u l=0.13u
XS1M   u1    trim1  tailm vss sg13_lv_nmos w=1u l=0.13u
XS1A   u1    trimb1 taila vss sg13_lv_nmos w=1u l=0.13u
XS2M   u2    trim2  tailm vss sg13_lv_nmos w=1u l=0.13u
XS2A   u2    trimb2 taila vss sg13_lv_nmos w=1u l=0.13u
XS3M   u3    trim3  tailm vss sg13_lv_nmos w=1u l=0.13u
XS3A   u3    trimb3 taila vss sg13_lv_nmos w=1u l=0.13u

* main pair
XM1    d1    inp   tailm vss sg13_lv_nmos w=24.1u l=0.5u ng=4 ; A2 density at code 8
XM2    d2    inn   tailm vss sg13_lv_nmos w=24.1u l=0.5u ng=4

* auxiliary pair, drains crossed
XMA1   d2    inp   taila vss sg13_lv_nmos w=1.9u  l=0.5u ng=1 ; A2 density at code 8
XMA2   d1    inn   taila vss sg13_lv_nmos w=1.9u  l=0.5u ng=1

* mirror loads
XM3    d1    d1    vdd   vdd sg13_lv_pmos w=28u  l=0.5u ng=4  ; half of A2
XM4    d2    d2    vdd   vdd sg13_lv_pmos w=28u  l=0.5u ng=4
XM5    outn  d1    vdd   vdd sg13_lv_pmos w=14u  l=0.5u ng=2  ; B = 0.5
XM6    outp  d2    vdd   vdd sg13_lv_pmos w=14u  l=0.5u ng=2

* partial second path
* About 0.19 of each output's sink mirrors the opposite side, so the signal
* current at each output grows by about 1.19 at the same output bias. The share
* sets the tt balance near code 8 with the capbank switch loads.
XM9    e1    d1    vdd   vdd sg13_lv_pmos w=2.7u  l=0.5u ng=1
XM10   e2    d2    vdd   vdd sg13_lv_pmos w=2.7u  l=0.5u ng=1
XM11   e1    e1    vss   vss sg13_lv_nmos w=2.2u  l=2u ng=2
XM12   e2    e2    vss   vss sg13_lv_nmos w=2.2u  l=2u ng=2
XM13   outp  e1    vss   vss sg13_lv_nmos w=2.2u  l=2u ng=2
XM14   outn  e2    vss   vss sg13_lv_nmos w=2.2u  l=2u ng=2

* output sinks, the remaining share
XM7    outp  cmc   vss   vss sg13_lv_nmos w=8.5u  l=2u ng=5  ; mirror output less the second path at replica density
XM8    outn  cmc   vss   vss sg13_lv_nmos w=8.5u  l=2u ng=5

.ends ota_a1

* ------------------------------------------------------------------------------
* trim bit inverter
* ------------------------------------------------------------------------------

.subckt ota_inv in out vdd vss
XMN    out   in    vss   vss sg13_lv_nmos w=0.3u l=0.13u
XMP    out   in    vdd   vdd sg13_lv_pmos w=0.6u l=0.13u
.ends ota_inv
