* Biquad top level
.subckt biquad_network vin vcm clk ibias sum1 v1 sum2 vout vbn vbnc vbp vbpc vdd vss

* bias and clock phases
xbias ibias vbn vbnc vbp vbpc vdd vss bias
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clkgen

* Phase 1 follows clk high, delayed by clkgen, and ends a few ns after clk falls. Every top plate is
* switched on the early phases (p1e, p2e), so it is isolated before its bottom plate lets go, and the
* bottom plate's switch charge never reaches an integrator.

* input: samples vin on phase 2, integrates into sum1 on phase 1
xinput_vin input_bottom vin p2 p2b vdd vss tgate
xinput_vcm input_bottom vcm p1 p1b vdd vss tgate

* feedback: takes vout into sum1 on phase 1, inverting, and is cleared on phase 2
xfeedback_vout feedback_bottom vout p1 p1b vdd vss tgate
xfeedback_vcm feedback_bottom vcm p2 p2b vdd vss tgate

* top plate of input and feedback, 10 units, within one tgate's rating
xfirst_top_vcm first_top vcm p2e p2eb vdd vss tgate
xfirst_top_sum first_top sum1 p1e p1eb vdd vss tgate

* coupling: samples v1 on phase 1, integrates into sum2 on phase 2
xcoupling_v1 coupling_bottom v1 p1 p1b vdd vss tgate
xcoupling_vcm coupling_bottom vcm p2 p2b vdd vss tgate

* damping: takes vout into sum2 on phase 2, inverting, and is cleared on phase 1
xdamping_vout damping_bottom vout p2 p2b vdd vss tgate
xdamping_vcm damping_bottom vcm p1 p1b vdd vss tgate

* top plate of coupling and damping, 19 units, two switches each to keep Ron C under 2 ns
xsecond_top_vcm1 second_top vcm p1e p1eb vdd vss tgate
xsecond_top_vcm2 second_top vcm p1e p1eb vdd vss tgate
xsecond_top_sum1 second_top sum2 p2e p2eb vdd vss tgate
xsecond_top_sum2 second_top sum2 p2e p2eb vdd vss tgate

* These stand for the wiring between the blocks until the filter is drawn.
xwire_sum1 sum1 vss cparasitic c=20f
xwire_sum2 sum2 vss cparasitic c=20f
xwire_v1 v1 vss cparasitic c=30f
xwire_vout vout vss cparasitic c=30f
xwire_first_top first_top vss cparasitic c=10f
xwire_second_top second_top vss cparasitic c=10f
xwire_input input_bottom vss cparasitic c=10f
xwire_feedback feedback_bottom vss cparasitic c=10f
xwire_coupling coupling_bottom vss cparasitic c=10f
xwire_damping damping_bottom vss cparasitic c=10f

* Unit capacitors typed by python3 filter/type_units.py, top plate first
* input, 5 units, equal to the feedback for a DC gain of one
xinput1 first_top input_bottom cap_cmim w=5.77u l=5.77u
xinput2 first_top input_bottom cap_cmim w=5.77u l=5.77u
xinput3 first_top input_bottom cap_cmim w=5.77u l=5.77u
xinput4 first_top input_bottom cap_cmim w=5.77u l=5.77u
xinput5 first_top input_bottom cap_cmim w=5.77u l=5.77u
* feedback, 5 units, its product with the coupling sets f0
xfeedback1 first_top feedback_bottom cap_cmim w=5.77u l=5.77u
xfeedback2 first_top feedback_bottom cap_cmim w=5.77u l=5.77u
xfeedback3 first_top feedback_bottom cap_cmim w=5.77u l=5.77u
xfeedback4 first_top feedback_bottom cap_cmim w=5.77u l=5.77u
xfeedback5 first_top feedback_bottom cap_cmim w=5.77u l=5.77u
* coupling, 9 units, scaled so that v1 peaks near vout
xcoupling1 second_top coupling_bottom cap_cmim w=5.77u l=5.77u
xcoupling2 second_top coupling_bottom cap_cmim w=5.77u l=5.77u
xcoupling3 second_top coupling_bottom cap_cmim w=5.77u l=5.77u
xcoupling4 second_top coupling_bottom cap_cmim w=5.77u l=5.77u
xcoupling5 second_top coupling_bottom cap_cmim w=5.77u l=5.77u
xcoupling6 second_top coupling_bottom cap_cmim w=5.77u l=5.77u
xcoupling7 second_top coupling_bottom cap_cmim w=5.77u l=5.77u
xcoupling8 second_top coupling_bottom cap_cmim w=5.77u l=5.77u
xcoupling9 second_top coupling_bottom cap_cmim w=5.77u l=5.77u
* damping, 10 units, sets Q against the 51-unit array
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
* v1 load, 34 units, the sizer's count for the first loop's margin with its branches open
xv1_load1 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load2 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load3 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load4 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load5 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load6 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load7 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load8 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load9 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load10 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load11 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load12 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load13 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load14 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load15 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load16 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load17 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load18 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load19 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load20 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load21 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load22 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load23 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load24 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load25 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load26 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load27 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load28 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load29 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load30 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load31 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load32 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load33 v1 vss cap_cmim w=5.77u l=5.77u
xv1_load34 v1 vss cap_cmim w=5.77u l=5.77u
* vout load, 34 units, the sizer's count for the second loop's margin without the SAR
xvout_load1 vout vss cap_cmim w=5.77u l=5.77u
xvout_load2 vout vss cap_cmim w=5.77u l=5.77u
xvout_load3 vout vss cap_cmim w=5.77u l=5.77u
xvout_load4 vout vss cap_cmim w=5.77u l=5.77u
xvout_load5 vout vss cap_cmim w=5.77u l=5.77u
xvout_load6 vout vss cap_cmim w=5.77u l=5.77u
xvout_load7 vout vss cap_cmim w=5.77u l=5.77u
xvout_load8 vout vss cap_cmim w=5.77u l=5.77u
xvout_load9 vout vss cap_cmim w=5.77u l=5.77u
xvout_load10 vout vss cap_cmim w=5.77u l=5.77u
xvout_load11 vout vss cap_cmim w=5.77u l=5.77u
xvout_load12 vout vss cap_cmim w=5.77u l=5.77u
xvout_load13 vout vss cap_cmim w=5.77u l=5.77u
xvout_load14 vout vss cap_cmim w=5.77u l=5.77u
xvout_load15 vout vss cap_cmim w=5.77u l=5.77u
xvout_load16 vout vss cap_cmim w=5.77u l=5.77u
xvout_load17 vout vss cap_cmim w=5.77u l=5.77u
xvout_load18 vout vss cap_cmim w=5.77u l=5.77u
xvout_load19 vout vss cap_cmim w=5.77u l=5.77u
xvout_load20 vout vss cap_cmim w=5.77u l=5.77u
xvout_load21 vout vss cap_cmim w=5.77u l=5.77u
xvout_load22 vout vss cap_cmim w=5.77u l=5.77u
xvout_load23 vout vss cap_cmim w=5.77u l=5.77u
xvout_load24 vout vss cap_cmim w=5.77u l=5.77u
xvout_load25 vout vss cap_cmim w=5.77u l=5.77u
xvout_load26 vout vss cap_cmim w=5.77u l=5.77u
xvout_load27 vout vss cap_cmim w=5.77u l=5.77u
xvout_load28 vout vss cap_cmim w=5.77u l=5.77u
xvout_load29 vout vss cap_cmim w=5.77u l=5.77u
xvout_load30 vout vss cap_cmim w=5.77u l=5.77u
xvout_load31 vout vss cap_cmim w=5.77u l=5.77u
xvout_load32 vout vss cap_cmim w=5.77u l=5.77u
xvout_load33 vout vss cap_cmim w=5.77u l=5.77u
xvout_load34 vout vss cap_cmim w=5.77u l=5.77u
* vcm decoupling, 100 units, absorbs the charge that the bottom plates return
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
.ends biquad_network

.subckt biquad vin vout vcm clk ibias vdd vss
xnetwork vin vcm clk ibias sum1 v1 sum2 vout vbn vbnc vbp vbpc vdd vss biquad_network

* v1 settles in phase 1, vout in phase 2, at whose end the SAR samples it
xota1 vcm sum1 v1 sum1 v1 vbn vbnc vbp vbpc vdd vss ota
xota2 vcm sum2 vout sum2 vout vbn vbnc vbp vbpc vdd vss ota
.ends biquad
