* Fully differential bias network with common-mode reference
.subckt bias_fd ibias vbn vbnc vbp vbpc vref vdd vss
* Sizes from the FD program (sizer/ota_fd_sizes.toml): every copy has its core device's length and its
* width scaled to the 10 uA branch.
* pin diode, a copy of the tail at 10 uA
xpin ibias ibias vss vss sg13_hv_nmos w=3.125u l=1.86u ng=1
* vbpc, long pmos diode sunk from the pin, width set at tt for 0.4 V across the folding sources
xdiode_vbpc vbpc vbpc vdd vdd sg13_hv_pmos w=4.02u l=4.5u ng=1
xsink_vbpc vbpc ibias vss vss sg13_hv_nmos w=3.125u l=1.86u ng=1
* vbp, wide-swing copy of a folding source and its cascode
xsource_vbp sp vbp vdd vdd sg13_hv_pmos w=13.76u l=2.41u ng=2
xcascode_vbp vbp vbpc sp vdd sg13_hv_pmos w=2.045u l=0.5u ng=1
xsink_vbp vbp ibias vss vss sg13_hv_nmos w=3.125u l=1.86u ng=1
* vbn, copy of the tail fed by a cascoded pmos copy
xsource_vbn sn vbp vdd vdd sg13_hv_pmos w=13.76u l=2.41u ng=2
xcascode_vbn vbn vbpc sn vdd sg13_hv_pmos w=2.045u l=0.5u ng=1
xdiode_vbn vbn vbn vss vss sg13_hv_nmos w=3.125u l=1.86u ng=1
* vbnc, long nmos diode, width set at tt for 0.35 V across the sinks
xsource_vbnc sc vbp vdd vdd sg13_hv_pmos w=13.76u l=2.41u ng=2
xcascode_vbnc vbnc vbpc sc vdd sg13_hv_pmos w=2.045u l=0.5u ng=1
xdiode_vbnc vbnc vbnc vss vss sg13_hv_nmos w=2.615u l=4.5u ng=1
* Replica of one side at a tenth of the core's currents: a folding source less half the tail,
* through the cascode, into a cascoded sink whose gate is vref. Its devices are a tenth of the
* core's own (the tail's a twentieth), with the core's lengths, so vref follows the gate voltage
* that the sinks need. The sink's area holds vref's mismatch sigma near 2 mV.
xsource_ref fold_ref vbp vdd vdd sg13_hv_pmos w=53.28u l=2.41u ng=6
* The copy of an input device on vbnc keeps the tail copy's drain near the core tail's 0.7 V.
* Without it the copy sat at 2.9 V and drew 16 % more, and vref read 18 mV low at tt.
xpair_ref fold_ref vbnc tail_ref vss sg13_hv_nmos w=26.82u l=0.69u ng=4
xtail_ref tail_ref vbn vss vss sg13_hv_nmos w=6.04u l=1.86u ng=1
xcascode_ref vref vbpc fold_ref vdd sg13_hv_pmos w=3.97u l=0.5u ng=1
* The cascode's drain is vref, a sink Vgs above ground, so it runs with 0.1 V to spare at ff 105 C.
xncascode_ref vref vbnc low_ref vss sg13_hv_nmos w=6.005u l=0.5u ng=1
xsink_ref low_ref vref vss vss sg13_hv_nmos w=17.31u l=1.08u ng=2
.ends bias_fd
