* Transmission gate
.subckt tgate a b g gb vdd vss
xn a g b vss sg13_hv_nmos w=4u l=0.45u ng=2
xp a gb b vdd sg13_hv_pmos w=8u l=0.4u ng=2
.ends tgate
