* ------------------------------------------------------------------------------
* phasegen.sp    Switch phases and drivers from clk and levels
* ------------------------------------------------------------------------------

.subckt phasegen vdd vss clk lv0 lv1 lv2 lv3 lv4 lv5 lv6 top_a bvin_a bvin_a_b
+ bvo_a bvo_a_b amp_a amp_a_b top_b bvo_b bvo_b_b amp_b amp_b_b rst rst_b
+ clk_a clk_b clkc mux_vin mux_vin_b mux_vo mux_vo_b

* ------------------------------------------------------------------------------
* Clock input and edge delays
* ------------------------------------------------------------------------------

* clock squaring
* The first inverter is skewed to a low threshold, so the top plates open early
* in the 1 ns rising edge. The falling edge is not timed.
XICK1  clk     ckb     vdd vss  phasegen_inv wn=3u   wp=1.2u
XICK2  ckb     ck      vdd vss  phasegen_inv wn=1u   wp=2u

* step delays
* Every step is taken from the one before it, so the order holds at every
* corner although the starved stages move by 1.6x from ff_hot to ss_cold.
XD2    ck      c2      vdd vss  phasegen_dly ls=0.5u cw=1u
XD3    c2      c3      vdd vss  phasegen_dly ls=0.5u cw=2u
* The reset window (step 3 to step 5) is twice the first cut. At ss, 1.08 V,
* -40 C the mid-rail reset gates reach 27 kohm, and the shorter window left a
* memory of the last residue worth +0.44 % of gain there.
XD5    c3      c5      vdd vss  phasegen_dly ls=2u   cw=9.2u
XIC3   c3      c3b     vdd vss  phasegen_inv

* windows
* open35 is high from step 3 to step 5 of the rising edge. It stays low around
* the falling edge because c3 falls before c5 does.
XW35   c3b     c5      w35     vdd vss  phasegen_nor2
XW35B  w35     open35_b vdd vss phasegen_inv wn=0.5u wp=1u
XW35C  open35_b open35 vdd vss  phasegen_inv wn=0.8u wp=1.6u

* late step 5 for the closings
* Every closing waits for the released reset. hold is high while rst is
* asserted by this edge (not in idle cycles) and falls only after rst_b has
* risen at the reset gates; one short delay stage adds margin. Closing at c5
* itself raced the release, and the comparator-input and bank charge landed on
* VO while the reset still conducted.
XHR    rst_b   q5      hold     vdd vss  phasegen_nor2
XDH    hold    hold_d  vdd vss  phasegen_dly ls=0.5u cw=1u
XIC5   c5      c5b     vdd vss  phasegen_inv
XC6    c5b     hold_d  c6       vdd vss  phasegen_nor2
XW36   c3b     c6      w36      vdd vss  phasegen_nor2
XW36B  w36     open36_b vdd vss phasegen_inv wn=0.5u wp=1u
XW36C  open36_b open36 vdd vss  phasegen_inv wn=0.8u wp=1.6u

* ------------------------------------------------------------------------------
* Level latches
* ------------------------------------------------------------------------------

* The latches are transparent only while open35 is high, so levels that move
* at the falling edge are applied at step 5 of the next rising edge. Each
* latch takes the inverted level, so q_b holds the level's complement and q the
* level.
XIL0   lv0     lvb0    vdd vss  phasegen_inv
XIL1   lv1     lvb1    vdd vss  phasegen_inv
XIL2   lv2     lvb2    vdd vss  phasegen_inv
XIL3   lv3     lvb3    vdd vss  phasegen_inv
XIL4   lv4     lvb4    vdd vss  phasegen_inv
XIL5   lv5     lvb5    vdd vss  phasegen_inv
XIL6   lv6     lvb6    vdd vss  phasegen_inv
XL0    lvb0    q0b     q0      open35 open35_b vdd vss  phasegen_latch
XL1    lvb1    q1b     q1      open35 open35_b vdd vss  phasegen_latch
XL2    lvb2    q2b     q2      open35 open35_b vdd vss  phasegen_latch
XL3    lvb3    q3b     q3      open35 open35_b vdd vss  phasegen_latch
XL4    lvb4    q4b     q4      open35 open35_b vdd vss  phasegen_latch
XL5    lvb5    q5b     q5      open35 open35_b vdd vss  phasegen_latch
XL6    lvb6    q6b     q6      open35 open35_b vdd vss  phasegen_latch

* ------------------------------------------------------------------------------
* Phase gating
* ------------------------------------------------------------------------------

* top plates, open from step 1
* One complex gate per bank takes the squared clock directly, so the top plate
* opens three stages after clk and ahead of clkc.
XGTA   q0      q1      ckb     c6      top_a_g_b vdd vss  phasegen_oai22
XGTB   trkb    ckb     c6      top_b_g_b vdd vss  phasegen_oai21

* bank B tracking
* Bank B also tracks VO, which sits on vcm, through the idle cycles. Left
* floating it drifts by 0.2 V in 300 ns at ff_hot and kicks VO when it closes,
* which cost 1.2 % of first residue gain.
XGTK   q3      q5      trkb_n  vdd vss  phasegen_nor2
XITK   trkb_n  trkb    vdd vss  phasegen_inv

* bottom plates, amplify and mux, open from step 3, close after the reset
XGBVA  q0b     open36  bvin_a_g  vdd vss  phasegen_nor2
XGBOA  q1b     open36  bvo_a_g   vdd vss  phasegen_nor2
XGAMA  q2b     open36  amp_a_g   vdd vss  phasegen_nor2
XGBOB  trkb_n  open36  bvo_b_g   vdd vss  phasegen_nor2
XGAMB  q4b     open36  amp_b_g   vdd vss  phasegen_nor2
XGMVI  q6b     open36  mux_vin_g vdd vss  phasegen_nor2
XGMVO  q6      open36  mux_vo_g  vdd vss  phasegen_nor2

* reset, asserted from step 3 to step 5 and through idle cycles
XGRST  open35_b q5b    rst_g     vdd vss  phasegen_nand2

* CMFB refresh clocks
* A toggle flip-flop swaps the refresh pairs once a cycle, inside the reset of
* the rising edge, so every amplify window sees one pair throughout. The master
* is open only while ck and c3 are both low and the slave from step 2, so the
* two never overlap. The third latch copies the state at step 3. The pair that
* was on opens with the slave (step 2), the other closes with the copy (step 3).
XTCK   ck      c3      men      vdd vss  phasegen_nor2
XTCKB  men     men_b   vdd vss  phasegen_inv
XIC2   c2      c2b     vdd vss  phasegen_inv
XTM    tsi     tm      tmb      men  men_b  vdd vss  phasegen_latch
XTS    tmb     ts      tsb      c2   c2b    vdd vss  phasegen_latch
XTI    tsb     tsi     vdd vss  phasegen_inv
XTD    tsb     td      tdb      open35 open35_b vdd vss  phasegen_latch
XGCA   tsb     td      clk_a_g  vdd vss  phasegen_nor2
XGCB   tsi     tdb     clk_b_g  vdd vss  phasegen_nor2

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

* bank phases
* The amp phases carry the 24 um PMOS of both banks' amplify switches (about
* 150 fF), the others about 50 fF.
XOTA   top_a_g_b top_a             vdd vss  phasegen_inv wn=2u wp=4u
XOTB   top_b_g_b top_b             vdd vss  phasegen_inv wn=2u wp=4u
XOBVA  bvin_a_g  bvin_a  bvin_a_b  vdd vss  phasegen_drv wn=1u wp=2u
XOBOA  bvo_a_g   bvo_a   bvo_a_b   vdd vss  phasegen_drv wn=1u wp=2u
XOAMA  amp_a_g   amp_a   amp_a_b   vdd vss  phasegen_drv wn=2u wp=4u
XOBOB  bvo_b_g   bvo_b   bvo_b_b   vdd vss  phasegen_drv wn=1u wp=2u
XOAMB  amp_b_g   amp_b   amp_b_b   vdd vss  phasegen_drv wn=2u wp=4u

* reset, mux and clocks
* rst_b carries 150 um of reset PMOS in amp_core (about 200 fF). A weaker driver
* left 8 mV on VO at the end of the reset at ff_hot. The others carry 20 fF.
XORST  rst_g     rst     rst_b     vdd vss  phasegen_drv wn=3u wp=6u
XOMVI  mux_vin_g mux_vin mux_vin_b vdd vss  phasegen_drv wn=0.5u wp=1u
XOMVO  mux_vo_g  mux_vo  mux_vo_b  vdd vss  phasegen_drv wn=0.5u wp=1u
XOCKC  c2        clkc              vdd vss  phasegen_buf wn=0.5u wp=1u
XOCKA  clk_a_g   clk_a             vdd vss  phasegen_buf wn=0.5u wp=1u
XOCKB  clk_b_g   clk_b             vdd vss  phasegen_buf wn=0.5u wp=1u

.ends phasegen

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt phasegen_inv a y vdd vss wn=0.3u wp=0.6u
XMP   y    a    vdd  vdd  sg13_lv_pmos w={wp} l=0.13u ; 2:1 for equal edges
XMN   y    a    vss  vss  sg13_lv_nmos w={wn} l=0.13u ; small internal load
.ends phasegen_inv

.subckt phasegen_nor2 a b y vdd vss
XMPA  mid  a    vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u ; series pair, twice the inverter width
XMPB  y    b    mid  vdd  sg13_lv_pmos w=1.2u l=0.13u ; series pair
XMNA  y    a    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ; as the inverter
XMNB  y    b    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ; as the inverter
.ends phasegen_nor2

.subckt phasegen_nand2 a b y vdd vss
XMPA  y    a    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ; as the inverter
XMPB  y    b    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ; as the inverter
XMNA  y    a    mid  vss  sg13_lv_nmos w=0.6u l=0.13u ; series pair, twice the inverter width
XMNB  mid  b    vss  vss  sg13_lv_nmos w=0.6u l=0.13u ; series pair
.ends phasegen_nand2

.subckt phasegen_oai21 a b1 b2 y vdd vss
XMPA  y    a    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ; level input, not timed
XMPB  mid  b1   vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u ; series pair sized for the top plate edge
XMPC  y    b2   mid  vdd  sg13_lv_pmos w=2.4u l=0.13u ; series pair
XMNA  y    a    nmid vss  sg13_lv_nmos w=1u   l=0.13u ; series with the b pair
XMNB  nmid b1   vss  vss  sg13_lv_nmos w=1u   l=0.13u ; parallel pair
XMNC  nmid b2   vss  vss  sg13_lv_nmos w=1u   l=0.13u ; parallel pair
.ends phasegen_oai21

.subckt phasegen_oai22 a1 a2 b1 b2 y vdd vss
XMPA  pa   a1   vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ; series pair, level inputs
XMPB  y    a2   pa   vdd  sg13_lv_pmos w=2u   l=0.13u ; series pair, level inputs
XMPC  pb   b1   vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u ; series pair sized for the top plate edge
XMPD  y    b2   pb   vdd  sg13_lv_pmos w=2.4u l=0.13u ; series pair
XMNA  y    a1   nmid vss  sg13_lv_nmos w=1u   l=0.13u ; parallel pair
XMNB  y    a2   nmid vss  sg13_lv_nmos w=1u   l=0.13u ; parallel pair
XMNC  nmid b1   vss  vss  sg13_lv_nmos w=1u   l=0.13u ; parallel pair
XMND  nmid b2   vss  vss  sg13_lv_nmos w=1u   l=0.13u ; parallel pair
.ends phasegen_oai22

* ------------------------------------------------------------------------------
* Starved delay stage
* ------------------------------------------------------------------------------

* A long-channel inverter charges a MIM load, and a plain inverter squares the
* ramp again. The delay is set by ls and cw and is non-inverting.
.subckt phasegen_dly a y vdd vss ls=1u cw=2u
XMP   x    a    vdd  vdd  sg13_lv_pmos w=0.3u  l={ls} ; starved pull-up
XMN   x    a    vss  vss  sg13_lv_nmos w=0.15u l={ls} ; starved pull-down
XC    x    vss  cap_cmim w={cw} l={cw}
XIY   x    y    vdd  vss  phasegen_inv
.ends phasegen_dly

* ------------------------------------------------------------------------------
* Level latch
* ------------------------------------------------------------------------------

* transparent while en is high
.subckt phasegen_latch d m mb en en_b vdd vss
XTN   d    en   m    vss  sg13_lv_nmos w=0.3u l=0.13u ; input gate
XTP   d    en_b m    vdd  sg13_lv_pmos w=0.3u l=0.13u ; input gate
XIF   m    mb   vdd  vss  phasegen_inv
XIB   mb   fb   vdd  vss  phasegen_inv wn=0.15u wp=0.15u
XHN   fb   en_b m    vss  sg13_lv_nmos w=0.15u l=0.13u ; keeper gate, weak
XHP   fb   en   m    vdd  sg13_lv_pmos w=0.15u l=0.13u ; keeper gate, weak
.ends phasegen_latch

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

* gated phase to one rail-to-rail output
.subckt phasegen_buf a y vdd vss wn=1u wp=2u
XIP   a    p    vdd  vss  phasegen_inv wn=0.3u wp=0.6u
XIO   p    y    vdd  vss  phasegen_inv wn={wn} wp={wp}
.ends phasegen_buf

* Gated phase to an output and its complement. The complement comes one small
* stage later, so a transmission gate's PMOS follows its NMOS by about 20 ps.
.subckt phasegen_drv a y y_b vdd vss wn=1u wp=2u
XIP   a    p    vdd  vss  phasegen_inv wn=0.3u wp=0.6u
XIO   p    y    vdd  vss  phasegen_inv wn={wn} wp={wp}
XIQ   p    q    vdd  vss  phasegen_inv wn=0.3u wp=0.6u
XIOB  q    y_b  vdd  vss  phasegen_inv wn={wn} wp={wp}
.ends phasegen_drv
