Filter step response for the model's comparison
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/biquad.spice

* supply and bench bias current
vsupply vdd 0 {vdd}
ibench vdd ibias {ibias}

* common mode, input and clock through bench source resistances
vcommon common 0 {vcm}
rcommon common vcm 200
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

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vin) v(xdut.v1) v(vout) v(xdut.xnetwork.p1) v(xdut.xnetwork.p1e) v(xdut.xnetwork.p2) v(xdut.xnetwork.p2e)

echo model step: transient of @STOP@, input step at @STEP_START@
tran 5n @STOP@
wrdata model_step.txt v(clk) v(vin) v(xdut.v1) v(vout) v(xdut.xnetwork.p1) v(xdut.xnetwork.p1e) v(xdut.xnetwork.p2) v(xdut.xnetwork.p2e)
rusage time traniter accept rejected
.endc
.end
