Fully differential filter response at 50, 100 and 200 kHz
.include cells/biquad_fd.spice

* Differential v1 and vout that the three tones hold in steady state at the first reading (100 ns), from
* python3 filter/tone_start.py. ctrl_start is replaced by the corner's own vref before the transient.
.param v1_start=-0.256048 vout_start=-0.230161 ctrl_start=0.8

* supply and the bench bias current drawn from it, so that power_mw includes it
vsupply vdd 0 {vdd}
breference vdd ibias i = {ibias}

* bench clock and common-mode reference through their source resistances
vclock clock 0 pulse(0 {vdd} 100n 2.5n 2.5n 97.5n 200n)
rclock clock clk 100
vcommon common 0 {vcm}
rcommon common vcm 200

* three tones of 0.3 Vpp differential about vcm, half on each side
vtone50_p tone50_p 0 sin({vcm} 0.075 50k)
vtone100_p tone100_p tone50_p sin(0 0.075 100k)
vtone200_p source_p tone100_p sin(0 0.075 200k)
vtone50_n tone50_n 0 sin({vcm} -0.075 50k)
vtone100_n tone100_n tone50_n sin(0 -0.075 100k)
vtone200_n source_n tone100_n sin(0 -0.075 200k)
rsource_p source_p vinp 300
rsource_n source_n vinn 300

xdut vinp vinn voutp voutn vcm clk ibias vdd 0 biquad_fd

* SAR input, 2 pF on each side
xsar_p1 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p2 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p3 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p4 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p5 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p6 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p7 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p8 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p9 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p10 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p11 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p12 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p13 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p14 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p15 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p16 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p17 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p18 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p19 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p20 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p21 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p22 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p23 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p24 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p25 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p26 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p27 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p28 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p29 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p30 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p31 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p32 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p33 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p34 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p35 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p36 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p37 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p38 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p39 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_p40 voutp 0 cap_cmim w=5.77u l=5.77u
xsar_n1 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n2 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n3 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n4 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n5 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n6 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n7 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n8 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n9 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n10 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n11 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n12 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n13 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n14 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n15 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n16 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n17 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n18 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n19 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n20 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n21 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n22 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n23 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n24 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n25 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n26 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n27 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n28 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n29 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n30 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n31 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n32 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n33 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n34 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n35 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n36 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n37 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n38 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n39 voutn 0 cap_cmim w=5.77u l=5.77u
xsar_n40 voutn 0 cap_cmim w=5.77u l=5.77u

* Start in phase 2 with both integrators at the tones' steady state, each summing node at vcm, and each
* ctrl at vref, so that every sense and refresh capacitor holds vcm - vref. Newton fails on the clock
* generator's chains and latch from a flat start, so its outputs are held at their phase 2 levels for the
* operating point and released at the first step.
.ic v(xdut.v1p)={vcm + v1_start / 2} v(xdut.v1n)={vcm - v1_start / 2}
.ic v(voutp)={vcm + vout_start / 2} v(voutn)={vcm - vout_start / 2}
.ic v(xdut.sum1p)={vcm} v(xdut.sum1n)={vcm} v(xdut.sum2p)={vcm} v(xdut.sum2n)={vcm}
.ic v(xdut.ctrl1)={ctrl_start} v(xdut.ctrl2)={ctrl_start}
.ic v(xdut.xnetwork.p1)=0 v(xdut.xnetwork.p1b)={vdd} v(xdut.xnetwork.p1e)=0 v(xdut.xnetwork.p1eb)={vdd}
.ic v(xdut.xnetwork.p2)={vdd} v(xdut.xnetwork.p2b)=0 v(xdut.xnetwork.p2e)={vdd} v(xdut.xnetwork.p2eb)=0

* Newton finds this operating point only from a start near it. The other nets of the clock generator start
* from their phase 2 levels, and the nets of the bias network and both OTA cores from levels within 0.12 V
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
* bias network and common-mode reference
.nodeset v(ibias)=0.96 v(xdut.vbn)=0.97 v(xdut.vbnc)=1.11 v(xdut.vbp)={vdd - 1.02} v(xdut.vbpc)={vdd - 1.59}
+ v(xdut.vref)=0.75 v(xdut.xnetwork.xbias.sn)={vdd - 0.4} v(xdut.xnetwork.xbias.sp)={vdd - 0.4}
+ v(xdut.xnetwork.xbias.sc)={vdd - 0.4} v(xdut.xnetwork.xbias.fold_ref)={vdd - 0.4}
+ v(xdut.xnetwork.xbias.tail_ref)=0.35 v(xdut.xnetwork.xbias.low_ref)=0.34
* OTA cores
.nodeset v(xdut.xota1.tail)=0.69 v(xdut.xota1.foldp)={vdd - 0.4} v(xdut.xota1.foldn)={vdd - 0.4}
+ v(xdut.xota1.low_outp)=0.35 v(xdut.xota1.low_outn)=0.35
.nodeset v(xdut.xota2.tail)=0.69 v(xdut.xota2.foldp)={vdd - 0.4} v(xdut.xota2.foldn)={vdd - 0.4}
+ v(xdut.xota2.low_outp)=0.35 v(xdut.xota2.low_outn)=0.35

* The DFT window starts at 6.1 us and spans 20 us, whole periods of all three tones. From this start the
* charge model moves no tone's gain in that window, and a start 3 % off moves it by under 0.01 dB
* (python3 filter/tone_start.py, tests/test_tone_start.py). The window opens 2 us later than the
* start state alone needs, because a filter whose Q or f0 is off the charge model's starts off its own
* steady state; from 6.1 us it reads a true 0.25 dB deviation within 0.004 dB (the single-ended bench's
* test of the same start, tests/test_filter_tone_measure.py).
.control
set wr_singlescale
set wr_vecnames

* Turn off ngspice's fallback to a pseudo-transient, so that an operating point that Newton does not
* find fails the run instead of standing in for it. The setting holds through reset.
optran 1 1 1 0 1u 0

echo filter_fd_tone: vref of this corner from the held operating point
save v(xdut.vref)
tran 1n 2n
let vref_found = v(xdut.vref)[0]
echo filter_fd_tone: vref $&vref_found V
set vref_value = "$&vref_found"
alterparam ctrl_start = $vref_value
reset

echo filter_fd_tone: three tones for 26.2 us from the steady state
save v(clk) v(vinp) v(vinn) v(vcm) v(xdut.v1p) v(xdut.v1n) v(voutp) v(voutn) v(vdd) i(vsupply)
tran 5n 26.2u
wrdata filter_fd_tone.txt v(clk) v(vinp) v(vinn) v(vcm) v(xdut.v1p) v(xdut.v1n) v(voutp) v(voutn) v(vdd) i(vsupply)
echo filter_fd_tone: waveforms written to filter_fd_tone.txt
rusage time traniter accept rejected
.endc
.end
