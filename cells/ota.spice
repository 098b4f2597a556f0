* Folded-cascode OTA with integrating array
.subckt ota inp inn out cp cn vbn vbnc vbp vbpc vdd vss
* tail, 272 uA by design (0.83 to 1.01 of it over the corners), long enough to copy the bias diode
xtail tail vbn vss vss sg13_hv_nmos w=54.45u l=1u ng=6
* input pair, gm for settling in the switched-capacitor loop
xin1 fold1 inp tail vss sg13_hv_nmos w=243.23u l=0.56u ng=26
xin2 fold2 inn tail vss sg13_hv_nmos w=243.23u l=0.56u ng=26
* folding sources, 221 uA each, wide for 0.4 V of drop
xsrc1 fold1 vbp vdd vdd sg13_hv_pmos w=89.9u l=0.765u ng=10
xsrc2 fold2 vbp vdd vdd sg13_hv_pmos w=89.9u l=0.765u ng=10
* pmos cascodes, shortest length for the folding pole
xcasp1 mirror vbpc fold1 vdd sg13_hv_pmos w=98.75u l=0.5u ng=10
xcasp2 out vbpc fold2 vdd sg13_hv_pmos w=98.75u l=0.5u ng=10
* wide-swing nmos cascode mirror, 85 uA by design (1.13 to 1.43 times that as the bias delivers it)
xcasn1 mirror vbnc low1 vss sg13_hv_nmos w=53.43u l=0.555u ng=6
xcasn2 out vbnc low2 vss sg13_hv_nmos w=53.43u l=0.555u ng=6
xmir1 low1 mirror vss vss sg13_hv_nmos w=40.05u l=0.5u ng=6
xmir2 low2 mirror vss vss sg13_hv_nmos w=40.05u l=0.5u ng=6
* integrating array, 51 units of 50 fF
xcint1 cp cn cap_cmim w=5.77u l=5.77u
xcint2 cp cn cap_cmim w=5.77u l=5.77u
xcint3 cp cn cap_cmim w=5.77u l=5.77u
xcint4 cp cn cap_cmim w=5.77u l=5.77u
xcint5 cp cn cap_cmim w=5.77u l=5.77u
xcint6 cp cn cap_cmim w=5.77u l=5.77u
xcint7 cp cn cap_cmim w=5.77u l=5.77u
xcint8 cp cn cap_cmim w=5.77u l=5.77u
xcint9 cp cn cap_cmim w=5.77u l=5.77u
xcint10 cp cn cap_cmim w=5.77u l=5.77u
xcint11 cp cn cap_cmim w=5.77u l=5.77u
xcint12 cp cn cap_cmim w=5.77u l=5.77u
xcint13 cp cn cap_cmim w=5.77u l=5.77u
xcint14 cp cn cap_cmim w=5.77u l=5.77u
xcint15 cp cn cap_cmim w=5.77u l=5.77u
xcint16 cp cn cap_cmim w=5.77u l=5.77u
xcint17 cp cn cap_cmim w=5.77u l=5.77u
xcint18 cp cn cap_cmim w=5.77u l=5.77u
xcint19 cp cn cap_cmim w=5.77u l=5.77u
xcint20 cp cn cap_cmim w=5.77u l=5.77u
xcint21 cp cn cap_cmim w=5.77u l=5.77u
xcint22 cp cn cap_cmim w=5.77u l=5.77u
xcint23 cp cn cap_cmim w=5.77u l=5.77u
xcint24 cp cn cap_cmim w=5.77u l=5.77u
xcint25 cp cn cap_cmim w=5.77u l=5.77u
xcint26 cp cn cap_cmim w=5.77u l=5.77u
xcint27 cp cn cap_cmim w=5.77u l=5.77u
xcint28 cp cn cap_cmim w=5.77u l=5.77u
xcint29 cp cn cap_cmim w=5.77u l=5.77u
xcint30 cp cn cap_cmim w=5.77u l=5.77u
xcint31 cp cn cap_cmim w=5.77u l=5.77u
xcint32 cp cn cap_cmim w=5.77u l=5.77u
xcint33 cp cn cap_cmim w=5.77u l=5.77u
xcint34 cp cn cap_cmim w=5.77u l=5.77u
xcint35 cp cn cap_cmim w=5.77u l=5.77u
xcint36 cp cn cap_cmim w=5.77u l=5.77u
xcint37 cp cn cap_cmim w=5.77u l=5.77u
xcint38 cp cn cap_cmim w=5.77u l=5.77u
xcint39 cp cn cap_cmim w=5.77u l=5.77u
xcint40 cp cn cap_cmim w=5.77u l=5.77u
xcint41 cp cn cap_cmim w=5.77u l=5.77u
xcint42 cp cn cap_cmim w=5.77u l=5.77u
xcint43 cp cn cap_cmim w=5.77u l=5.77u
xcint44 cp cn cap_cmim w=5.77u l=5.77u
xcint45 cp cn cap_cmim w=5.77u l=5.77u
xcint46 cp cn cap_cmim w=5.77u l=5.77u
xcint47 cp cn cap_cmim w=5.77u l=5.77u
xcint48 cp cn cap_cmim w=5.77u l=5.77u
xcint49 cp cn cap_cmim w=5.77u l=5.77u
xcint50 cp cn cap_cmim w=5.77u l=5.77u
xcint51 cp cn cap_cmim w=5.77u l=5.77u
.ends ota
