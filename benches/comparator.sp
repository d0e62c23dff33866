* comparator pair in its product fixture, input path from VIN
* ------------------------------------------------------------------------------
* comparator.sp    Comparator thresholds fixture
* ------------------------------------------------------------------------------
* The command bench (benches/comparator.py) puts the corner's models and the
* cells ahead of this text and adds the VIN sources vinp_s and vinn_s, one
* level a clock cycle. Edges come at tclk + k * 100 ns. Supplies, references
* and levels ramp up from zero over tramp.

.param vcm={vdd/2} tramp=100n tclk=250n tstop=1u tmax_tran=2n reltol_tran=5e-4
.csparam tstop={tstop}
.csparam tmax_tran={tmax_tran}
.csparam reltol_tran={reltol_tran}

* ------------------------------------------------------------------------------
* Supplies, references and clock
* ------------------------------------------------------------------------------

* The comparators have their own supply source, so their current is read apart
* from phasegen and the gates.
vdd    vdd     0  pwl(0 0 {tramp} {vdd})
vddc   vddc    0  pwl(0 0 {tramp} {vdd})

* bench references through 50 ohm
vcms   vcm_s   0  pwl(0 0 {tramp} {vcm})
vrps   vrp_s   0  pwl(0 0 {tramp} {vcm+0.25})
vrns   vrn_s   0  pwl(0 0 {tramp} {vcm-0.25})
rcm    vcm_s   vcm    50
rrp    vrp_s   vrefp  50
rrn    vrn_s   vrefn  50
ccm    vcm     0  20p
crp    vrefp   0  20p
crn    vrefn   0  20p
* IREF arrives over 1 pF of pin and line capacitance
vref_sup iref_s 0 pwl(0 0 {tramp} {vdd})
iref   iref_s  iref   10u
ciref  iref    0      1p

* inputs through 100 ohm per side
rinp   vinp_s  vinp   100
rinn   vinn_s  vinn   100

* clock through 100 ohm, 1 ns edges
vclk   clk_s   0  pulse(0 {vdd} {tclk} 1n 1n 49n 100n)
rclk   clk_s   clk    100

* levels of the idle cycles: bank A on VIN, amplifiers in reset, mux on VIN
vlv0   lv0     0  pwl(0 0 {tramp} {vdd})
vlv1   lv1     0  0
vlv2   lv2     0  0
vlv3   lv3     0  0
vlv4   lv4     0  0
vlv5   lv5     0  pwl(0 0 {tramp} {vdd})
vlv6   lv6     0  pwl(0 0 {tramp} {vdd})

* ------------------------------------------------------------------------------
* Macro blocks
* ------------------------------------------------------------------------------

* bias, loaded by the mirror diodes of A1, A2 and the CMFB
xbias  vdd 0 iref ib_a1 ib_a2 ib_cm  bias
xda1   ib_a1  ib_a1  0  0  sg13_lv_nmos w=5u   l=1u
xda2   ib_a2  ib_a2  0  0  sg13_lv_nmos w=5u   l=1u
xdcm   ib_cm  ib_cm  0  0  sg13_lv_nmos w=3.6u l=2u

xladder vrefp vrefn thp thn 0  ladder

xphase vdd 0 clk lv0 lv1 lv2 lv3 lv4 lv5 lv6
+ top_a bvin_a bvin_a_b bvo_a bvo_a_b amp_a amp_a_b top_b bvo_b bvo_b_b amp_b amp_b_b
+ rst rst_b clk_a clk_b clkc mux_vin mux_vin_b mux_vo mux_vo_b  phasegen

* switch gates of the banks and amp_core that phasegen drives
xg_top_a   top_a    0  cparasitic c=70f
xg_bvin_a  bvin_a   0  cparasitic c=70f
xg_bvin_ab bvin_a_b 0  cparasitic c=70f
xg_bvo_a   bvo_a    0  cparasitic c=70f
xg_bvo_ab  bvo_a_b  0  cparasitic c=70f
xg_amp_a   amp_a    0  cparasitic c=170f
xg_amp_ab  amp_a_b  0  cparasitic c=170f
xg_top_b   top_b    0  cparasitic c=70f
xg_bvo_b   bvo_b    0  cparasitic c=70f
xg_bvo_bb  bvo_b_b  0  cparasitic c=70f
xg_amp_b   amp_b    0  cparasitic c=170f
xg_amp_bb  amp_b_b  0  cparasitic c=170f
xg_rst     rst      0  cparasitic c=80f
xg_rst_b   rst_b    0  cparasitic c=200f
xg_clk_a   clk_a    0  cparasitic c=20f
xg_clk_b   clk_b    0  cparasitic c=20f

* comparator input mux
* The residue side sits on vcm, as VO does through the idle cycles.
xmvp   cmpp  vinp  mux_vin mux_vin_b vdd 0  mdac_tg
xmvn   cmpn  vinn  mux_vin mux_vin_b vdd 0  mdac_tg
xmop   cmpp  vcm   mux_vo  mux_vo_b  vdd 0  mdac_tg
xmon   cmpn  vcm   mux_vo  mux_vo_b  vdd 0  mdac_tg

* comparators, as in adc_analog
xcmp_hi vddc 0 cmpp cmpn thp thn clkc iref dec_hi dec_hi_b  comparator
xcmp_lo vddc 0 cmpp cmpn thn thp clkc iref dec_lo dec_lo_b  comparator

* estimated wires, as in adc_analog
xw_clkc   clkc     0  cparasitic c=10f
xw_mvi    mux_vin  0  cparasitic c=10f
xw_mvib   mux_vin_b 0 cparasitic c=10f
xw_mvo    mux_vo   0  cparasitic c=10f
xw_mvob   mux_vo_b 0  cparasitic c=10f
xw_cmpp   cmpp     0  cparasitic c=5f
xw_cmpn   cmpn     0  cparasitic c=5f
xw_dec_hi dec_hi   0  cparasitic c=10f
xw_dec_lo dec_lo   0  cparasitic c=10f
xw_thp    thp      0  cparasitic c=5f
xw_thn    thn      0  cparasitic c=5f
xw_iref   iref     0  cparasitic c=10f

* ------------------------------------------------------------------------------
* Decision loads
* ------------------------------------------------------------------------------

* DAC decode of both capbanks, as in capbank.sp, each select on its switch gates
xih_a  dec_hi  dhb_a  vdd 0  capbank_inv
xil_a  dec_lo  dlb_a  vdd 0  capbank_inv
xgh_a  amp_a_b dhb_a          hi_a   vdd 0  capbank_nor2
xgl_a  amp_a_b dec_hi dec_lo  lo_a   vdd 0  capbank_nor3
xgm_a  amp_a_b dec_hi dlb_a   mid_a  vdd 0  capbank_nor3
xihb_a hi_a    hib_a  vdd 0  capbank_inv
xilb_a lo_a    lob_a  vdd 0  capbank_inv
ximb_a mid_a   midb_a vdd 0  capbank_inv
xih_b  dec_hi  dhb_b  vdd 0  capbank_inv
xil_b  dec_lo  dlb_b  vdd 0  capbank_inv
xgh_b  amp_b_b dhb_b          hi_b   vdd 0  capbank_nor2
xgl_b  amp_b_b dec_hi dec_lo  lo_b   vdd 0  capbank_nor3
xgm_b  amp_b_b dec_hi dlb_b   mid_b  vdd 0  capbank_nor3
xihb_b hi_b    hib_b  vdd 0  capbank_inv
xilb_b lo_b    lob_b  vdd 0  capbank_inv
ximb_b mid_b   midb_b vdd 0  capbank_inv

* DAC switch gates and wires (4 um PMOS, 2 um NMOS, two tg2 on mid)
xs_hib_a  hib_a  0  cparasitic c=5f
xs_hi_a   hi_a   0  cparasitic c=4f
xs_lo_a   lo_a   0  cparasitic c=4f
xs_lob_a  lob_a  0  cparasitic c=5f
xs_mid_a  mid_a  0  cparasitic c=5f
xs_midb_a midb_a 0  cparasitic c=25f
xs_hib_b  hib_b  0  cparasitic c=5f
xs_hi_b   hi_b   0  cparasitic c=4f
xs_lo_b   lo_b   0  cparasitic c=4f
xs_lob_b  lob_b  0  cparasitic c=5f
xs_mid_b  mid_b  0  cparasitic c=5f
xs_midb_b midb_b 0  cparasitic c=25f

* logic inputs, one gate each
xlg_hi dec_hi  lg_hi  vdd 0  capbank_inv
xlg_lo dec_lo  lg_lo  vdd 0  capbank_inv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(clkc) v(mux_vin) v(vinp) v(vinn) v(cmpp) v(cmpn) v(dec_hi) v(dec_lo) vddc#branch

* The run starts from zero (uic) because the operating point failed at ss_cold
* on one mismatch sample. A step ceiling of 2 ns keeps the first step at a
* clock edge short enough for Newton to converge in the PSP devices, and the
* bench repeats a run that stops with a shorter ceiling.
option method=gear reltol=$&reltol_tran
tran 0.05n $&tstop 0 $&tmax_tran uic

let vin_mv  = (v(vinp) - v(vinn)) * 1e3
let cmp_mv  = (v(cmpp) - v(cmpn)) * 1e3
let cmpcm_mv = (v(cmpp) + v(cmpn)) * 0.5e3
let icmp_ua = -vddc#branch * 1e6
wrdata comparator_waves.txt v(clk) v(clkc) v(mux_vin) vin_mv cmp_mv cmpcm_mv v(dec_hi) v(dec_lo) icmp_ua
.endc

.end
