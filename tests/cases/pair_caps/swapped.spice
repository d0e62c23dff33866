* amp_core whose input couples to vop from both halves
.subckt amp_core vdd vss inp inn vop von
C0 inp vop 1f
C1 inn vop 1f
C2 sp2 vss 1f
C3 sn2 vss 1f
C4 von vss 1f
.ends amp_core
