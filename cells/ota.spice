* Folded-cascode OTA with integrating array
.subckt ota inp inn out cp cn vbn vbnc vbp vbpc vdd vss
* tail, 240 uA by design (0.83 to 1.01 of it over the corners), long enough to copy the bias diode
xtail tail vbn vss vss sg13_hv_nmos w=48.06u l=1u ng=6
* input pair, gm for settling in the switched-capacitor loop, area for 127 nV/rtHz at 1 kHz
xin1 fold1 inp tail vss sg13_hv_nmos w=291u l=0.635u ng=30
xin2 fold2 inn tail vss sg13_hv_nmos w=291u l=0.635u ng=30
* folding sources, 210 uA each, wide for 0.4 V of drop, long for their flicker noise
xsrc1 fold1 vbp vdd vdd sg13_hv_pmos w=130.69u l=1.125u ng=14
xsrc2 fold2 vbp vdd vdd sg13_hv_pmos w=130.69u l=1.125u ng=14
* pmos cascodes, shortest length for the folding pole
xcasp1 mirror vbpc fold1 vdd sg13_hv_pmos w=111.42u l=0.5u ng=12
xcasp2 out vbpc fold2 vdd sg13_hv_pmos w=111.42u l=0.5u ng=12
* wide-swing nmos cascode mirror, 90 uA by design (1.14 to 1.41 times that as the bias delivers it)
xcasn1 mirror vbnc low1 vss sg13_hv_nmos w=57.6u l=0.5u ng=6
xcasn2 out vbnc low2 vss sg13_hv_nmos w=57.6u l=0.5u ng=6
xmir1 low1 mirror vss vss sg13_hv_nmos w=42.3u l=0.565u ng=6
xmir2 low2 mirror vss vss sg13_hv_nmos w=42.3u l=0.565u ng=6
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
