Settling of the fully differential OTA as the filter's integrator
* supply and bench bias current
vsupply vdd 0 {vdd}
ibench vdd ibias {ibias}
xbias ibias vbn vbnc vbp vbpc vref vdd 0 bias_fd

* common mode through the bench source resistance
vcommon common_source 0 {vcm}
rcommon common_source common 200

* The bottom plates return 5 pC to the reference each phase, which a 200 Ohm common-mode
* input would turn into a kick on the OTA's inputs, so the reference has its own low-impedance bench source.
vreference reference_source 0 {vcm}
rreference reference_source reference 50

* Input common mode less vcm, 0 V in the sign-off; make crossings sets it with --at
.param input_cm=0

* Inputs in antiphase, 1 V each side about vcm plus input_cm, changing while phase 2 holds their
* switches open.
* The sequence makes each side's output toggle by 1 V each period, 2 V differential.
vinput_a input_a_source 0 pwl(0 {vcm + input_cm + 1} 150n {vcm + input_cm + 1} 152n {vcm + input_cm - 1} 350n {vcm + input_cm - 1}
+ 352n {vcm + input_cm + 1} 1000n {vcm + input_cm + 1} 1002n {vcm + input_cm - 1} 2550n {vcm + input_cm - 1}
+ 2552n {vcm + input_cm + 1} 2750n {vcm + input_cm + 1} 2752n {vcm + input_cm - 1} 2950n {vcm + input_cm - 1}
+ 2952n {vcm + input_cm + 1} 3150n {vcm + input_cm + 1} 3152n {vcm + input_cm - 1})
rinput_a input_a_source input_a 300
vinput_b input_b_source 0 pwl(0 {vcm + input_cm - 1} 150n {vcm + input_cm - 1} 152n {vcm + input_cm + 1} 350n {vcm + input_cm + 1}
+ 352n {vcm + input_cm - 1} 1000n {vcm + input_cm - 1} 1002n {vcm + input_cm + 1} 2550n {vcm + input_cm + 1}
+ 2552n {vcm + input_cm - 1} 2750n {vcm + input_cm - 1} 2752n {vcm + input_cm + 1} 2950n {vcm + input_cm + 1}
+ 2952n {vcm + input_cm - 1} 3150n {vcm + input_cm - 1} 3152n {vcm + input_cm + 1})
rinput_b input_b_source input_b 300

* bench clock, with phase 2 held for 1 us at 500 ns (rising step) and at 1600 ns (falling step),
* then clocked again for four periods
vclock clock_source 0 pwl(0 {vdd} 100n {vdd} 102n 0 200n 0 202n {vdd} 300n {vdd} 302n 0 400n 0 402n {vdd}
+ 500n {vdd} 502n 0 1500n 0 1502n {vdd} 1600n {vdd} 1602n 0 2600n 0 2602n {vdd} 2700n {vdd} 2702n 0
+ 2800n 0 2802n {vdd} 2900n {vdd} 2902n 0 3000n 0 3002n {vdd} 3100n {vdd} 3102n 0 3200n 0 3202n {vdd}
+ 3300n {vdd} 3302n 0)
rclock clock_source clk 100
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen

* Common-mode charge step of 1 V into both outputs through equal 10-unit arrays, in the clocked
* periods after the held ones, 20 ns into phase 1
vstep step_source 0 pwl(0 0 3020n 0 3022n 1)
rstep step_source step 50

* integrator on both sides, each array between its summing node and its output
xdut sum_b sum_a outp outn sum_a outp sum_b outn ctrl vbn vbnc vbp vbpc vdd 0 ota_fd
xcmfb outp outn ctrl common vref p1 p1b p2 p2b vdd 0 cmfb

* The sense capacitors give ctrl no DC path. The initial operating point holds each at vcm - vref
* through 1 GOhm, which sets the sense and refresh capacitors as the refresh leaves them; the
* 0.6 ms time constant leaves the clocked run to the CMFB.
ehold_p hold_p outp vref common 1
rhold_p hold_p ctrl 1g
ehold_n hold_n outn vref common 1
rhold_n hold_n ctrl 1g

* ---- side a: summing node sum_a, output outp ----

* bottom plate switches, 5 in parallel for Ron Cs near 1 ns
xinput_a1 input_a bottom_a p1 p1b vdd 0 tgate
xinput_a2 input_a bottom_a p1 p1b vdd 0 tgate
xinput_a3 input_a bottom_a p1 p1b vdd 0 tgate
xinput_a4 input_a bottom_a p1 p1b vdd 0 tgate
xinput_a5 input_a bottom_a p1 p1b vdd 0 tgate
xreturn_a1 reference bottom_a p2 p2b vdd 0 tgate
xreturn_a2 reference bottom_a p2 p2b vdd 0 tgate
xreturn_a3 reference bottom_a p2 p2b vdd 0 tgate
xreturn_a4 reference bottom_a p2 p2b vdd 0 tgate
xreturn_a5 reference bottom_a p2 p2b vdd 0 tgate

* top plate switches, on the early phases
xclear_a1 common top_a p1e p1eb vdd 0 tgate
xclear_a2 common top_a p1e p1eb vdd 0 tgate
xclear_a3 common top_a p1e p1eb vdd 0 tgate
xclear_a4 common top_a p1e p1eb vdd 0 tgate
xclear_a5 common top_a p1e p1eb vdd 0 tgate
xtransfer_a1 sum_a top_a p2e p2eb vdd 0 tgate
xtransfer_a2 sum_a top_a p2e p2eb vdd 0 tgate
xtransfer_a3 sum_a top_a p2e p2eb vdd 0 tgate
xtransfer_a4 sum_a top_a p2e p2eb vdd 0 tgate
xtransfer_a5 sum_a top_a p2e p2eb vdd 0 tgate

* sampling capacitor, 51 units like the integrating array
xsample_a1 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a2 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a3 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a4 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a5 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a6 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a7 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a8 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a9 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a10 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a11 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a12 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a13 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a14 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a15 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a16 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a17 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a18 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a19 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a20 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a21 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a22 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a23 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a24 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a25 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a26 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a27 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a28 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a29 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a30 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a31 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a32 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a33 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a34 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a35 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a36 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a37 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a38 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a39 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a40 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a41 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a42 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a43 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a44 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a45 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a46 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a47 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a48 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a49 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a50 top_a bottom_a cap_cmim w=5.77u l=5.77u
xsample_a51 top_a bottom_a cap_cmim w=5.77u l=5.77u

* damping and feedback branches that the second OTA drives, top plates held at the reference
xdamping_out_a damping_bottom_a outp p2 p2b vdd 0 tgate
xdamping_clear_a damping_bottom_a reference p1 p1b vdd 0 tgate
xdamping_a1 reference damping_bottom_a cap_cmim w=5.77u l=5.77u
xdamping_a2 reference damping_bottom_a cap_cmim w=5.77u l=5.77u
xdamping_a3 reference damping_bottom_a cap_cmim w=5.77u l=5.77u
xdamping_a4 reference damping_bottom_a cap_cmim w=5.77u l=5.77u
xdamping_a5 reference damping_bottom_a cap_cmim w=5.77u l=5.77u
xdamping_a6 reference damping_bottom_a cap_cmim w=5.77u l=5.77u
xdamping_a7 reference damping_bottom_a cap_cmim w=5.77u l=5.77u
xdamping_a8 reference damping_bottom_a cap_cmim w=5.77u l=5.77u
xdamping_a9 reference damping_bottom_a cap_cmim w=5.77u l=5.77u
xdamping_a10 reference damping_bottom_a cap_cmim w=5.77u l=5.77u
xfeedback_out_a feedback_bottom_a outp p1 p1b vdd 0 tgate
xfeedback_clear_a feedback_bottom_a reference p2 p2b vdd 0 tgate
xfeedback_a1 reference feedback_bottom_a cap_cmim w=5.77u l=5.77u
xfeedback_a2 reference feedback_bottom_a cap_cmim w=5.77u l=5.77u
xfeedback_a3 reference feedback_bottom_a cap_cmim w=5.77u l=5.77u
xfeedback_a4 reference feedback_bottom_a cap_cmim w=5.77u l=5.77u
xfeedback_a5 reference feedback_bottom_a cap_cmim w=5.77u l=5.77u

* fixed output load, 34 units as on every output of the top level
xfixed_a1 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a2 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a3 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a4 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a5 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a6 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a7 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a8 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a9 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a10 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a11 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a12 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a13 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a14 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a15 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a16 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a17 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a18 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a19 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a20 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a21 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a22 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a23 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a24 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a25 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a26 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a27 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a28 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a29 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a30 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a31 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a32 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a33 outp 0 cap_cmim w=5.77u l=5.77u
xfixed_a34 outp 0 cap_cmim w=5.77u l=5.77u

* SAR input, 2 pF
xsar_a1 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a2 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a3 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a4 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a5 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a6 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a7 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a8 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a9 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a10 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a11 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a12 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a13 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a14 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a15 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a16 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a17 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a18 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a19 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a20 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a21 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a22 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a23 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a24 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a25 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a26 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a27 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a28 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a29 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a30 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a31 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a32 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a33 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a34 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a35 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a36 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a37 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a38 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a39 outp 0 cap_cmim w=5.77u l=5.77u
xsar_a40 outp 0 cap_cmim w=5.77u l=5.77u

* common-mode step coupling, 10 units
xstep_a1 outp step cap_cmim w=5.77u l=5.77u
xstep_a2 outp step cap_cmim w=5.77u l=5.77u
xstep_a3 outp step cap_cmim w=5.77u l=5.77u
xstep_a4 outp step cap_cmim w=5.77u l=5.77u
xstep_a5 outp step cap_cmim w=5.77u l=5.77u
xstep_a6 outp step cap_cmim w=5.77u l=5.77u
xstep_a7 outp step cap_cmim w=5.77u l=5.77u
xstep_a8 outp step cap_cmim w=5.77u l=5.77u
xstep_a9 outp step cap_cmim w=5.77u l=5.77u
xstep_a10 outp step cap_cmim w=5.77u l=5.77u


* ---- side b: summing node sum_b, output outn ----

* bottom plate switches, 5 in parallel for Ron Cs near 1 ns
xinput_b1 input_b bottom_b p1 p1b vdd 0 tgate
xinput_b2 input_b bottom_b p1 p1b vdd 0 tgate
xinput_b3 input_b bottom_b p1 p1b vdd 0 tgate
xinput_b4 input_b bottom_b p1 p1b vdd 0 tgate
xinput_b5 input_b bottom_b p1 p1b vdd 0 tgate
xreturn_b1 reference bottom_b p2 p2b vdd 0 tgate
xreturn_b2 reference bottom_b p2 p2b vdd 0 tgate
xreturn_b3 reference bottom_b p2 p2b vdd 0 tgate
xreturn_b4 reference bottom_b p2 p2b vdd 0 tgate
xreturn_b5 reference bottom_b p2 p2b vdd 0 tgate

* top plate switches, on the early phases
xclear_b1 common top_b p1e p1eb vdd 0 tgate
xclear_b2 common top_b p1e p1eb vdd 0 tgate
xclear_b3 common top_b p1e p1eb vdd 0 tgate
xclear_b4 common top_b p1e p1eb vdd 0 tgate
xclear_b5 common top_b p1e p1eb vdd 0 tgate
xtransfer_b1 sum_b top_b p2e p2eb vdd 0 tgate
xtransfer_b2 sum_b top_b p2e p2eb vdd 0 tgate
xtransfer_b3 sum_b top_b p2e p2eb vdd 0 tgate
xtransfer_b4 sum_b top_b p2e p2eb vdd 0 tgate
xtransfer_b5 sum_b top_b p2e p2eb vdd 0 tgate

* sampling capacitor, 51 units like the integrating array
xsample_b1 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b2 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b3 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b4 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b5 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b6 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b7 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b8 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b9 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b10 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b11 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b12 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b13 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b14 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b15 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b16 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b17 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b18 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b19 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b20 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b21 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b22 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b23 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b24 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b25 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b26 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b27 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b28 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b29 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b30 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b31 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b32 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b33 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b34 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b35 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b36 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b37 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b38 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b39 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b40 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b41 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b42 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b43 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b44 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b45 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b46 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b47 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b48 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b49 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b50 top_b bottom_b cap_cmim w=5.77u l=5.77u
xsample_b51 top_b bottom_b cap_cmim w=5.77u l=5.77u

* damping and feedback branches that the second OTA drives, top plates held at the reference
xdamping_out_b damping_bottom_b outn p2 p2b vdd 0 tgate
xdamping_clear_b damping_bottom_b reference p1 p1b vdd 0 tgate
xdamping_b1 reference damping_bottom_b cap_cmim w=5.77u l=5.77u
xdamping_b2 reference damping_bottom_b cap_cmim w=5.77u l=5.77u
xdamping_b3 reference damping_bottom_b cap_cmim w=5.77u l=5.77u
xdamping_b4 reference damping_bottom_b cap_cmim w=5.77u l=5.77u
xdamping_b5 reference damping_bottom_b cap_cmim w=5.77u l=5.77u
xdamping_b6 reference damping_bottom_b cap_cmim w=5.77u l=5.77u
xdamping_b7 reference damping_bottom_b cap_cmim w=5.77u l=5.77u
xdamping_b8 reference damping_bottom_b cap_cmim w=5.77u l=5.77u
xdamping_b9 reference damping_bottom_b cap_cmim w=5.77u l=5.77u
xdamping_b10 reference damping_bottom_b cap_cmim w=5.77u l=5.77u
xfeedback_out_b feedback_bottom_b outn p1 p1b vdd 0 tgate
xfeedback_clear_b feedback_bottom_b reference p2 p2b vdd 0 tgate
xfeedback_b1 reference feedback_bottom_b cap_cmim w=5.77u l=5.77u
xfeedback_b2 reference feedback_bottom_b cap_cmim w=5.77u l=5.77u
xfeedback_b3 reference feedback_bottom_b cap_cmim w=5.77u l=5.77u
xfeedback_b4 reference feedback_bottom_b cap_cmim w=5.77u l=5.77u
xfeedback_b5 reference feedback_bottom_b cap_cmim w=5.77u l=5.77u

* fixed output load, 34 units as on every output of the top level
xfixed_b1 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b2 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b3 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b4 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b5 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b6 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b7 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b8 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b9 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b10 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b11 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b12 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b13 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b14 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b15 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b16 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b17 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b18 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b19 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b20 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b21 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b22 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b23 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b24 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b25 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b26 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b27 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b28 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b29 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b30 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b31 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b32 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b33 outn 0 cap_cmim w=5.77u l=5.77u
xfixed_b34 outn 0 cap_cmim w=5.77u l=5.77u

* SAR input, 2 pF
xsar_b1 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b2 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b3 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b4 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b5 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b6 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b7 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b8 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b9 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b10 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b11 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b12 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b13 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b14 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b15 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b16 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b17 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b18 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b19 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b20 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b21 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b22 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b23 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b24 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b25 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b26 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b27 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b28 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b29 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b30 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b31 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b32 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b33 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b34 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b35 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b36 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b37 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b38 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b39 outn 0 cap_cmim w=5.77u l=5.77u
xsar_b40 outn 0 cap_cmim w=5.77u l=5.77u

* common-mode step coupling, 10 units
xstep_b1 outn step cap_cmim w=5.77u l=5.77u
xstep_b2 outn step cap_cmim w=5.77u l=5.77u
xstep_b3 outn step cap_cmim w=5.77u l=5.77u
xstep_b4 outn step cap_cmim w=5.77u l=5.77u
xstep_b5 outn step cap_cmim w=5.77u l=5.77u
xstep_b6 outn step cap_cmim w=5.77u l=5.77u
xstep_b7 outn step cap_cmim w=5.77u l=5.77u
xstep_b8 outn step cap_cmim w=5.77u l=5.77u
xstep_b9 outn step cap_cmim w=5.77u l=5.77u
xstep_b10 outn step cap_cmim w=5.77u l=5.77u

* Start at the low output level on side a with the summing nodes at VCM less input_cm. The sampling
* array is the only switched capacitor on each summing node, so its common-mode charge balances there
* and the summing nodes start in their steady state. Newton fails on the clock
* generator's chains and latch from a flat start, so its outputs are also held at their
* phase 1 levels (clk starts high) for the operating point and released at the first step.
.ic v(outp)={vcm - 0.5} v(outn)={vcm + 0.5} v(sum_a)={vcm - input_cm} v(sum_b)={vcm - input_cm}
.ic v(p1)={vdd} v(p1b)=0 v(p1e)={vdd} v(p1eb)=0 v(p2)=0 v(p2b)={vdd} v(p2e)=0 v(p2eb)={vdd}

.control
option num_threads=1
set wr_singlescale
set wr_vecnames
save v(p2) v(outp) v(outn) v(common) v(step)

echo settle_fd: transient of 3.4 us, two held integration phases and a common-mode step
tran 0.1n 3400n 0 1n
wrdata settle_fd.txt v(p2) v(outp) v(outn) v(common) v(step)
echo settle_fd: waveforms written to settle_fd.txt
rusage
.endc
.end
