Clock generator driving the filter's switches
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

* The far sides of the switches sit at their levels in the filter. The input and both OTA outputs are
* bench sources 0.5 V from VCM, and each summing node is a virtual ground at VCM.
rinput high_source vin 300
rfirst low_source v1 200
rsecond high_source vout 200
rsum1 common sum1 200
rsum2 common sum2 200

xdut clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen

* p1: the filter's 4 switches on phase 1
xinput_vcm input_bottom vcm p1 p1b vdd 0 tgate
xfeedback_vout feedback_bottom vout p1 p1b vdd 0 tgate
xcoupling_v1 coupling_bottom v1 p1 p1b vdd 0 tgate
xdamping_vcm damping_bottom vcm p1 p1b vdd 0 tgate

* p2: the filter's 4 switches on phase 2
xinput_vin input_bottom vin p2 p2b vdd 0 tgate
xfeedback_vcm feedback_bottom vcm p2 p2b vdd 0 tgate
xcoupling_vcm coupling_bottom vcm p2 p2b vdd 0 tgate
xdamping_vout damping_bottom vout p2 p2b vdd 0 tgate

* p1e: the filter's 3 top-plate switches on early phase 1
xfirst_top_sum first_top sum1 p1e p1eb vdd 0 tgate
xsecond_top_vcm1 second_top vcm p1e p1eb vdd 0 tgate
xsecond_top_vcm2 second_top vcm p1e p1eb vdd 0 tgate

* p2e: the filter's 3 top-plate switches on early phase 2
xfirst_top_vcm first_top vcm p2e p2eb vdd 0 tgate
xsecond_top_sum1 second_top sum2 p2e p2eb vdd 0 tgate
xsecond_top_sum2 second_top sum2 p2e p2eb vdd 0 tgate

* switched capacitors between the switches, as in the filter
xinput1 first_top input_bottom cap_cmim w=5.77u l=5.77u
xinput2 first_top input_bottom cap_cmim w=5.77u l=5.77u
xinput3 first_top input_bottom cap_cmim w=5.77u l=5.77u
xinput4 first_top input_bottom cap_cmim w=5.77u l=5.77u
xinput5 first_top input_bottom cap_cmim w=5.77u l=5.77u
xfeedback1 first_top feedback_bottom cap_cmim w=5.77u l=5.77u
xfeedback2 first_top feedback_bottom cap_cmim w=5.77u l=5.77u
xfeedback3 first_top feedback_bottom cap_cmim w=5.77u l=5.77u
xfeedback4 first_top feedback_bottom cap_cmim w=5.77u l=5.77u
xfeedback5 first_top feedback_bottom cap_cmim w=5.77u l=5.77u
xcoupling1 second_top coupling_bottom cap_cmim w=5.77u l=5.77u
xcoupling2 second_top coupling_bottom cap_cmim w=5.77u l=5.77u
xcoupling3 second_top coupling_bottom cap_cmim w=5.77u l=5.77u
xcoupling4 second_top coupling_bottom cap_cmim w=5.77u l=5.77u
xcoupling5 second_top coupling_bottom cap_cmim w=5.77u l=5.77u
xcoupling6 second_top coupling_bottom cap_cmim w=5.77u l=5.77u
xcoupling7 second_top coupling_bottom cap_cmim w=5.77u l=5.77u
xcoupling8 second_top coupling_bottom cap_cmim w=5.77u l=5.77u
xcoupling9 second_top coupling_bottom cap_cmim w=5.77u l=5.77u
xdamping1 second_top damping_bottom cap_cmim w=5.77u l=5.77u
xdamping2 second_top damping_bottom cap_cmim w=5.77u l=5.77u
xdamping3 second_top damping_bottom cap_cmim w=5.77u l=5.77u
xdamping4 second_top damping_bottom cap_cmim w=5.77u l=5.77u
xdamping5 second_top damping_bottom cap_cmim w=5.77u l=5.77u
xdamping6 second_top damping_bottom cap_cmim w=5.77u l=5.77u
xdamping7 second_top damping_bottom cap_cmim w=5.77u l=5.77u
xdamping8 second_top damping_bottom cap_cmim w=5.77u l=5.77u
xdamping9 second_top damping_bottom cap_cmim w=5.77u l=5.77u
xdamping10 second_top damping_bottom cap_cmim w=5.77u l=5.77u

* wiring of the switched nodes, as estimated in the filter
xwire_first_top first_top 0 cparasitic c=10f
xwire_second_top second_top 0 cparasitic c=10f
xwire_input input_bottom 0 cparasitic c=10f
xwire_feedback feedback_bottom 0 cparasitic c=10f
xwire_coupling coupling_bottom 0 cparasitic c=10f
xwire_damping damping_bottom 0 cparasitic c=10f

* The phase nets run past every switch of the filter, about 300 um of Metal2 each.
xwire_p1 p1 0 cparasitic c=30f
xwire_p1b p1b 0 cparasitic c=30f
xwire_p1e p1e 0 cparasitic c=30f
xwire_p1eb p1eb 0 cparasitic c=30f
xwire_p2 p2 0 cparasitic c=30f
xwire_p2b p2b 0 cparasitic c=30f
xwire_p2e p2e 0 cparasitic c=30f
xwire_p2eb p2eb 0 cparasitic c=30f

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb)

* Every source is at zero at t=0, so Newton finds the operating point directly. Turn off ngspice's
* fallback to a pseudo-transient, so that an operating point that Newton does not find fails the
* run instead of leaving the latch's state to chance.
optran 1 1 1 0 1u 0
echo clkgen: supply ramp of 1 us, then 15 clock periods
tran 0.5n 4u
wrdata clkgen.txt v(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb)
echo clkgen: waveforms written to clkgen.txt
rusage time traniter accept rejected
.endc
.end
