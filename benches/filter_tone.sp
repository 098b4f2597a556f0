Filter response at 50, 100 and 200 kHz
.include cells/biquad.spice
.param ramp=1u

* supply, ramped from zero with the clock running, and the bench bias current drawn from it so that power_mw includes it
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vshape shape 0 pwl(0 0 {ramp} 1)
breference vdd ibias i = {ibias} * v(shape)

* The board's clock buffer, its common-mode reference and the signal source sit on the same rail,
* so each bench source follows the supply's ramp. The source carries three 0.3 Vpp tones about VCM.
vpulse pulse 0 pulse(0 1 100n 2.5n 2.5n 97.5n 200n)
bclock clock 0 v = v(vdd) * v(pulse)
rclock clock clk 100
bcommon common 0 v = {vcm} * v(shape)
rcommon common vcm 200
vtone50 tone50 0 sin({vcm} 0.15 50k)
vtone100 tone100 tone50 sin(0 0.15 100k)
vtone200 tones tone100 sin(0 0.15 200k)
bsource source 0 v = v(tones) * v(shape)
rsource source vin 300

xdut vin vout vcm clk ibias vdd 0 biquad

* SAR input, 2 pF
xsar1 vout 0 cap_cmim w=5.77u l=5.77u
xsar2 vout 0 cap_cmim w=5.77u l=5.77u
xsar3 vout 0 cap_cmim w=5.77u l=5.77u
xsar4 vout 0 cap_cmim w=5.77u l=5.77u
xsar5 vout 0 cap_cmim w=5.77u l=5.77u
xsar6 vout 0 cap_cmim w=5.77u l=5.77u
xsar7 vout 0 cap_cmim w=5.77u l=5.77u
xsar8 vout 0 cap_cmim w=5.77u l=5.77u
xsar9 vout 0 cap_cmim w=5.77u l=5.77u
xsar10 vout 0 cap_cmim w=5.77u l=5.77u
xsar11 vout 0 cap_cmim w=5.77u l=5.77u
xsar12 vout 0 cap_cmim w=5.77u l=5.77u
xsar13 vout 0 cap_cmim w=5.77u l=5.77u
xsar14 vout 0 cap_cmim w=5.77u l=5.77u
xsar15 vout 0 cap_cmim w=5.77u l=5.77u
xsar16 vout 0 cap_cmim w=5.77u l=5.77u
xsar17 vout 0 cap_cmim w=5.77u l=5.77u
xsar18 vout 0 cap_cmim w=5.77u l=5.77u
xsar19 vout 0 cap_cmim w=5.77u l=5.77u
xsar20 vout 0 cap_cmim w=5.77u l=5.77u
xsar21 vout 0 cap_cmim w=5.77u l=5.77u
xsar22 vout 0 cap_cmim w=5.77u l=5.77u
xsar23 vout 0 cap_cmim w=5.77u l=5.77u
xsar24 vout 0 cap_cmim w=5.77u l=5.77u
xsar25 vout 0 cap_cmim w=5.77u l=5.77u
xsar26 vout 0 cap_cmim w=5.77u l=5.77u
xsar27 vout 0 cap_cmim w=5.77u l=5.77u
xsar28 vout 0 cap_cmim w=5.77u l=5.77u
xsar29 vout 0 cap_cmim w=5.77u l=5.77u
xsar30 vout 0 cap_cmim w=5.77u l=5.77u
xsar31 vout 0 cap_cmim w=5.77u l=5.77u
xsar32 vout 0 cap_cmim w=5.77u l=5.77u
xsar33 vout 0 cap_cmim w=5.77u l=5.77u
xsar34 vout 0 cap_cmim w=5.77u l=5.77u
xsar35 vout 0 cap_cmim w=5.77u l=5.77u
xsar36 vout 0 cap_cmim w=5.77u l=5.77u
xsar37 vout 0 cap_cmim w=5.77u l=5.77u
xsar38 vout 0 cap_cmim w=5.77u l=5.77u
xsar39 vout 0 cap_cmim w=5.77u l=5.77u
xsar40 vout 0 cap_cmim w=5.77u l=5.77u

* No net has an initial condition: the filter starts from the supply ramp, as the DC gain bench shows it can.
* The start-up from discharged arrays moves a tone's DFT gain by under 0.01 dB from a window start of 11.5 us
* (python3 filter/tone_window.py), and the ramp delays the start by about 1 us. The window starts at 18 us
* for margin and spans 20 us, whole periods of all three tones.

* v1_peak_ratio compares the peaks of this three-tone record, for which the charge model gives 1.28.
* The peak over frequency of a single tone is 1.14 (python3 filter/unit_counts.py).
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vin) v(vcm) v(xdut.v1) v(vout) v(vdd) i(vsupply)

echo Three tones for 38.2 us from power-up
tran 5n 38.2u
wrdata filter_tone.txt v(clk) v(vin) v(vcm) v(xdut.v1) v(vout) v(vdd) i(vsupply)
rusage time traniter accept rejected
.endc
.end
