* ------------------------------------------------------------------------------
* comparator.sp    Preamplified StrongARM comparator with NAND SR latch
* ------------------------------------------------------------------------------

.subckt comparator vdd vss inp inn refp refn clk nbias outp outn

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* The latch kicked its inputs by about 66 mV differential and dropped the
* signal common mode by 70 mV, which moved the thresholds of the converter by
* up to 145 mV. The continuous preamplifier keeps the latch off the mux and
* the ladder taps.

* tails, about 2 uA each
* nbias is the gate of the bias cell's IREF diode. Each tail is that diode at a
* quarter of its widths.
XTAU  ta    nbias  tam   vss  sg13_lv_nmos w=4u   l=1u   ; wide upper device, as in the bias diode
XTAL  tam   nbias  vss   vss  sg13_lv_nmos w=1u   l=2u   ; a quarter of the bias diode
XTBU  tb    nbias  tbm   vss  sg13_lv_nmos w=4u   l=1u   ; as XTAU
XTBL  tbm   nbias  vss   vss  sg13_lv_nmos w=1u   l=2u   ; as XTAL

* input pairs
* Each pair sets one signal input against the tap on its own side (inp with
* refp, inn with refn), so both pairs sit near balance at the threshold and keep
* their full gm. A pair of inp and inn would carry the whole 125 mV there and,
* in weak inversion, lose 90 % of its gain. Both pairs have the same transfer
* at the threshold, so tail mismatch and the common mode of the inputs do not
* move it. The left load collects inp and refn, the right one refp and inn.
XPA1  an    inp    ta    vss  sg13_lv_nmos w=4u   l=0.5u ; gm/ID near 25, 2 um2 for 3 mV sigma
XPA2  ap    refp   ta    vss  sg13_lv_nmos w=4u   l=0.5u ; matched to XPA1
XPB1  an    refn   tb    vss  sg13_lv_nmos w=4u   l=0.5u ; as XPA1
XPB2  ap    inn    tb    vss  sg13_lv_nmos w=4u   l=0.5u ; matched to XPB1

* loads
* 120 kohm drops 0.25 V at 2 uA for a gain near 2.8, and the outputs sit high
* enough to drive the latch pair hard at ss_cold.
XRLN  vdd   an     vss   rppd w=0.5u l=240u b=0
XRLP  vdd   ap     vss   rppd w=0.5u l=240u b=0

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* tail
XMT   tail  clk   vss   vss  sg13_lv_nmos w=4u   l=0.13u ; switch, drops little so the pair keeps its overdrive

* input pair
XM1   left  ap    tail  vss  sg13_lv_nmos w=2u   l=0.15u ; offset divided by the preamplifier gain
XM2   right an    tail  vss  sg13_lv_nmos w=2u   l=0.15u ; matched to XM1

* cross-coupled latch
XM5   set_b   reset_b left  vss  sg13_lv_nmos w=1u   l=0.13u ; regeneration gm on small node cap
XM6   reset_b set_b   right vss  sg13_lv_nmos w=1u   l=0.13u ; matched to XM5
XM7   set_b   reset_b vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ; restores the high side
XM8   reset_b set_b   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ; matched to XM7

* precharge while clk is low
XM9   set_b   clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ; precharge in well under 50 ns
XM10  reset_b clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ; matched to XM9
XM11  left    clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ; clears memory on the pair drains
XM12  right   clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ; matched to XM11

* latch node buffers
* Two inverters keep the SR latch off set_b and reset_b. Loaded directly, the
* NAND gates' Miller charge depends on the held state, and the comparator
* showed about 20 mV of hysteresis.
XIS1  set_b   set     vdd vss  comparator_inv
XIR1  reset_b reset   vdd vss  comparator_inv
XIS2  set     set_d   vdd vss  comparator_inv
XIR2  reset   reset_d vdd vss  comparator_inv

* SR latch
* Both latch inputs sit high during precharge, so the NAND pair holds.
XSP   set_d   outn  outp  vdd vss  comparator_nand
XSN   reset_d outp  outn  vdd vss  comparator_nand

.ends comparator

* ------------------------------------------------------------------------------
* NAND2 for the SR latch
* ------------------------------------------------------------------------------

.subckt comparator_nand a b y vdd vss
XMPA  y    a    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ; equal loads on both latch nodes
XMPB  y    b    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ; as XMPA
XMNA  y    a    mid  vss  sg13_lv_nmos w=0.6u l=0.13u ; stacked pair
XMNB  mid  b    vss  vss  sg13_lv_nmos w=0.6u l=0.13u ; stacked pair
.ends comparator_nand

* ------------------------------------------------------------------------------
* Buffer inverter
* ------------------------------------------------------------------------------

.subckt comparator_inv a y vdd vss
XMP   y    a    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ; small load on the latch node
XMN   y    a    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ; small load on the latch node
.ends comparator_inv
