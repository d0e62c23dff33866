* amp_core with a clock coupling whose value is garbled
.subckt amp_core vdd vss inp inn rst clk_a
C0 inp vss 7f
C1 inn vss 7f
C2 vrep rst 0.5.3f
C3 cmc1 clk_a 0.2f
.ends amp_core
