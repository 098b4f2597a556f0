Fully differential OTA input offset in unity feedback
* supply and bench bias current
vsupply vdd 0 {vdd}
ibench vdd ibias {ibias}
xbias ibias vbn vbnc vbp vbpc vref vdd 0 bias_fd

* common mode through the bench source resistance
vcommon cmsource 0 {vcm}
rcommon cmsource vcm 200

* CMFB clocks held in phase 1 through bench source resistances
vphase1 phase1_source 0 {vdd}
rphase1 phase1_source p1 100
vphase1b phase1b_source 0 0
rphase1b phase1b_source p1b 100
vphase2 phase2_source 0 0
rphase2 phase2_source p2 100
vphase2b phase2b_source 0 {vdd}
rphase2b phase2b_source p2b 100

* device in differential unity feedback, its arrays' plates on vcm
xdut outn outp outp outn vcm vcm vcm vcm ctrl vbn vbnc vbp vbpc vdd 0 ota_fd
xcmfb outp outn ctrl vcm vref p1 p1b p2 p2b vdd 0 cmfb

* The sense capacitors give ctrl no DC path. Each is held at vcm - vref through 1 GOhm, which is
* what the refresh leaves on it without switch charge.
ehold_p hold_p outp vref vcm 1
rhold_p hold_p ctrl 1g
ehold_n hold_n outn vref vcm 1
rhold_n hold_n ctrl 1g

* one load unit a side, which a DC operating point does not see
xload_p outp 0 cap_cmim w=5.77u l=5.77u
xload_n outn 0 cap_cmim w=5.77u l=5.77u

.control
option num_threads=1
op

* record the held output common mode, then the offset as the differential output
let common_mode_v = (v(outp) + v(outn))/2
let vcm_v = v(vcm)
let differential_mv = 1000*(v(outp) - v(outn))
echo ota_fd_offset: output common mode $&common_mode_v V, differential output $&differential_mv mV
print common_mode_v vcm_v > ota_fd_offset.op
print differential_mv > ota_fd_offset.out
rusage time
.endc
.end
