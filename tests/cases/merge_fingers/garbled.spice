* a MOS line with a parameter that has no value
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=1p pd=4u as w=2u l=0.5u
.ends cell
