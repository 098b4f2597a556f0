* Transmission gate
.subckt tgate a b g gb vdd vss
* minimum length, Ron at most 2.6 kOhm over VCM +-0.6 V at ss 3.0 V -40 C, 1.3 ns into 0.5 pF (1.5 ns at 105 C)
xn a g b vss sg13_hv_nmos w=1.5u l=0.45u ng=1
* pMOS 2.7 times wider, carries the upper half of the range where the nMOS body effect bites
xp a gb b vdd sg13_hv_pmos w=4u l=0.4u ng=1
.ends tgate
