* Four fingers of one NMOS, the middle two drawn with drain and source swapped,
* a PMOS of two fingers on the same nets, an NMOS of another length on the same
* nets, a wire capacitance, a MIM capacitor and a continuation line.
.subckt cell d g s vdd vss
X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=2u l=0.5u pre_layout=0
X2 s g d vss sg13_lv_nmos ad=7p pd=16u as=11p ps=20u w=2u l=0.5u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=13p pd=24u as=17p ps=28u
+ w=2u l=0.5u pre_layout=0
X4 d g s vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=0.5u pre_layout=0
X5 d g s vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=0.5u pre_layout=0
X6 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X7 d s cap_cmim l=7.05u w=7.05u
C8 d s 1.5f
.ends cell
