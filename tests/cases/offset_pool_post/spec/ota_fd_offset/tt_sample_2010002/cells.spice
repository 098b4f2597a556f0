* cells of a small case
.subckt ota_fd inp inn outp outn vdd vss
xin_p outn inp tail vss sg13_hv_nmos w=20u l=0.5u ng=4
xin_n outp inn tail vss sg13_hv_nmos w=20u l=0.5u ng=4
.ends ota_fd
