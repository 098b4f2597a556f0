Filter response at 50, 100 and 200 kHz
.include cells/biquad.spice

* v1 and vout less vcm that the three tones hold in steady state at the first reading (100 ns), from
* python3 filter/tone_start.py. The fully differential filter's differential response is this filter's,
* so its values hold here.
.param v1_start=-0.256048 vout_start=-0.230161

* supply and the bench bias current drawn from it, so that power_mw includes it
vsupply vdd 0 {vdd}
breference vdd ibias i = {ibias}

* bench clock and common-mode reference through their source resistances
vclock clock 0 pulse(0 {vdd} 100n 2.5n 2.5n 97.5n 200n)
rclock clock clk 100
vcommon common 0 {vcm}
rcommon common vcm 200

* three tones of 0.3 Vpp each about vcm
vtone50 tone50 0 sin({vcm} 0.15 50k)
vtone100 tone100 tone50 sin(0 0.15 100k)
vtone200 source tone100 sin(0 0.15 200k)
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

* The run starts in phase 2 with both integrators at the tones' steady state and each summing node at vcm,
* because a start from discharged arrays needs 11.5 us before the window (python3 filter/tone_window.py).
* Start-up from power-up is shown by the DC gain bench's filter_startup row. Newton fails on the clock
* generator's chains and latch from a flat start, so its outputs are held at their phase 2 levels for the
* operating point and released at the first step.
.ic v(xdut.v1)={vcm + v1_start} v(vout)={vcm + vout_start} v(xdut.sum1)={vcm} v(xdut.sum2)={vcm}
.ic v(xdut.xnetwork.p1)=0 v(xdut.xnetwork.p1b)={vdd} v(xdut.xnetwork.p1e)=0 v(xdut.xnetwork.p1eb)={vdd}
.ic v(xdut.xnetwork.p2)={vdd} v(xdut.xnetwork.p2b)=0 v(xdut.xnetwork.p2e)={vdd} v(xdut.xnetwork.p2eb)=0

* The DFT window starts at 6.1 us and spans 20 us, whole periods of all three tones. From this start the
* charge model moves no tone's gain in that window, and a start 3 % off moves it by under 0.006 dB
* (tests/test_tone_start.py). A filter whose Q or f0 is off the charge model's starts off its own steady
* state and reads its deviation slightly closer to the charge model's response. The window opens 2 us
* later than the start state alone needs, so that this pull stays under 0.004 dB for a true 0.25 dB
* (tests/test_filter_tone_measure.py); from 4.1 us it was 0.02 dB.

* v1_peak_ratio compares the peaks of this three-tone record, for which the charge model gives 1.28.
* The peak over frequency of a single tone is 1.14 (python3 filter/unit_counts.py).
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vin) v(vcm) v(xdut.v1) v(vout) v(vdd) i(vsupply)

echo filter_tone: three tones for 26.2 us from the steady state
tran 5n 26.2u
wrdata filter_tone.txt v(clk) v(vin) v(vcm) v(xdut.v1) v(vout) v(vdd) i(vsupply)
echo filter_tone: waveforms written to filter_tone.txt
rusage time traniter accept rejected
.endc
.end
