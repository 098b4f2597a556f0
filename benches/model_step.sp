Filter step response for the model's comparison
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/biquad.spice

* supply and bench bias current
vsupply vdd 0 {vdd}
ibench vdd ibias {ibias}

* common mode, input and clock through bench source resistances
* As a voltage source behind 200 Ohm, vcm carried about 1 pA, and a 1 pA wobble of that branch current
* failed Newton's check against abstol with every node converged. Its Norton form has no branch current.
icommon 0 vcm {vcm / 200}
rcommon vcm 0 200
vinput source 0 pwl(0 {vcm - 0.5} @STEP_START@ {vcm - 0.5} @STEP_END@ {vcm + 0.5})
rsource source vin 300
vclock clock 0 pulse(0 {vdd} 100n 2.5n 2.5n 97.5n 200n)
rclock clock clk 100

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

* Start at the low level, v1 at the damping-to-coupling ratio (10/9) of the output, summing nodes at vcm.
.ic v(xdut.sum1)={vcm} v(xdut.v1)={vcm - 0.5 * 10 / 9} v(xdut.sum2)={vcm} v(vout)={vcm - 0.5}

* The operating point of the clock generator's delay chains converges only with its outputs held. They are
* held in phase 2, where clk low puts them, and released at the start of the transient.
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

.control
set wr_singlescale
set wr_vecnames

* Turn off ngspice's fallback to a pseudo-transient, so that an operating point that Newton does not
* find fails the run instead of standing in for it.
optran 1 1 1 0 1u 0

save v(clk) v(vin) v(xdut.v1) v(vout) v(xdut.xnetwork.p1) v(xdut.xnetwork.p1e) v(xdut.xnetwork.p2) v(xdut.xnetwork.p2e)

echo model step: transient of @STOP@, input step at @STEP_START@
tran 5n @STOP@
wrdata model_step.txt v(clk) v(vin) v(xdut.v1) v(vout) v(xdut.xnetwork.p1) v(xdut.xnetwork.p1e) v(xdut.xnetwork.p2) v(xdut.xnetwork.p2e)
rusage time traniter accept rejected
.endc
.end
