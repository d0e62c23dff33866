* amp_core with the couplings of clocks.spice, terminals and lines in reverse
.subckt amp_core vdd vss inp inn vop von vcm rst rst_b clk_a clk_b
C13 von cmc1 80f
C12 vop cmc1 80f
C11 rst_b rst 2f
C10 vss cmc2 20f
C9 clk_b xcm1_r1n 0.05f
C8 clk_b xcm1_r1p 0.04f
C7 xcm1_clk_a_b xcm1_r1c
+ 0.12f
C6 cmc1 clk_a 3e-16
C5 clk_a cmc1 0.2f
C4 rst vrep 0.53f
C3 vss sn2 4f
C2 vss sp2 4f
C1 vss inn 7f
C0 vss inp 7f
.ends amp_core
