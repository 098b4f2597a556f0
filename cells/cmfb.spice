* Switched-capacitor common-mode feedback
.subckt cmfb outp outn ctrl vcm vref p1 p1b p2 p2b vdd vss
* sense capacitors, 9 units a side, top plates on the floating ctrl; enough against the sinks'
* gates for the common-mode step to recover within 36 ns at ss_hot
xsense_p1 ctrl outp cap_cmim w=5.77u l=5.77u
xsense_p2 ctrl outp cap_cmim w=5.77u l=5.77u
xsense_p3 ctrl outp cap_cmim w=5.77u l=5.77u
xsense_p4 ctrl outp cap_cmim w=5.77u l=5.77u
xsense_p5 ctrl outp cap_cmim w=5.77u l=5.77u
xsense_p6 ctrl outp cap_cmim w=5.77u l=5.77u
xsense_p7 ctrl outp cap_cmim w=5.77u l=5.77u
xsense_p8 ctrl outp cap_cmim w=5.77u l=5.77u
xsense_p9 ctrl outp cap_cmim w=5.77u l=5.77u
xsense_n1 ctrl outn cap_cmim w=5.77u l=5.77u
xsense_n2 ctrl outn cap_cmim w=5.77u l=5.77u
xsense_n3 ctrl outn cap_cmim w=5.77u l=5.77u
xsense_n4 ctrl outn cap_cmim w=5.77u l=5.77u
xsense_n5 ctrl outn cap_cmim w=5.77u l=5.77u
xsense_n6 ctrl outn cap_cmim w=5.77u l=5.77u
xsense_n7 ctrl outn cap_cmim w=5.77u l=5.77u
xsense_n8 ctrl outn cap_cmim w=5.77u l=5.77u
xsense_n9 ctrl outn cap_cmim w=5.77u l=5.77u
* refresh capacitors, 9 units a side, so that the switch charge moves ctrl by under 5 mV at ff_cold
xrefresh_p1 refresh_top_p refresh_bottom_p cap_cmim w=5.77u l=5.77u
xrefresh_p2 refresh_top_p refresh_bottom_p cap_cmim w=5.77u l=5.77u
xrefresh_p3 refresh_top_p refresh_bottom_p cap_cmim w=5.77u l=5.77u
xrefresh_p4 refresh_top_p refresh_bottom_p cap_cmim w=5.77u l=5.77u
xrefresh_p5 refresh_top_p refresh_bottom_p cap_cmim w=5.77u l=5.77u
xrefresh_p6 refresh_top_p refresh_bottom_p cap_cmim w=5.77u l=5.77u
xrefresh_p7 refresh_top_p refresh_bottom_p cap_cmim w=5.77u l=5.77u
xrefresh_p8 refresh_top_p refresh_bottom_p cap_cmim w=5.77u l=5.77u
xrefresh_p9 refresh_top_p refresh_bottom_p cap_cmim w=5.77u l=5.77u
xrefresh_n1 refresh_top_n refresh_bottom_n cap_cmim w=5.77u l=5.77u
xrefresh_n2 refresh_top_n refresh_bottom_n cap_cmim w=5.77u l=5.77u
xrefresh_n3 refresh_top_n refresh_bottom_n cap_cmim w=5.77u l=5.77u
xrefresh_n4 refresh_top_n refresh_bottom_n cap_cmim w=5.77u l=5.77u
xrefresh_n5 refresh_top_n refresh_bottom_n cap_cmim w=5.77u l=5.77u
xrefresh_n6 refresh_top_n refresh_bottom_n cap_cmim w=5.77u l=5.77u
xrefresh_n7 refresh_top_n refresh_bottom_n cap_cmim w=5.77u l=5.77u
xrefresh_n8 refresh_top_n refresh_bottom_n cap_cmim w=5.77u l=5.77u
xrefresh_n9 refresh_top_n refresh_bottom_n cap_cmim w=5.77u l=5.77u
* charge the refresh capacitors to vcm - vref on phase 1
xcharge_vref_p refresh_top_p vref p1 p1b vdd vss tgate
xcharge_vcm_p refresh_bottom_p vcm p1 p1b vdd vss tgate
xcharge_vref_n refresh_top_n vref p1 p1b vdd vss tgate
xcharge_vcm_n refresh_bottom_n vcm p1 p1b vdd vss tgate
* share them with the sense capacitors on phase 2
xshare_ctrl_p refresh_top_p ctrl p2 p2b vdd vss tgate
xshare_out_p refresh_bottom_p outp p2 p2b vdd vss tgate
xshare_ctrl_n refresh_top_n ctrl p2 p2b vdd vss tgate
xshare_out_n refresh_bottom_n outn p2 p2b vdd vss tgate
.ends cmfb
