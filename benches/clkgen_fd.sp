Clock generator driving the fully differential filter's switches
.param ramp=1u

* supply, ramped from zero as a board presents it
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* The board's clock buffer and references sit on the same rail, so each bench source follows the supply's ramp.
vshape shape 0 pwl(0 0 {ramp} 1)
vpulse pulse 0 pulse(0 1 100n 2.5n 2.5n 97.5n 200n)
bclock clock 0 v = v(vdd) * v(pulse)
rclock clock clk 100
bcommon common 0 v = {vcm} * v(shape)
rcommon common vcm 200
* ngspice strips the braces of a parameter expression in a B source without grouping it, so each
* level is bracketed: {vcm + 0.5} * v(shape) alone reads vcm + 0.5 * v(shape), which holds the
* switches' far sides at vcm before the supply rises.
bhigh high_source 0 v = ({vcm + 0.5}) * v(shape)
blow low_source 0 v = ({vcm - 0.5}) * v(shape)
breference reference_source 0 v = 0.8 * v(shape)

* The far sides of the switches sit at their levels in the filter. The inputs and the OTA outputs are
* bench sources 0.5 V from vcm, each summing node is a virtual ground at vcm, and vref and each ctrl
* sit near the sinks' gate voltage.
rinput_p high_source vinp 300
rinput_n low_source vinn 300
rfirst_p low_source v1p 200
rfirst_n high_source v1n 200
rsecond_p high_source voutp 200
rsecond_n low_source voutn 200
rsum1p common sum1p 200
rsum1n common sum1n 200
rsum2p common sum2p 200
rsum2n common sum2n 200
rvref reference_source vref 200
rctrl1 reference_source ctrl1 200
rctrl2 reference_source ctrl2 200

xdut clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen

* both common-mode feedback cells, 4 switches each on p1 and on p2
xcmfb1 v1p v1n ctrl1 vcm vref p1 p1b p2 p2b vdd 0 cmfb
xcmfb2 voutp voutn ctrl2 vcm vref p1 p1b p2 p2b vdd 0 cmfb

* p side: the filter's 4 switches on phase 1
xinput_vcm_p input_bottom_p vcm p1 p1b vdd 0 tgate
xfeedback_vout_p feedback_bottom_p voutp p1 p1b vdd 0 tgate
xcoupling_v1_p coupling_bottom_p v1p p1 p1b vdd 0 tgate
xdamping_vcm_p damping_bottom_p vcm p1 p1b vdd 0 tgate

* p side: the filter's 4 switches on phase 2
xinput_vin_p input_bottom_p vinp p2 p2b vdd 0 tgate
xfeedback_vcm_p feedback_bottom_p vcm p2 p2b vdd 0 tgate
xcoupling_vcm_p coupling_bottom_p vcm p2 p2b vdd 0 tgate
xdamping_vout_p damping_bottom_p voutp p2 p2b vdd 0 tgate

* p side: the filter's 3 top-plate switches on early phase 1
xfirst_top_sum_p first_top_p sum1p p1e p1eb vdd 0 tgate
xsecond_top_vcm1_p second_top_p vcm p1e p1eb vdd 0 tgate
xsecond_top_vcm2_p second_top_p vcm p1e p1eb vdd 0 tgate

* p side: the filter's 3 top-plate switches on early phase 2
xfirst_top_vcm_p first_top_p vcm p2e p2eb vdd 0 tgate
xsecond_top_sum1_p second_top_p sum2p p2e p2eb vdd 0 tgate
xsecond_top_sum2_p second_top_p sum2p p2e p2eb vdd 0 tgate

* p side: switched capacitors between the switches, as in the filter
xinput_p1 first_top_p input_bottom_p cap_cmim w=5.77u l=5.77u
xinput_p2 first_top_p input_bottom_p cap_cmim w=5.77u l=5.77u
xinput_p3 first_top_p input_bottom_p cap_cmim w=5.77u l=5.77u
xinput_p4 first_top_p input_bottom_p cap_cmim w=5.77u l=5.77u
xinput_p5 first_top_p input_bottom_p cap_cmim w=5.77u l=5.77u
xfeedback_p1 first_top_p feedback_bottom_p cap_cmim w=5.77u l=5.77u
xfeedback_p2 first_top_p feedback_bottom_p cap_cmim w=5.77u l=5.77u
xfeedback_p3 first_top_p feedback_bottom_p cap_cmim w=5.77u l=5.77u
xfeedback_p4 first_top_p feedback_bottom_p cap_cmim w=5.77u l=5.77u
xfeedback_p5 first_top_p feedback_bottom_p cap_cmim w=5.77u l=5.77u
xcoupling_p1 second_top_p coupling_bottom_p cap_cmim w=5.77u l=5.77u
xcoupling_p2 second_top_p coupling_bottom_p cap_cmim w=5.77u l=5.77u
xcoupling_p3 second_top_p coupling_bottom_p cap_cmim w=5.77u l=5.77u
xcoupling_p4 second_top_p coupling_bottom_p cap_cmim w=5.77u l=5.77u
xcoupling_p5 second_top_p coupling_bottom_p cap_cmim w=5.77u l=5.77u
xcoupling_p6 second_top_p coupling_bottom_p cap_cmim w=5.77u l=5.77u
xcoupling_p7 second_top_p coupling_bottom_p cap_cmim w=5.77u l=5.77u
xcoupling_p8 second_top_p coupling_bottom_p cap_cmim w=5.77u l=5.77u
xcoupling_p9 second_top_p coupling_bottom_p cap_cmim w=5.77u l=5.77u
xdamping_p1 second_top_p damping_bottom_p cap_cmim w=5.77u l=5.77u
xdamping_p2 second_top_p damping_bottom_p cap_cmim w=5.77u l=5.77u
xdamping_p3 second_top_p damping_bottom_p cap_cmim w=5.77u l=5.77u
xdamping_p4 second_top_p damping_bottom_p cap_cmim w=5.77u l=5.77u
xdamping_p5 second_top_p damping_bottom_p cap_cmim w=5.77u l=5.77u
xdamping_p6 second_top_p damping_bottom_p cap_cmim w=5.77u l=5.77u
xdamping_p7 second_top_p damping_bottom_p cap_cmim w=5.77u l=5.77u
xdamping_p8 second_top_p damping_bottom_p cap_cmim w=5.77u l=5.77u
xdamping_p9 second_top_p damping_bottom_p cap_cmim w=5.77u l=5.77u
xdamping_p10 second_top_p damping_bottom_p cap_cmim w=5.77u l=5.77u

* p side: wiring of the switched nodes, as estimated in the filter
xwire_first_top_p first_top_p 0 cparasitic c=10f
xwire_second_top_p second_top_p 0 cparasitic c=10f
xwire_input_p input_bottom_p 0 cparasitic c=10f
xwire_feedback_p feedback_bottom_p 0 cparasitic c=10f
xwire_coupling_p coupling_bottom_p 0 cparasitic c=10f
xwire_damping_p damping_bottom_p 0 cparasitic c=10f

* n side: the filter's 4 switches on phase 1
xinput_vcm_n input_bottom_n vcm p1 p1b vdd 0 tgate
xfeedback_vout_n feedback_bottom_n voutn p1 p1b vdd 0 tgate
xcoupling_v1_n coupling_bottom_n v1n p1 p1b vdd 0 tgate
xdamping_vcm_n damping_bottom_n vcm p1 p1b vdd 0 tgate

* n side: the filter's 4 switches on phase 2
xinput_vin_n input_bottom_n vinn p2 p2b vdd 0 tgate
xfeedback_vcm_n feedback_bottom_n vcm p2 p2b vdd 0 tgate
xcoupling_vcm_n coupling_bottom_n vcm p2 p2b vdd 0 tgate
xdamping_vout_n damping_bottom_n voutn p2 p2b vdd 0 tgate

* n side: the filter's 3 top-plate switches on early phase 1
xfirst_top_sum_n first_top_n sum1n p1e p1eb vdd 0 tgate
xsecond_top_vcm1_n second_top_n vcm p1e p1eb vdd 0 tgate
xsecond_top_vcm2_n second_top_n vcm p1e p1eb vdd 0 tgate

* n side: the filter's 3 top-plate switches on early phase 2
xfirst_top_vcm_n first_top_n vcm p2e p2eb vdd 0 tgate
xsecond_top_sum1_n second_top_n sum2n p2e p2eb vdd 0 tgate
xsecond_top_sum2_n second_top_n sum2n p2e p2eb vdd 0 tgate

* n side: switched capacitors between the switches, as in the filter
xinput_n1 first_top_n input_bottom_n cap_cmim w=5.77u l=5.77u
xinput_n2 first_top_n input_bottom_n cap_cmim w=5.77u l=5.77u
xinput_n3 first_top_n input_bottom_n cap_cmim w=5.77u l=5.77u
xinput_n4 first_top_n input_bottom_n cap_cmim w=5.77u l=5.77u
xinput_n5 first_top_n input_bottom_n cap_cmim w=5.77u l=5.77u
xfeedback_n1 first_top_n feedback_bottom_n cap_cmim w=5.77u l=5.77u
xfeedback_n2 first_top_n feedback_bottom_n cap_cmim w=5.77u l=5.77u
xfeedback_n3 first_top_n feedback_bottom_n cap_cmim w=5.77u l=5.77u
xfeedback_n4 first_top_n feedback_bottom_n cap_cmim w=5.77u l=5.77u
xfeedback_n5 first_top_n feedback_bottom_n cap_cmim w=5.77u l=5.77u
xcoupling_n1 second_top_n coupling_bottom_n cap_cmim w=5.77u l=5.77u
xcoupling_n2 second_top_n coupling_bottom_n cap_cmim w=5.77u l=5.77u
xcoupling_n3 second_top_n coupling_bottom_n cap_cmim w=5.77u l=5.77u
xcoupling_n4 second_top_n coupling_bottom_n cap_cmim w=5.77u l=5.77u
xcoupling_n5 second_top_n coupling_bottom_n cap_cmim w=5.77u l=5.77u
xcoupling_n6 second_top_n coupling_bottom_n cap_cmim w=5.77u l=5.77u
xcoupling_n7 second_top_n coupling_bottom_n cap_cmim w=5.77u l=5.77u
xcoupling_n8 second_top_n coupling_bottom_n cap_cmim w=5.77u l=5.77u
xcoupling_n9 second_top_n coupling_bottom_n cap_cmim w=5.77u l=5.77u
xdamping_n1 second_top_n damping_bottom_n cap_cmim w=5.77u l=5.77u
xdamping_n2 second_top_n damping_bottom_n cap_cmim w=5.77u l=5.77u
xdamping_n3 second_top_n damping_bottom_n cap_cmim w=5.77u l=5.77u
xdamping_n4 second_top_n damping_bottom_n cap_cmim w=5.77u l=5.77u
xdamping_n5 second_top_n damping_bottom_n cap_cmim w=5.77u l=5.77u
xdamping_n6 second_top_n damping_bottom_n cap_cmim w=5.77u l=5.77u
xdamping_n7 second_top_n damping_bottom_n cap_cmim w=5.77u l=5.77u
xdamping_n8 second_top_n damping_bottom_n cap_cmim w=5.77u l=5.77u
xdamping_n9 second_top_n damping_bottom_n cap_cmim w=5.77u l=5.77u
xdamping_n10 second_top_n damping_bottom_n cap_cmim w=5.77u l=5.77u

* n side: wiring of the switched nodes, as estimated in the filter
xwire_first_top_n first_top_n 0 cparasitic c=10f
xwire_second_top_n second_top_n 0 cparasitic c=10f
xwire_input_n input_bottom_n 0 cparasitic c=10f
xwire_feedback_n feedback_bottom_n 0 cparasitic c=10f
xwire_coupling_n coupling_bottom_n 0 cparasitic c=10f
xwire_damping_n damping_bottom_n 0 cparasitic c=10f

* The phase nets run past both sides' switches and both CMFBs, about 500 um of Metal2 each.
xwire_p1 p1 0 cparasitic c=50f
xwire_p1b p1b 0 cparasitic c=50f
xwire_p1e p1e 0 cparasitic c=50f
xwire_p1eb p1eb 0 cparasitic c=50f
xwire_p2 p2 0 cparasitic c=50f
xwire_p2b p2b 0 cparasitic c=50f
xwire_p2e p2e 0 cparasitic c=50f
xwire_p2eb p2eb 0 cparasitic c=50f

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb)

* Every source is at zero at t=0, so Newton finds the operating point directly. Turn off ngspice's
* fallback to a pseudo-transient, so that an operating point that Newton does not find fails the
* run instead of leaving the latch's state to chance.
optran 1 1 1 0 1u 0
echo clkgen_fd: supply ramp of 1 us, then 15 clock periods
tran 0.5n 4u
wrdata clkgen.txt v(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb)
echo clkgen_fd: waveforms written to clkgen.txt
rusage time traniter accept rejected
.endc
.end
