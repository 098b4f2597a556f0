* two-finger pair, a mirror in both orientations, dummies and wiring
.subckt core inp out tail vbp vdd vss
X0 out inp tail vss sg13_hv_nmos ad=1.9p pd=10.3u as=3.4p ps=20.6u w=10u l=0.65u pre_layout=0
X1 tail inp out vss sg13_hv_nmos ad=3.4p pd=20.6u as=1.9p ps=10.3u w=10u l=0.65u pre_layout=0
X2 out inp tail vss sg13_hv_nmos ad=1.9p pd=10.3u as=1.9p ps=10.3u
+ w=10u l=0.65u pre_layout=0
X3 vdd vbp out vdd sg13_hv_pmos ad=3.2p pd=19.7u as=1.8p ps=9.9u w=9.5u l=1.14u pre_layout=0
X4 out vbp vdd vdd sg13_hv_pmos ad=1.8p pd=9.9u as=3.2p ps=19.7u w=9.5u l=1.14u pre_layout=0
X5 out vbp vdd vdd sg13_hv_pmos ad=1.8p pd=9.9u as=3.2p ps=19.7u w=9.5u l=0.5u pre_layout=0
X6 vss vss vss vss sg13_hv_nmos ad=1.9p pd=10.3u as=0.6n ps=1.4m w=10u l=0.65u pre_layout=0
X7 vdd vdd vdd vdd sg13_hv_pmos ad=1.8p pd=9.9u as=3.2p ps=19.7u w=9.5u l=1.14u pre_layout=0
X8 out tail cap_cmim l=5.77u w=5.77u
X9 out tail cap_cmim l=5.77u w=5.77u
X10 vss vss cap_cmim l=5.77u w=5.77u
Cw0 out tail 2.5e-15
Cw1 out vss 1.2e-14
Cw2 inp vdd 3.3e-16
.ends core
