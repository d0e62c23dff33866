* phasegen edge sequence and supply current

* ------------------------------------------------------------------------------
* phasegen.sp    Edge sequence and supply current testbench
* ------------------------------------------------------------------------------

* supply and clock
* The clock rises at 10, 110 and 210 ns. The levels move at the falling edges
* and describe the cycle after the next rising edge.
VDD    vdd   0    {vdd}
VCLK   clk   0    PULSE(0 {vdd} 10n 1n 1n 49n 100n)

* levels
* idle (bank A tracks VIN), then amp_a with trk_b_vo, amp_b with trk_a_vo and
* amp_a with trk_b_vo again
VL0    lv0   0    PWL(0 {vdd} 60n {vdd} 60.1n 0)
VL1    lv1   0    PWL(0 0 160n 0 160.1n {vdd})
VL2    lv2   0    PWL(0 0 60n 0 60.1n {vdd} 160n {vdd} 160.1n 0)
VL3    lv3   0    PWL(0 0 60n 0 60.1n {vdd} 160n {vdd} 160.1n 0)
VL4    lv4   0    PWL(0 0 160n 0 160.1n {vdd})
VL5    lv5   0    PWL(0 {vdd} 60n {vdd} 60.1n 0)
VL6    lv6   0    PWL(0 {vdd} 60n {vdd} 60.1n 0)

XPG    vdd 0 clk lv0 lv1 lv2 lv3 lv4 lv5 lv6 top_a bvin_a bvin_a_b bvo_a bvo_a_b
+      amp_a amp_a_b top_b bvo_b bvo_b_b amp_b amp_b_b rst rst_b clk_a clk_b clkc
+      mux_vin mux_vin_b mux_vo mux_vo_b  phasegen

* switch gate loads
CTA    top_a      0  50f
CBVA   bvin_a     0  50f
CBVAB  bvin_a_b   0  50f
CBOA   bvo_a      0  50f
CBOAB  bvo_a_b    0  50f
CAMA   amp_a      0  150f
CAMAB  amp_a_b    0  150f
CTB    top_b      0  50f
CBOB   bvo_b      0  50f
CBOBB  bvo_b_b    0  50f
CAMB   amp_b      0  150f
CAMBB  amp_b_b    0  150f
CRST   rst        0  60f
CRSTB  rst_b      0  200f
CCKA   clk_a      0  20f
CCKB   clk_b      0  20f
CCKC   clkc       0  20f
CMVI   mux_vin    0  20f
CMVIB  mux_vin_b  0  20f
CMVO   mux_vo     0  20f
CMVOB  mux_vo_b   0  20f

.control
set num_threads=1
save all i(VDD)
tran 0.02n 232n
let vmid = v(vdd)[0] / 2
set vmid = "$&vmid"

* clock edges
meas tran e2 when v(clk)=$vmid rise=2
meas tran e3 when v(clk)=$vmid rise=3

* edge 2: bank A leaves VIN, amp_a and bank B tracking close
meas tran a_top    when v(top_a)=$vmid     fall=1 td=105n
meas tran a_clkc   when v(clkc)=$vmid      rise=1 td=105n
meas tran a_bvin   when v(bvin_a)=$vmid    fall=1 td=105n
meas tran a_bvinb  when v(bvin_a_b)=$vmid  rise=1 td=105n
meas tran a_muxvi  when v(mux_vin)=$vmid   fall=1 td=105n
meas tran a_amp    when v(amp_a)=$vmid     rise=1 td=105n
meas tran a_ampb   when v(amp_a_b)=$vmid   fall=1 td=105n
meas tran a_topb   when v(top_b)=$vmid     rise=1 td=105n
meas tran a_bvob   when v(bvo_b)=$vmid     rise=1 td=105n
meas tran a_muxvo  when v(mux_vo)=$vmid    rise=1 td=105n
meas tran a_rst    when v(rst)=$vmid       fall=1 td=105n

* edge 3: bank B samples, bank A and reset change over
meas tran b_top    when v(top_b)=$vmid     fall=1 td=205n
meas tran b_clkc   when v(clkc)=$vmid      rise=1 td=205n
meas tran b_bvo    when v(bvo_b)=$vmid     fall=1 td=205n
meas tran b_bvob   when v(bvo_b_b)=$vmid   rise=1 td=205n
meas tran b_amp    when v(amp_a)=$vmid     fall=1 td=205n
meas tran b_ampb   when v(amp_a_b)=$vmid   rise=1 td=205n
meas tran b_muxvo  when v(mux_vo)=$vmid    fall=1 td=205n
meas tran b_rston  when v(rst)=$vmid       rise=1 td=205n
meas tran b_topa   when v(top_a)=$vmid     rise=1 td=205n
meas tran b_bvoa   when v(bvo_a)=$vmid     rise=1 td=205n
meas tran b_ampbb  when v(amp_b)=$vmid     rise=1 td=205n
meas tran b_muxvo2 when v(mux_vo)=$vmid    rise=1 td=205n
meas tran b_rstoff when v(rst)=$vmid       fall=1 td=205n

* step times from the clock, worst of the two edges
let top1  = vector(2)
let top1[0] = a_top - e2
let top1[1] = b_top - e3
let clkc2 = vector(2)
let clkc2[0] = a_clkc - e2
let clkc2[1] = b_clkc - e3
let open3 = vector(9)
let open3[0] = a_bvin - e2
let open3[1] = a_bvinb - e2
let open3[2] = a_muxvi - e2
let open3[3] = b_bvo - e3
let open3[4] = b_bvob - e3
let open3[5] = b_amp - e3
let open3[6] = b_ampb - e3
let open3[7] = b_muxvo - e3
let open3[8] = b_rston - e3
let close5 = vector(11)
let close5[0] = a_amp - e2
let close5[1] = a_ampb - e2
let close5[2] = a_topb - e2
let close5[3] = a_bvob - e2
let close5[4] = a_muxvo - e2
let close5[5] = a_rst - e2
let close5[6] = b_topa - e3
let close5[7] = b_bvoa - e3
let close5[8] = b_ampbb - e3
let close5[9] = b_muxvo2 - e3
let close5[10] = b_rstoff - e3

* reset release ahead of every closing
let lead = vector(9)
let lead[0] = a_amp - a_rst
let lead[1] = a_ampb - a_rst
let lead[2] = a_topb - a_rst
let lead[3] = a_bvob - a_rst
let lead[4] = a_muxvo - a_rst
let lead[5] = b_topa - b_rstoff
let lead[6] = b_bvoa - b_rstoff
let lead[7] = b_ampbb - b_rstoff
let lead[8] = b_muxvo2 - b_rstoff
let reset_lead_ns = vecmin(lead) * 1e9
print reset_lead_ns

* refresh clocks, one pair opening and the other closing at each rising edge
meas tran a_cka    when v(clk_a)=$vmid     cross=1 td=105n
meas tran a_ckb    when v(clk_b)=$vmid     cross=1 td=105n
meas tran b_cka    when v(clk_a)=$vmid     cross=1 td=205n
meas tran b_ckb    when v(clk_b)=$vmid     cross=1 td=205n
let ckopen = vector(2)
let ckopen[0] = min(a_cka, a_ckb) - e2
let ckopen[1] = min(b_cka, b_ckb) - e3
let ckclose = vector(2)
let ckclose[0] = max(a_cka, a_ckb) - e2
let ckclose[1] = max(b_cka, b_ckb) - e3

* no overlap near the edges, no transition in mid cycle
let ckboth = v(clk_a) * v(clk_b)
meas tran ck_overlap max ckboth from=100n to=232n
meas tran cka_hi max v(clk_a) from=125n to=205n
meas tran cka_lo min v(clk_a) from=125n to=205n
meas tran ckb_hi max v(clk_b) from=125n to=205n
meas tran ckb_lo min v(clk_b) from=125n to=205n
let ck_ok = (ck_overlap lt $vmid * $vmid) and (cka_hi - cka_lo lt $vmid) and (ckb_hi - ckb_lo lt $vmid)

let t_top_open_ns  = vecmax(top1) * 1e9
let t_clkc_ns      = clkc2[1] * 1e9
let t_open_ns      = vecmin(open3) * 1e9
let t_open_last_ns = vecmax(open3) * 1e9
let t_close_ns     = vecmin(close5) * 1e9
let t_close_last_ns = vecmax(close5) * 1e9
let t_ck_open_ns   = vecmax(ckopen) * 1e9
let t_ck_close_ns  = vecmax(ckclose) * 1e9
let order_ok = (vecmax(top1) lt vecmin(clkc2)) and (vecmax(clkc2) lt vecmin(open3)) and (vecmax(open3) lt vecmin(close5)) and (vecmax(top1) lt vecmin(ckopen)) and (vecmax(ckopen) lt vecmin(ckclose)) and (vecmax(ckclose) lt vecmin(close5)) and ck_ok
print t_top_open_ns t_clkc_ns t_open_ns t_open_last_ns t_ck_open_ns t_ck_close_ns t_close_ns t_close_last_ns order_ok

* supply current over one cycle
meas tran iavg avg i(VDD) from=110n to=210n
let i_phasegen_ua = -iavg * 1e6
print i_phasegen_ua
.endc

.end
