* Extracted-style OTA core for the model fit's tests, three array units and named couplings
.subckt ota inp inn out cp cn vbn vbnc vbp vbpc vdd vss
X0 fold2 inn tail vss sg13_hv_nmos w=9.36u l=0.56u
X1 cp cn cap_cmim l=5.77u w=5.77u
X2 cp cn cap_cmim l=5.77u w=5.77u
X3 vss vss cap_cmim l=5.77u w=5.77u
X4 cp cn cap_cmim l=5.77u w=5.77u
Cw0 cn cp 2f
Cw1 inn out 1e-15
Cw2 cp vss 5f
Cw3 cn vss 7f
Cw4 inn vss 3f
Cw5 out vdd 4f
Cw6 inn cp 0.5f
Cw7 fold2 out 6f
.ends ota
