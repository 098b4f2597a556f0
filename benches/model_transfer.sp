OTA DC transfer in its integrator loop
.include @HEADER@
.include @NETLIST@

* supply and bench bias current
vsupply vdd 0 {vdd}
ibench vdd ibias {ibias}
xbias ibias vbn vbnc vbp vbpc vdd 0 bias

* non-inverting input at vcm through the bench source resistance
vcommon common_source 0 {vcm}
rcommon common_source common 200

* integrator with its array between the summing node and the output
xdut common sum out sum out vbn vbnc vbp vbpc vdd 0 ota

* The 1 GOhm resistor closes the loop at DC only (pole near 60 Hz with the array). The bench
* current through it sets the output, vout - vcm = -ibench * 1 GOhm for an ideal OTA.
rloop out sum 1g
iforce 0 sum dc 0

* The input error moves by microvolts between points, so the sweep converges tighter than the header asks.
.option reltol=1e-6 vntol=1e-10

* fixed output load of the second integrator in the top level
@LOAD@

.control
set wr_singlescale
set wr_vecnames
echo model transfer: bench current swept over @SPAN@ nA
dc iforce -@SPAN@n @SPAN@n @STEP@p
wrdata model_transfer.txt v(common) v(sum) v(out)
rusage time
.endc
.end
