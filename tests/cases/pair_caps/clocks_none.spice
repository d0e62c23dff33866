* amp_core with no clock net
.subckt amp_core vdd vss inp inn
C0 inp vss 7f
C1 inn vss 7f
C2 cmc1 vss 20f
.ends amp_core
