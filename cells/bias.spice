* Bias network
.subckt bias ibias vbn vbnc vbp vbpc vdd vss
* pin diode
xdin ibias ibias vss vss sg13_hv_nmos w=1.3u l=1u
* pmos diode, sets vbp
xmn1 vbp ibias vss vss sg13_hv_nmos w=1.3u l=1u
xdp vbp vbp vdd vdd sg13_hv_pmos w=4.7u l=1.5u
* tail diode, sets vbn
xmp1 vbn vbp vdd vdd sg13_hv_pmos w=4.7u l=1.5u
xdn vbn vbn vss vss sg13_hv_nmos w=1.3u l=1u
* nmos cascode gate from a weak diode
xmp2 vbnc vbp vdd vdd sg13_hv_pmos w=4.7u l=1.5u
xdnc vbnc vbnc vss vss sg13_hv_nmos w=0.5u l=2.2u
* pmos cascode gate from a weak diode
xmn2 vbpc ibias vss vss sg13_hv_nmos w=1.3u l=1u
xdpc vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=2.5u
.ends bias
