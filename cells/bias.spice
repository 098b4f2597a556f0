* Bias network
.subckt bias ibias vbn vbnc vbp vbpc vdd vss
* pin diode, a copy of the tail at 10 uA
xpin ibias ibias vss vss sg13_hv_nmos w=2u l=1u ng=1
* vbpc, pmos diode sunk from the pin, width set at tt for 0.4 V across the folding sources
xdiode_vbpc vbpc vbpc vdd vdd sg13_hv_pmos w=4.995u l=3u ng=1
xsink_vbpc vbpc ibias vss vss sg13_hv_nmos w=2u l=1u ng=1
* vbp, wide-swing copy of a folding source and its cascode
xsource_vbp sp vbp vdd vdd sg13_hv_pmos w=6.215u l=1.125u ng=1
xcascode_vbp vbp vbpc sp vdd sg13_hv_pmos w=12.36u l=0.5u ng=2
xsink_vbp vbp ibias vss vss sg13_hv_nmos w=2u l=1u ng=1
* vbn, copy of the tail fed by a cascoded pmos copy
xsource_vbn sn vbp vdd vdd sg13_hv_pmos w=6.215u l=1.125u ng=1
xcascode_vbn vbn vbpc sn vdd sg13_hv_pmos w=12.36u l=0.5u ng=2
xdiode_vbn vbn vbn vss vss sg13_hv_nmos w=2u l=1u ng=1
* vbnc, long nmos diode, width set at tt for 0.35 V across the mirror
xsource_vbnc sc vbp vdd vdd sg13_hv_pmos w=6.215u l=1.125u ng=1
xcascode_vbnc vbnc vbpc sc vdd sg13_hv_pmos w=12.36u l=0.5u ng=2
xdiode_vbnc vbnc vbnc vss vss sg13_hv_nmos w=2.99u l=4.5u ng=1
.ends bias
