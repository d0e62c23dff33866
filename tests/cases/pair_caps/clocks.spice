* amp_core with known clock couplings into the CM nodes
.subckt amp_core vdd vss inp inn vop von vcm rst rst_b clk_a clk_b
C0 inp vss 7f
C1 inn vss 7f
C2 sp2 vss 4f
C3 sn2 vss 4f
C4 vrep rst 0.53f
C5 cmc1 clk_a 0.2f
C6 clk_a cmc1 3e-16
C7 xcm1_r1c xcm1_clk_a_b
+ 0.12f
C8 xcm1_r1p clk_b 0.04f
C9 xcm1_r1n clk_b 0.05f
C10 cmc2 vss 20f
C11 rst rst_b 2f
C12 cmc1 vop 80f
C13 cmc1 von 80f
.ends amp_core
