* cells of a small case
.subckt ota inp inn out vdd vss
xin1 out inp tail vss sg13_hv_nmos w=10u l=0.5u ng=2
xin2 out inn tail vss sg13_hv_nmos
+ w=10u l=0.5u ng=2
xload out vss cap_cmim w=5.77u l=5.77u
.ends ota
