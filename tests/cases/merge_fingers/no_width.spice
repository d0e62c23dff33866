* a MOS line without its width
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u l=0.5u
.ends cell
