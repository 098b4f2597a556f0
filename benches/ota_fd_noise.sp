Fully differential OTA input-referred noise at 1 kHz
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

* Differential unity feedback, the input source and its resistance in series with the feedback
* into inp, so that the input source sees the whole differential input noise and the circuit
* stays symmetric, leaving the common-mode loop's noise out of the differential output.
xdut in outp outp outn vcm vcm vcm vcm ctrl vbn vbnc vbp vbpc vdd 0 ota_fd
vinput insource outn dc 0 ac 1
rinput insource in 200
xcmfb outp outn ctrl vcm vref p1 p1b p2 p2b vdd 0 cmfb

* The sense capacitors give ctrl no DC path. Each is held at vcm - vref through 1 GOhm, which is
* what the refresh leaves on it without switch charge. The filter has no such resistors, so
* they are noiseless here.
ehold_p hold_p outp vref vcm 1
rhold_p hold_p ctrl 1g noisy=0
ehold_n hold_n outn vref vcm 1
rhold_n hold_n ctrl 1g noisy=0

* a light load a side that the 1 kHz noise does not see
xload_p1 outp 0 cap_cmim w=5.77u l=5.77u
xload_p2 outp 0 cap_cmim w=5.77u l=5.77u
xload_n1 outn 0 cap_cmim w=5.77u l=5.77u
xload_n2 outn 0 cap_cmim w=5.77u l=5.77u

.control
option num_threads=1
* KLU gives wrong .noise results, so use the sparse solver
option sparse
op
let common_mode_v = (v(outp) + v(outn))/2
let vcm_v = v(vcm)
echo ota_fd_noise: output common mode $&common_mode_v V
print common_mode_v vcm_v > ota_fd_noise.op
noise v(outp,outn) vinput dec 1 1k 1k
setplot noise1
let noise_nv = 1e9*inoise_spectrum
print noise_nv > ota_fd_noise.out
rusage time
.endc
.end
