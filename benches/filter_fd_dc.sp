Fully differential filter DC gain, start-up and input common-mode rejection
.include cells/biquad_fd.spice
.param ramp=1u high_start=19.95u shift_up_start=39.95u shift_down_start=42.95u edge=10n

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

* Input levels: -1 V differential from power-up, +1 V differential, then the input common mode 0.25 V
* above and below vcm. Each change falls in the middle of phase 1, while the input capacitors are on vcm.
vdifference difference 0 pwl(0 -1 {high_start} -1 {high_start + edge} 1)
vshift shift 0 pwl(0 0 {shift_up_start} 0 {shift_up_start + edge} 0.25 {shift_down_start} 0.25
+ {shift_down_start + edge} -0.25)
bsource_p source_p 0 v = ({vcm} + v(shift) + v(difference) / 2) * v(shape)
bsource_n source_n 0 v = ({vcm} + v(shift) - v(difference) / 2) * v(shape)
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

* No net has an initial condition. Every source starts at zero, so the operating point is trivial, and the
* clock generator, both integrators and both CMFBs start from the supply ramp. A 10 ns step read the
* same gain, start-up and common mode as 5 ns at tt and saved 4 % of the run.

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vinp) v(vinn) v(vcm) v(xdut.v1p) v(xdut.v1n) v(voutp) v(voutn) v(xdut.sum1p) v(xdut.sum1n)

echo filter_fd_dc: -1 V differential from power-up, +1 V, then the input common mode moved by +0.25 V and -0.25 V
tran 10n 45.95u
wrdata filter_fd_dc.txt v(clk) v(vinp) v(vinn) v(vcm) v(xdut.v1p) v(xdut.v1n) v(voutp) v(voutn) v(xdut.sum1p) v(xdut.sum1n)
echo filter_fd_dc: waveforms written to filter_fd_dc.txt
rusage time traniter accept rejected
.endc
.end
