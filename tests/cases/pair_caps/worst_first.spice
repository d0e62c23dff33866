* amp_core, the larger difference negative and first
.subckt amp_core vdd vss inp inn rst clk_a
C0 sp2 clk_a 1.0f
C1 sn2 clk_a 1.7f
C2 inp rst 0.5f
C3 inn rst 0.2f
.ends amp_core
