* a device that the reduction does not know
.subckt core a b vss
X0 a b vss vss sg13_hv_nmos w=10u l=0.65u
X1 a b rppd w=0.5u l=10u
.ends core
