* amp_core with three planted asymmetries
.subckt amp_core vdd vss inp inn vop von vxp vxn vcm rst rst_b
C0 inp rst_b 3.48f
C1 inn rst_b 4.37f
C2 sp2 vop 4.2f
C3 sn2 von 2.0f
C4 sp2 vss 14.2f
C5 sn2 vss 14.2f
C6 inp vcm 2.36e-15
C7 vcm inn 2.36e-15
.ends amp_core
* a later cell with the same nets is not read
.subckt other inp inn
C0 inp vss 100f
.ends other
