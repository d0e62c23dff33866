* amp_core with mirrored couplings only
.subckt amp_core vdd vss inp inn vop von vxp vxn vcm rst rst_b
X0 inp rst vcm vss sg13_lv_nmos w=1u l=0.13u
C0 inp rst_b 3.5f
C1 inn rst_b 3.5e-15
C2 sp2 vop 2.25f
C3 sn2 von 0.00225p
C4 inp sn2 0.8f
C5 inn sp2
+ 0.8f
C6 vop vss 40f
C7 von vss 4e-14
C8 xcm1_r1p vcm 1.1f
C9 xcm1_r1n vcm 1.1f
C10 inp inn 5f
.ends amp_core
