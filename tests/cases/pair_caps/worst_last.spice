* amp_core, the larger difference positive and last
.subckt amp_core vdd vss inp inn rst clk_a
C0 inp rst 0.2f
C1 inn rst 0.5f
C2 sp2 clk_a 1.7f
C3 sn2 clk_a 1.0f
.ends amp_core
