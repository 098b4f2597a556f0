Settling of the OTA as the filter's integrator
* supply and bench bias current
vsupply vdd 0 {vdd}
ibench vdd ibias {ibias}
xbias ibias vbn vbnc vbp vbpc vdd 0 bias

* common mode through the bench source resistance
vcommon common_source 0 {vcm}
rcommon common_source common 200

* The bottom plates return 2.5 pC to the reference each phase, which a 200 Ohm common-mode
* input would turn into a kick on the OTA's input, so the reference has its own low-impedance bench source.
vreference reference_source 0 {vcm}
rreference reference_source reference 50

* input alternates VCM + 1 V and VCM - 1 V, changing while phase 2 holds its switches open
vinput input_source 0 pwl(0 {vcm + 1} 150n {vcm + 1} 152n {vcm - 1} 350n {vcm - 1} 352n {vcm + 1}
+ 1000n {vcm + 1} 1002n {vcm - 1})
rinput input_source input 300

* bench clock, with phase 2 held for 1 us at 500 ns (rising step) and at 1600 ns (falling step)
vclock clock_source 0 pwl(0 {vdd} 100n {vdd} 102n 0 200n 0 202n {vdd} 300n {vdd} 302n 0 400n 0 402n {vdd}
+ 500n {vdd} 502n 0 1500n 0 1502n {vdd} 1600n {vdd} 1602n 0 2600n 0 2602n {vdd})
rclock clock_source clk 100
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen

* integrator, the array between the summing node and the output
xdut common sum out sum out vbn vbnc vbp vbpc vdd 0 ota

* bottom plate switches, 5 in parallel for Ron Cs near 1 ns
xinput1 input bottom p1 p1b vdd 0 tgate
xinput2 input bottom p1 p1b vdd 0 tgate
xinput3 input bottom p1 p1b vdd 0 tgate
xinput4 input bottom p1 p1b vdd 0 tgate
xinput5 input bottom p1 p1b vdd 0 tgate
xreturn1 reference bottom p2 p2b vdd 0 tgate
xreturn2 reference bottom p2 p2b vdd 0 tgate
xreturn3 reference bottom p2 p2b vdd 0 tgate
xreturn4 reference bottom p2 p2b vdd 0 tgate
xreturn5 reference bottom p2 p2b vdd 0 tgate

* top plate switches, on the early phases
xclear1 common top p1e p1eb vdd 0 tgate
xclear2 common top p1e p1eb vdd 0 tgate
xclear3 common top p1e p1eb vdd 0 tgate
xclear4 common top p1e p1eb vdd 0 tgate
xclear5 common top p1e p1eb vdd 0 tgate
xtransfer1 sum top p2e p2eb vdd 0 tgate
xtransfer2 sum top p2e p2eb vdd 0 tgate
xtransfer3 sum top p2e p2eb vdd 0 tgate
xtransfer4 sum top p2e p2eb vdd 0 tgate
xtransfer5 sum top p2e p2eb vdd 0 tgate

* sampling capacitor, 51 units like the integrating array
xsample1 top bottom cap_cmim w=5.77u l=5.77u
xsample2 top bottom cap_cmim w=5.77u l=5.77u
xsample3 top bottom cap_cmim w=5.77u l=5.77u
xsample4 top bottom cap_cmim w=5.77u l=5.77u
xsample5 top bottom cap_cmim w=5.77u l=5.77u
xsample6 top bottom cap_cmim w=5.77u l=5.77u
xsample7 top bottom cap_cmim w=5.77u l=5.77u
xsample8 top bottom cap_cmim w=5.77u l=5.77u
xsample9 top bottom cap_cmim w=5.77u l=5.77u
xsample10 top bottom cap_cmim w=5.77u l=5.77u
xsample11 top bottom cap_cmim w=5.77u l=5.77u
xsample12 top bottom cap_cmim w=5.77u l=5.77u
xsample13 top bottom cap_cmim w=5.77u l=5.77u
xsample14 top bottom cap_cmim w=5.77u l=5.77u
xsample15 top bottom cap_cmim w=5.77u l=5.77u
xsample16 top bottom cap_cmim w=5.77u l=5.77u
xsample17 top bottom cap_cmim w=5.77u l=5.77u
xsample18 top bottom cap_cmim w=5.77u l=5.77u
xsample19 top bottom cap_cmim w=5.77u l=5.77u
xsample20 top bottom cap_cmim w=5.77u l=5.77u
xsample21 top bottom cap_cmim w=5.77u l=5.77u
xsample22 top bottom cap_cmim w=5.77u l=5.77u
xsample23 top bottom cap_cmim w=5.77u l=5.77u
xsample24 top bottom cap_cmim w=5.77u l=5.77u
xsample25 top bottom cap_cmim w=5.77u l=5.77u
xsample26 top bottom cap_cmim w=5.77u l=5.77u
xsample27 top bottom cap_cmim w=5.77u l=5.77u
xsample28 top bottom cap_cmim w=5.77u l=5.77u
xsample29 top bottom cap_cmim w=5.77u l=5.77u
xsample30 top bottom cap_cmim w=5.77u l=5.77u
xsample31 top bottom cap_cmim w=5.77u l=5.77u
xsample32 top bottom cap_cmim w=5.77u l=5.77u
xsample33 top bottom cap_cmim w=5.77u l=5.77u
xsample34 top bottom cap_cmim w=5.77u l=5.77u
xsample35 top bottom cap_cmim w=5.77u l=5.77u
xsample36 top bottom cap_cmim w=5.77u l=5.77u
xsample37 top bottom cap_cmim w=5.77u l=5.77u
xsample38 top bottom cap_cmim w=5.77u l=5.77u
xsample39 top bottom cap_cmim w=5.77u l=5.77u
xsample40 top bottom cap_cmim w=5.77u l=5.77u
xsample41 top bottom cap_cmim w=5.77u l=5.77u
xsample42 top bottom cap_cmim w=5.77u l=5.77u
xsample43 top bottom cap_cmim w=5.77u l=5.77u
xsample44 top bottom cap_cmim w=5.77u l=5.77u
xsample45 top bottom cap_cmim w=5.77u l=5.77u
xsample46 top bottom cap_cmim w=5.77u l=5.77u
xsample47 top bottom cap_cmim w=5.77u l=5.77u
xsample48 top bottom cap_cmim w=5.77u l=5.77u
xsample49 top bottom cap_cmim w=5.77u l=5.77u
xsample50 top bottom cap_cmim w=5.77u l=5.77u
xsample51 top bottom cap_cmim w=5.77u l=5.77u

* Filter branches that the second OTA drives, as loads. Their top plates sit on a
* virtual ground or on VCM in the filter, so they are held at the reference here.
xdamping_out damping_bottom out p2 p2b vdd 0 tgate
xdamping_clear damping_bottom reference p1 p1b vdd 0 tgate
xdamping1 reference damping_bottom cap_cmim w=5.77u l=5.77u
xdamping2 reference damping_bottom cap_cmim w=5.77u l=5.77u
xdamping3 reference damping_bottom cap_cmim w=5.77u l=5.77u
xdamping4 reference damping_bottom cap_cmim w=5.77u l=5.77u
xdamping5 reference damping_bottom cap_cmim w=5.77u l=5.77u
xdamping6 reference damping_bottom cap_cmim w=5.77u l=5.77u
xdamping7 reference damping_bottom cap_cmim w=5.77u l=5.77u
xdamping8 reference damping_bottom cap_cmim w=5.77u l=5.77u
xdamping9 reference damping_bottom cap_cmim w=5.77u l=5.77u
xdamping10 reference damping_bottom cap_cmim w=5.77u l=5.77u
xfeedback_out feedback_bottom out p1 p1b vdd 0 tgate
xfeedback_clear feedback_bottom reference p2 p2b vdd 0 tgate
xfeedback1 reference feedback_bottom cap_cmim w=5.77u l=5.77u
xfeedback2 reference feedback_bottom cap_cmim w=5.77u l=5.77u
xfeedback3 reference feedback_bottom cap_cmim w=5.77u l=5.77u
xfeedback4 reference feedback_bottom cap_cmim w=5.77u l=5.77u
xfeedback5 reference feedback_bottom cap_cmim w=5.77u l=5.77u

* fixed output load of the filter, 34 units, the sizer's count as in the top level
xfixed1 out 0 cap_cmim w=5.77u l=5.77u
xfixed2 out 0 cap_cmim w=5.77u l=5.77u
xfixed3 out 0 cap_cmim w=5.77u l=5.77u
xfixed4 out 0 cap_cmim w=5.77u l=5.77u
xfixed5 out 0 cap_cmim w=5.77u l=5.77u
xfixed6 out 0 cap_cmim w=5.77u l=5.77u
xfixed7 out 0 cap_cmim w=5.77u l=5.77u
xfixed8 out 0 cap_cmim w=5.77u l=5.77u
xfixed9 out 0 cap_cmim w=5.77u l=5.77u
xfixed10 out 0 cap_cmim w=5.77u l=5.77u
xfixed11 out 0 cap_cmim w=5.77u l=5.77u
xfixed12 out 0 cap_cmim w=5.77u l=5.77u
xfixed13 out 0 cap_cmim w=5.77u l=5.77u
xfixed14 out 0 cap_cmim w=5.77u l=5.77u
xfixed15 out 0 cap_cmim w=5.77u l=5.77u
xfixed16 out 0 cap_cmim w=5.77u l=5.77u
xfixed17 out 0 cap_cmim w=5.77u l=5.77u
xfixed18 out 0 cap_cmim w=5.77u l=5.77u
xfixed19 out 0 cap_cmim w=5.77u l=5.77u
xfixed20 out 0 cap_cmim w=5.77u l=5.77u
xfixed21 out 0 cap_cmim w=5.77u l=5.77u
xfixed22 out 0 cap_cmim w=5.77u l=5.77u
xfixed23 out 0 cap_cmim w=5.77u l=5.77u
xfixed24 out 0 cap_cmim w=5.77u l=5.77u
xfixed25 out 0 cap_cmim w=5.77u l=5.77u
xfixed26 out 0 cap_cmim w=5.77u l=5.77u
xfixed27 out 0 cap_cmim w=5.77u l=5.77u
xfixed28 out 0 cap_cmim w=5.77u l=5.77u
xfixed29 out 0 cap_cmim w=5.77u l=5.77u
xfixed30 out 0 cap_cmim w=5.77u l=5.77u
xfixed31 out 0 cap_cmim w=5.77u l=5.77u
xfixed32 out 0 cap_cmim w=5.77u l=5.77u
xfixed33 out 0 cap_cmim w=5.77u l=5.77u
xfixed34 out 0 cap_cmim w=5.77u l=5.77u

* SAR input, 2 pF
xsar1 out 0 cap_cmim w=5.77u l=5.77u
xsar2 out 0 cap_cmim w=5.77u l=5.77u
xsar3 out 0 cap_cmim w=5.77u l=5.77u
xsar4 out 0 cap_cmim w=5.77u l=5.77u
xsar5 out 0 cap_cmim w=5.77u l=5.77u
xsar6 out 0 cap_cmim w=5.77u l=5.77u
xsar7 out 0 cap_cmim w=5.77u l=5.77u
xsar8 out 0 cap_cmim w=5.77u l=5.77u
xsar9 out 0 cap_cmim w=5.77u l=5.77u
xsar10 out 0 cap_cmim w=5.77u l=5.77u
xsar11 out 0 cap_cmim w=5.77u l=5.77u
xsar12 out 0 cap_cmim w=5.77u l=5.77u
xsar13 out 0 cap_cmim w=5.77u l=5.77u
xsar14 out 0 cap_cmim w=5.77u l=5.77u
xsar15 out 0 cap_cmim w=5.77u l=5.77u
xsar16 out 0 cap_cmim w=5.77u l=5.77u
xsar17 out 0 cap_cmim w=5.77u l=5.77u
xsar18 out 0 cap_cmim w=5.77u l=5.77u
xsar19 out 0 cap_cmim w=5.77u l=5.77u
xsar20 out 0 cap_cmim w=5.77u l=5.77u
xsar21 out 0 cap_cmim w=5.77u l=5.77u
xsar22 out 0 cap_cmim w=5.77u l=5.77u
xsar23 out 0 cap_cmim w=5.77u l=5.77u
xsar24 out 0 cap_cmim w=5.77u l=5.77u
xsar25 out 0 cap_cmim w=5.77u l=5.77u
xsar26 out 0 cap_cmim w=5.77u l=5.77u
xsar27 out 0 cap_cmim w=5.77u l=5.77u
xsar28 out 0 cap_cmim w=5.77u l=5.77u
xsar29 out 0 cap_cmim w=5.77u l=5.77u
xsar30 out 0 cap_cmim w=5.77u l=5.77u
xsar31 out 0 cap_cmim w=5.77u l=5.77u
xsar32 out 0 cap_cmim w=5.77u l=5.77u
xsar33 out 0 cap_cmim w=5.77u l=5.77u
xsar34 out 0 cap_cmim w=5.77u l=5.77u
xsar35 out 0 cap_cmim w=5.77u l=5.77u
xsar36 out 0 cap_cmim w=5.77u l=5.77u
xsar37 out 0 cap_cmim w=5.77u l=5.77u
xsar38 out 0 cap_cmim w=5.77u l=5.77u
xsar39 out 0 cap_cmim w=5.77u l=5.77u
xsar40 out 0 cap_cmim w=5.77u l=5.77u

* Start at the low output level with the summing node at VCM. Newton fails on the clock
* generator's chains and latch from a flat start, so its outputs are also held at their
* phase 1 levels (clk starts high) for the operating point and released at the first step.
.ic v(out)={vcm - 0.5} v(sum)={vcm}
.ic v(p1)={vdd} v(p1b)=0 v(p1e)={vdd} v(p1eb)=0 v(p2)=0 v(p2b)={vdd} v(p2e)=0 v(p2eb)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(p2) v(out)

echo settle: transient of 2.65 us, two held integration phases
tran 0.1n 2650n 0 1n
wrdata settle.txt v(p2) v(out)
echo settle: waveforms written to settle.txt
rusage
.endc
.end
