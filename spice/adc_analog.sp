* ------------------------------------------------------------------------------
* adc_analog.sp    Analog part of the cyclic ADC macro
* ------------------------------------------------------------------------------

.subckt adc_analog vdd vss vinp vinn vrefp vrefn vcm iref clk trim0 trim1 trim2 trim3
+ lv0 lv1 lv2 lv3 lv4 lv5 lv6 dec_hi dec_lo

* bias and thresholds
xbias   vdd vss iref ib_a1 ib_a2 ib_cm bias
xladder vrefp vrefn thp thn vss ladder

* phases
xphase  vdd vss clk lv0 lv1 lv2 lv3 lv4 lv5 lv6
+ top_a bvin_a bvin_a_b bvo_a bvo_a_b amp_a amp_a_b top_b bvo_b bvo_b_b amp_b amp_b_b
+ rst rst_b clk_a clk_b clkc mux_vin mux_vin_b mux_vo mux_vo_b phasegen

* residue path
xmdac   vdd vss vinp vinn vrefp vrefn vcm ib_a1 ib_a2 ib_cm trim0 trim1 trim2 trim3 dec_hi dec_lo
+ top_a bvin_a bvin_a_b bvo_a bvo_a_b amp_a amp_a_b top_b bvo_b bvo_b_b amp_b amp_b_b
+ rst rst_b clk_a clk_b mux_vin mux_vin_b mux_vo mux_vo_b cmpp cmpn vop von mdac

* decisions
* The comparators take their tail bias from the gate of the IREF diode in the
* bias cell.
xcmp_hi vdd vss cmpp cmpn thp thn clkc iref dec_hi dec_hi_b comparator
xcmp_lo vdd vss cmpp cmpn thn thp clkc iref dec_lo dec_lo_b comparator
xw_iref iref vss cparasitic c=10f

* estimated wires between blocks (about 0.2 fF/um)
xw_top_a  top_a  vss cparasitic c=20f
xw_top_b  top_b  vss cparasitic c=20f
xw_amp_a  amp_a  vss cparasitic c=20f
xw_amp_b  amp_b  vss cparasitic c=20f
xw_bvo_a  bvo_a  vss cparasitic c=20f
xw_bvo_b  bvo_b  vss cparasitic c=20f
xw_bvin_a bvin_a vss cparasitic c=20f
xw_rst    rst    vss cparasitic c=20f
xw_clkc   clkc   vss cparasitic c=10f
xw_cmpp   cmpp   vss cparasitic c=5f
xw_cmpn   cmpn   vss cparasitic c=5f
xw_dec_hi dec_hi vss cparasitic c=10f
xw_dec_lo dec_lo vss cparasitic c=10f
xw_thp    thp    vss cparasitic c=5f
xw_thn    thn    vss cparasitic c=5f
.ends adc_analog
