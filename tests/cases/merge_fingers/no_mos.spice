* capacitors only
.subckt cell a b
X0 a b cap_cmim l=7.05u w=7.05u
C1 a b 1f
.ends cell
