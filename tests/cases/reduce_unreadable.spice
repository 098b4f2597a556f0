* a resistor line that the reduction can't read
.subckt core a b vss
X0 a b vss vss sg13_hv_nmos w=10u l=0.65u
R0 a b 1k
.ends core
