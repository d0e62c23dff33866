* amp_core with a capacitor that has lost its value
.subckt amp_core vdd vss inp inn
C0 inp vss 1.2f
C1 inn vss
.ends amp_core
