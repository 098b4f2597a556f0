* Fully differential folded-cascode OTA with integrating arrays
.subckt ota_fd inp inn outp outn cpa cna cpb cnb ctrl vbn vbnc vbp vbpc vdd vss
* Sizes from the FD program (sizer/ota_fd_sizes.toml), the least power that settles 2 V differential
* in 80 ns at ss_hot in settle_fd with 60 nV/rtHz at tt; each side slews on half the tail, hence about
* twice the single-ended tail.
* tail, 387 uA; its area sets the area of its twentieth copy in bias_fd, and so part of vref's mismatch
xtail tail vbn vss vss sg13_hv_nmos w=120.75u l=1.86u ng=14
* input pair, 193 uA each, area for the 60 nV/rtHz noise row; 0.69 um, past the threshold's roll-off,
* so one instance's 3 nm length draw moves it by about 0.2 mV, where 0.5 um gave 1.4 mV
* outp sits on the folding node of inn's device, so it rises with inp
xin_p foldp inp tail vss sg13_hv_nmos w=536.49u l=0.69u ng=54
xin_n foldn inn tail vss sg13_hv_nmos w=536.49u l=0.69u ng=54
* folding sources, 387 uA each, at least the whole tail so that the cascode never starves in slewing;
* saturated with 0.1 V to spare in their 0.4 V at ss_hot; long for their flicker noise, and their
* output resistance holds the gain where the output at the top squeezes its cascode
xsource_p foldp vbp vdd vdd sg13_hv_pmos w=532.71u l=2.41u ng=54
xsource_n foldn vbp vdd vdd sg13_hv_pmos w=532.71u l=2.41u ng=54
* pmos cascodes, 194 uA each, narrow to keep the folding node light for the phase margin at ff_cold
xcascode_p outn vbpc foldp vdd sg13_hv_pmos w=39.68u l=0.5u ng=4
xcascode_n outp vbpc foldn vdd sg13_hv_pmos w=39.68u l=0.5u ng=4
* nmos cascodes of the sinks, shortest length, wide enough for the replica's diode in bias_fd at ff_hot
xncascode_outp outp vbnc low_outp vss sg13_hv_nmos w=60.04u l=0.5u ng=8
xncascode_outn outn vbnc low_outn vss sg13_hv_nmos w=60.04u l=0.5u ng=8
* Both sinks take their gate from ctrl alone. A part on a fixed bias would multiply the
* common-mode error that the replica in bias_fd leaves. 194 uA each, gm for the common-mode loop,
* long for their flicker noise.
xsink_outp low_outp ctrl vss vss sg13_hv_nmos w=173.07u l=1.08u ng=18
xsink_outn low_outn ctrl vss vss sg13_hv_nmos w=173.07u l=1.08u ng=18
* integrating array a, 51 units, top plate to inn and bottom plate to outp in the filter
xcap_a1 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a2 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a3 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a4 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a5 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a6 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a7 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a8 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a9 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a10 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a11 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a12 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a13 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a14 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a15 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a16 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a17 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a18 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a19 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a20 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a21 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a22 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a23 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a24 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a25 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a26 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a27 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a28 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a29 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a30 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a31 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a32 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a33 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a34 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a35 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a36 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a37 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a38 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a39 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a40 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a41 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a42 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a43 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a44 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a45 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a46 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a47 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a48 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a49 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a50 cpa cna cap_cmim w=5.77u l=5.77u
xcap_a51 cpa cna cap_cmim w=5.77u l=5.77u
* integrating array b, 51 units, top plate to inp and bottom plate to outn in the filter
xcap_b1 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b2 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b3 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b4 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b5 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b6 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b7 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b8 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b9 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b10 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b11 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b12 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b13 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b14 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b15 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b16 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b17 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b18 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b19 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b20 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b21 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b22 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b23 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b24 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b25 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b26 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b27 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b28 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b29 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b30 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b31 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b32 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b33 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b34 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b35 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b36 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b37 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b38 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b39 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b40 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b41 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b42 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b43 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b44 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b45 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b46 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b47 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b48 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b49 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b50 cpb cnb cap_cmim w=5.77u l=5.77u
xcap_b51 cpb cnb cap_cmim w=5.77u l=5.77u
.ends ota_fd
