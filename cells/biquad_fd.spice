* Fully differential biquad top level
.subckt biquad_fd_network vinp vinn vcm clk ibias sum1p sum1n v1p v1n sum2p sum2n voutp voutn ctrl1 ctrl2
+ vbn vbnc vbp vbpc vref vdd vss

* bias, common-mode reference and clock phases
xbias ibias vbn vbnc vbp vbpc vref vdd vss bias_fd
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clkgen

* common-mode feedback of each OTA, 4 switches on each late phase
xcmfb1 v1p v1n ctrl1 vcm vref p1 p1b p2 p2b vdd vss cmfb
xcmfb2 voutp voutn ctrl2 vcm vref p1 p1b p2 p2b vdd vss cmfb

* Each side is the single-ended network with its own phasing. The p side integrates into each OTA's
* inn, whose array closes on outp, so vinp reaches voutp as vin reaches vout in the single-ended filter
* and the filter is non-inverting differentially. Top plates switch on the early phases (p1e, p2e).

* p side input: samples vinp on phase 2, integrates into sum1p on phase 1
xinput_vin_p input_bottom_p vinp p2 p2b vdd vss tgate
xinput_vcm_p input_bottom_p vcm p1 p1b vdd vss tgate

* p side feedback: takes voutp into sum1p on phase 1, inverting, and is cleared on phase 2
xfeedback_vout_p feedback_bottom_p voutp p1 p1b vdd vss tgate
xfeedback_vcm_p feedback_bottom_p vcm p2 p2b vdd vss tgate

* p side top plate of input and feedback, 10 units, within one tgate's rating
xfirst_top_vcm_p first_top_p vcm p2e p2eb vdd vss tgate
xfirst_top_sum_p first_top_p sum1p p1e p1eb vdd vss tgate

* p side coupling: samples v1p on phase 1, integrates into sum2p on phase 2
xcoupling_v1_p coupling_bottom_p v1p p1 p1b vdd vss tgate
xcoupling_vcm_p coupling_bottom_p vcm p2 p2b vdd vss tgate

* p side damping: takes voutp into sum2p on phase 2, inverting, and is cleared on phase 1
xdamping_vout_p damping_bottom_p voutp p2 p2b vdd vss tgate
xdamping_vcm_p damping_bottom_p vcm p1 p1b vdd vss tgate

* p side top plate of coupling and damping, 19 units, two switches each to keep Ron C under 2 ns
xsecond_top_vcm1_p second_top_p vcm p1e p1eb vdd vss tgate
xsecond_top_vcm2_p second_top_p vcm p1e p1eb vdd vss tgate
xsecond_top_sum1_p second_top_p sum2p p2e p2eb vdd vss tgate
xsecond_top_sum2_p second_top_p sum2p p2e p2eb vdd vss tgate

* n side input
xinput_vin_n input_bottom_n vinn p2 p2b vdd vss tgate
xinput_vcm_n input_bottom_n vcm p1 p1b vdd vss tgate

* n side feedback
xfeedback_vout_n feedback_bottom_n voutn p1 p1b vdd vss tgate
xfeedback_vcm_n feedback_bottom_n vcm p2 p2b vdd vss tgate

* n side top plate of input and feedback
xfirst_top_vcm_n first_top_n vcm p2e p2eb vdd vss tgate
xfirst_top_sum_n first_top_n sum1n p1e p1eb vdd vss tgate

* n side coupling
xcoupling_v1_n coupling_bottom_n v1n p1 p1b vdd vss tgate
xcoupling_vcm_n coupling_bottom_n vcm p2 p2b vdd vss tgate

* n side damping
xdamping_vout_n damping_bottom_n voutn p2 p2b vdd vss tgate
xdamping_vcm_n damping_bottom_n vcm p1 p1b vdd vss tgate

* n side top plate of coupling and damping
xsecond_top_vcm1_n second_top_n vcm p1e p1eb vdd vss tgate
xsecond_top_vcm2_n second_top_n vcm p1e p1eb vdd vss tgate
xsecond_top_sum1_n second_top_n sum2n p2e p2eb vdd vss tgate
xsecond_top_sum2_n second_top_n sum2n p2e p2eb vdd vss tgate

* These stand for the wiring between the blocks until the filter is drawn, as in the single-ended filter.
xwire_sum1p sum1p vss cparasitic c=20f
xwire_sum1n sum1n vss cparasitic c=20f
xwire_sum2p sum2p vss cparasitic c=20f
xwire_sum2n sum2n vss cparasitic c=20f
xwire_v1p v1p vss cparasitic c=30f
xwire_v1n v1n vss cparasitic c=30f
xwire_voutp voutp vss cparasitic c=30f
xwire_voutn voutn vss cparasitic c=30f
xwire_first_top_p first_top_p vss cparasitic c=10f
xwire_first_top_n first_top_n vss cparasitic c=10f
xwire_second_top_p second_top_p vss cparasitic c=10f
xwire_second_top_n second_top_n vss cparasitic c=10f
xwire_input_p input_bottom_p vss cparasitic c=10f
xwire_input_n input_bottom_n vss cparasitic c=10f
xwire_feedback_p feedback_bottom_p vss cparasitic c=10f
xwire_feedback_n feedback_bottom_n vss cparasitic c=10f
xwire_coupling_p coupling_bottom_p vss cparasitic c=10f
xwire_coupling_n coupling_bottom_n vss cparasitic c=10f
xwire_damping_p damping_bottom_p vss cparasitic c=10f
xwire_damping_n damping_bottom_n vss cparasitic c=10f
* ctrl runs from each CMFB to the sinks' gates of its OTA, vref from the bias to both CMFBs
xwire_ctrl1 ctrl1 vss cparasitic c=10f
xwire_ctrl2 ctrl2 vss cparasitic c=10f
xwire_vref vref vss cparasitic c=20f

* Unit capacitors typed by python3 filter/type_units_fd.py, top plate first
* p side input, 5 units, equal to the feedback for a DC gain of one
xinput_p1 first_top_p input_bottom_p cap_cmim w=5.77u l=5.77u
xinput_p2 first_top_p input_bottom_p cap_cmim w=5.77u l=5.77u
xinput_p3 first_top_p input_bottom_p cap_cmim w=5.77u l=5.77u
xinput_p4 first_top_p input_bottom_p cap_cmim w=5.77u l=5.77u
xinput_p5 first_top_p input_bottom_p cap_cmim w=5.77u l=5.77u
* p side feedback, 5 units, its product with the coupling sets f0
xfeedback_p1 first_top_p feedback_bottom_p cap_cmim w=5.77u l=5.77u
xfeedback_p2 first_top_p feedback_bottom_p cap_cmim w=5.77u l=5.77u
xfeedback_p3 first_top_p feedback_bottom_p cap_cmim w=5.77u l=5.77u
xfeedback_p4 first_top_p feedback_bottom_p cap_cmim w=5.77u l=5.77u
xfeedback_p5 first_top_p feedback_bottom_p cap_cmim w=5.77u l=5.77u
* p side coupling, 9 units, scaled so that v1 peaks near vout
xcoupling_p1 second_top_p coupling_bottom_p cap_cmim w=5.77u l=5.77u
xcoupling_p2 second_top_p coupling_bottom_p cap_cmim w=5.77u l=5.77u
xcoupling_p3 second_top_p coupling_bottom_p cap_cmim w=5.77u l=5.77u
xcoupling_p4 second_top_p coupling_bottom_p cap_cmim w=5.77u l=5.77u
xcoupling_p5 second_top_p coupling_bottom_p cap_cmim w=5.77u l=5.77u
xcoupling_p6 second_top_p coupling_bottom_p cap_cmim w=5.77u l=5.77u
xcoupling_p7 second_top_p coupling_bottom_p cap_cmim w=5.77u l=5.77u
xcoupling_p8 second_top_p coupling_bottom_p cap_cmim w=5.77u l=5.77u
xcoupling_p9 second_top_p coupling_bottom_p cap_cmim w=5.77u l=5.77u
* p side damping, 10 units, sets Q against the 51-unit array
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
* n side input, 5 units, equal to the feedback for a DC gain of one
xinput_n1 first_top_n input_bottom_n cap_cmim w=5.77u l=5.77u
xinput_n2 first_top_n input_bottom_n cap_cmim w=5.77u l=5.77u
xinput_n3 first_top_n input_bottom_n cap_cmim w=5.77u l=5.77u
xinput_n4 first_top_n input_bottom_n cap_cmim w=5.77u l=5.77u
xinput_n5 first_top_n input_bottom_n cap_cmim w=5.77u l=5.77u
* n side feedback, 5 units, its product with the coupling sets f0
xfeedback_n1 first_top_n feedback_bottom_n cap_cmim w=5.77u l=5.77u
xfeedback_n2 first_top_n feedback_bottom_n cap_cmim w=5.77u l=5.77u
xfeedback_n3 first_top_n feedback_bottom_n cap_cmim w=5.77u l=5.77u
xfeedback_n4 first_top_n feedback_bottom_n cap_cmim w=5.77u l=5.77u
xfeedback_n5 first_top_n feedback_bottom_n cap_cmim w=5.77u l=5.77u
* n side coupling, 9 units, scaled so that v1 peaks near vout
xcoupling_n1 second_top_n coupling_bottom_n cap_cmim w=5.77u l=5.77u
xcoupling_n2 second_top_n coupling_bottom_n cap_cmim w=5.77u l=5.77u
xcoupling_n3 second_top_n coupling_bottom_n cap_cmim w=5.77u l=5.77u
xcoupling_n4 second_top_n coupling_bottom_n cap_cmim w=5.77u l=5.77u
xcoupling_n5 second_top_n coupling_bottom_n cap_cmim w=5.77u l=5.77u
xcoupling_n6 second_top_n coupling_bottom_n cap_cmim w=5.77u l=5.77u
xcoupling_n7 second_top_n coupling_bottom_n cap_cmim w=5.77u l=5.77u
xcoupling_n8 second_top_n coupling_bottom_n cap_cmim w=5.77u l=5.77u
xcoupling_n9 second_top_n coupling_bottom_n cap_cmim w=5.77u l=5.77u
* n side damping, 10 units, sets Q against the 51-unit array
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
* v1p load, 34 units, the single-ended top level's count, for the first loop's margin with its branches open
xv1p_load1 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load2 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load3 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load4 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load5 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load6 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load7 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load8 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load9 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load10 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load11 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load12 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load13 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load14 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load15 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load16 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load17 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load18 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load19 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load20 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load21 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load22 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load23 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load24 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load25 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load26 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load27 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load28 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load29 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load30 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load31 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load32 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load33 v1p vss cap_cmim w=5.77u l=5.77u
xv1p_load34 v1p vss cap_cmim w=5.77u l=5.77u
* v1n load, 34 units, the single-ended top level's count, for the first loop's margin with its branches open
xv1n_load1 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load2 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load3 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load4 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load5 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load6 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load7 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load8 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load9 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load10 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load11 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load12 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load13 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load14 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load15 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load16 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load17 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load18 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load19 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load20 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load21 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load22 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load23 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load24 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load25 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load26 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load27 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load28 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load29 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load30 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load31 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load32 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load33 v1n vss cap_cmim w=5.77u l=5.77u
xv1n_load34 v1n vss cap_cmim w=5.77u l=5.77u
* voutp load, 34 units, the single-ended top level's count, for the second loop's margin without the SAR
xvoutp_load1 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load2 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load3 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load4 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load5 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load6 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load7 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load8 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load9 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load10 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load11 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load12 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load13 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load14 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load15 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load16 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load17 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load18 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load19 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load20 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load21 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load22 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load23 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load24 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load25 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load26 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load27 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load28 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load29 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load30 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load31 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load32 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load33 voutp vss cap_cmim w=5.77u l=5.77u
xvoutp_load34 voutp vss cap_cmim w=5.77u l=5.77u
* voutn load, 34 units, the single-ended top level's count, for the second loop's margin without the SAR
xvoutn_load1 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load2 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load3 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load4 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load5 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load6 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load7 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load8 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load9 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load10 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load11 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load12 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load13 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load14 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load15 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load16 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load17 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load18 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load19 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load20 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load21 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load22 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load23 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load24 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load25 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load26 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load27 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load28 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load29 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load30 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load31 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load32 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load33 voutn vss cap_cmim w=5.77u l=5.77u
xvoutn_load34 voutn vss cap_cmim w=5.77u l=5.77u
* vcm decoupling, 100 units, absorbs the charge that the bottom plates and the CMFBs return
xvcm_decoupling1 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling2 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling3 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling4 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling5 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling6 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling7 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling8 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling9 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling10 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling11 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling12 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling13 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling14 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling15 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling16 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling17 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling18 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling19 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling20 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling21 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling22 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling23 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling24 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling25 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling26 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling27 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling28 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling29 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling30 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling31 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling32 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling33 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling34 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling35 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling36 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling37 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling38 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling39 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling40 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling41 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling42 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling43 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling44 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling45 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling46 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling47 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling48 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling49 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling50 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling51 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling52 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling53 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling54 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling55 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling56 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling57 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling58 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling59 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling60 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling61 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling62 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling63 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling64 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling65 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling66 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling67 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling68 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling69 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling70 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling71 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling72 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling73 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling74 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling75 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling76 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling77 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling78 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling79 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling80 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling81 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling82 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling83 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling84 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling85 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling86 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling87 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling88 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling89 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling90 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling91 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling92 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling93 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling94 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling95 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling96 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling97 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling98 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling99 vcm vss cap_cmim w=5.77u l=5.77u
xvcm_decoupling100 vcm vss cap_cmim w=5.77u l=5.77u
* End of typed unit capacitors
.ends biquad_fd_network

.subckt biquad_fd vinp vinn voutp voutn vcm clk ibias vdd vss
xnetwork vinp vinn vcm clk ibias sum1p sum1n v1p v1n sum2p sum2n voutp voutn ctrl1 ctrl2
+ vbn vbnc vbp vbpc vref vdd vss biquad_fd_network

* v1 settles in phase 1, vout in phase 2, at whose end the SAR samples it
xota1 sum1n sum1p v1p v1n sum1p v1p sum1n v1n ctrl1 vbn vbnc vbp vbpc vdd vss ota_fd
xota2 sum2n sum2p voutp voutn sum2p voutp sum2n voutn ctrl2 vbn vbnc vbp vbpc vdd vss ota_fd
.ends biquad_fd
