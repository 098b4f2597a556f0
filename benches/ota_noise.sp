OTA input-referred noise at 1 kHz
* supply and bench bias current
vsupply vdd 0 {vdd}
ibench vdd ibias {ibias}
xbias ibias vbn vbnc vbp vbpc vdd 0 bias

* common mode and input, each through a bench source resistance
vcommon cmsource 0 {vcm}
rcommon cmsource cm 200
vinput insource 0 dc {vcm} ac 1
rinput insource in 200

* device in unity feedback, with a light load that the 1 kHz noise does not see
xdut in out out cm cm vbn vbnc vbp vbpc vdd 0 ota
xload1 out 0 cap_cmim w=5.77u l=5.77u
xload2 out 0 cap_cmim w=5.77u l=5.77u

.control
option num_threads=1
* KLU gives wrong .noise results, so use the sparse solver
option sparse
noise v(out) vinput dec 1 1k 1k
setplot noise1
let noise_nv = 1e9*inoise_spectrum
if noise_nv > 0
  print noise_nv
else
  echo error no input-referred noise was computed, no figure
end
rusage time
.endc
.end
