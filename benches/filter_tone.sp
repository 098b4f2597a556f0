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
* As a voltage source behind 200 Ohm, vcm carried about 1 pA, and a 1 pA wobble of that branch current
* failed Newton's check against abstol with every node converged. Its Norton form has no branch current.
icommon 0 vcm {vcm / 200}
rcommon vcm 0 200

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

* Newton finds this operating point only from a start near it. The other nets of the clock generator start
* from their phase 2 levels, and the nets of the bias network and both OTA cores from levels within 70 mV
* of their operating points at the four corners. nand1 and wide2x sit between two off devices, at 0.05 to
* 1.45 V over the corners.
* clock buffer and latch
.nodeset v(xdut.xnetwork.xclock.clock_buffered)=0 v(xdut.xnetwork.xclock.clock_inverted)={vdd}
+ v(xdut.xnetwork.xclock.nand1)=1.2 v(xdut.xnetwork.xclock.nand2)=0
* phase 1 chain, low
.nodeset v(xdut.xnetwork.xclock.start1)={vdd} v(xdut.xnetwork.xclock.delay1a)=0
+ v(xdut.xnetwork.xclock.early1)={vdd} v(xdut.xnetwork.xclock.delay1c)=0
+ v(xdut.xnetwork.xclock.late1)={vdd} v(xdut.xnetwork.xclock.wide1)=0 v(xdut.xnetwork.xclock.wide1x)=0
+ v(xdut.xnetwork.xclock.drive1e)={vdd} v(xdut.xnetwork.xclock.drive1eb)=0
+ v(xdut.xnetwork.xclock.drive1)={vdd} v(xdut.xnetwork.xclock.drive1b)=0
* phase 2 chain, high
.nodeset v(xdut.xnetwork.xclock.start2)=0 v(xdut.xnetwork.xclock.delay2a)={vdd}
+ v(xdut.xnetwork.xclock.early2)=0 v(xdut.xnetwork.xclock.delay2c)={vdd}
+ v(xdut.xnetwork.xclock.late2)=0 v(xdut.xnetwork.xclock.wide2)={vdd} v(xdut.xnetwork.xclock.wide2x)=1.2
+ v(xdut.xnetwork.xclock.drive2e)=0 v(xdut.xnetwork.xclock.drive2eb)={vdd}
+ v(xdut.xnetwork.xclock.drive2)=0 v(xdut.xnetwork.xclock.drive2b)={vdd}
* bias network
.nodeset v(ibias)=0.91 v(xdut.vbn)=0.93 v(xdut.vbnc)=1.19 v(xdut.vbp)={vdd - 1.03} v(xdut.vbpc)={vdd - 1.33}
+ v(xdut.xnetwork.xbias.sn)={vdd - 0.4} v(xdut.xnetwork.xbias.sp)={vdd - 0.4} v(xdut.xnetwork.xbias.sc)={vdd - 0.4}
* OTA cores
.nodeset v(xdut.xota1.tail)=0.67 v(xdut.xota1.fold1)={vdd - 0.4} v(xdut.xota1.fold2)={vdd - 0.4}
+ v(xdut.xota1.mirror)=0.83 v(xdut.xota1.low1)=0.35 v(xdut.xota1.low2)=0.35
.nodeset v(xdut.xota2.tail)=0.67 v(xdut.xota2.fold1)={vdd - 0.4} v(xdut.xota2.fold2)={vdd - 0.4}
+ v(xdut.xota2.mirror)=0.83 v(xdut.xota2.low1)=0.35 v(xdut.xota2.low2)=0.35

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

* Turn off ngspice's fallback to a pseudo-transient, so that an operating point that Newton does not
* find fails the run instead of standing in for it.
optran 1 1 1 0 1u 0

save v(clk) v(vin) v(vcm) v(xdut.v1) v(vout) v(vdd) i(vsupply)

echo filter_tone: three tones for 26.2 us from the steady state
tran 5n 26.2u
wrdata filter_tone.txt v(clk) v(vin) v(vcm) v(xdut.v1) v(vout) v(vdd) i(vsupply)
echo filter_tone: waveforms written to filter_tone.txt
rusage time traniter accept rejected
.endc
.end
