OTA input offset in unity feedback
* supply and bench bias current
vsupply vdd 0 {vdd}
ibench vdd ibias {ibias}
xbias ibias vbn vbnc vbp vbpc vdd 0 bias

* common mode through the bench source resistance
vcommon cmsource 0 {vcm}
rcommon cmsource cm 200

* device in unity feedback, with one load unit that a DC operating point does not see
xdut cm out out cm cm vbn vbnc vbp vbpc vdd 0 ota
xload1 out 0 cap_cmim w=5.77u l=5.77u

.control
option num_threads=1
op

* offset is the output minus the common mode
let offset_mv = 1000*(v(out) - v(cm))
if abs(offset_mv) > 100
  echo error the loop did not settle near the common mode, no figure
else
  print offset_mv
end
rusage time
.endc
.end
