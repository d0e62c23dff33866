* amp_core with a value that is no capacitance
.subckt amp_core vdd vss inp inn
C0 inp vss 1.2x
C1 inn vss 1.2f
.ends amp_core
