Filter DC gain from two input levels, each from power-up
.include cells/biquad.spice
.param ramp=1u

* supply, ramped from zero with the clock running, and the bench bias current drawn from it
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vshape shape 0 pwl(0 0 {ramp} 1)
breference vdd ibias i = {ibias} * v(shape)

* The board's clock buffer, its common-mode reference and the signal source sit on the same rail,
* so each bench source follows the supply's ramp to its level.
vpulse pulse 0 pulse(0 1 100n 2.5n 2.5n 97.5n 200n)
bclock clock 0 v = v(vdd) * v(pulse)
rclock clock clk 100
bcommon common 0 v = {vcm} * v(shape)
rcommon common vcm 200
vlow low 0 {vcm - 0.5}
vlevel level low 0
bsource source 0 v = v(level) * v(shape)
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

* No net has an initial condition. Every source starts at zero, so the operating point is trivial, and the
* clock generator and both integrators start from the supply ramp. The Butterworth step rings once more below
* 1 mV, and its last two 1 us blocks differ by 0.013 % at 20 us, more than the DC gain measurement allows.
* At 24 us that ring has turned, and the charge model puts them under 0.002 % apart (tests/test_filter_dc_start.py).

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vin) v(xdut.v1) v(vout)

echo Low level at VCM - 0.5 V, from power-up
tran 5n 23.95u
wrdata filter_dc_low.txt v(clk) v(vin) v(xdut.v1) v(vout)
rusage time traniter accept rejected

echo High level at VCM + 0.5 V, from power-up
alter vlevel dc 1
tran 5n 23.95u
wrdata filter_dc_high.txt v(clk) v(vin) v(xdut.v1) v(vout)
rusage time traniter accept rejected
.endc
.end
