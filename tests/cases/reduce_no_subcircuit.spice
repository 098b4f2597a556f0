* devices with no subcircuit around them
X0 a b vss vss sg13_hv_nmos w=10u l=0.65u
Cw0 a b 1e-15
