Unit capacitor and OTA node capacitances for the model
.include @HEADER@
.include @NETLIST@

* one unit capacitor, driven alone
vunit unit_top 0 dc 0 ac 0
xunit unit_top 0 cap_cmim w=5.77u l=5.77u

* supply and bench bias current
vsupply vdd 0 {vdd}
ibench vdd ibias {ibias}
xbias ibias vbn vbnc vbp vbpc vdd 0 bias

* OTA core with its inputs and output held at vcm and both array plates on vcm
vcommon common 0 {vcm}
vinverting inverting 0 dc {vcm} ac 0
voutput output 0 dc {vcm} ac 0
xdut common inverting output common common vbn vbnc vbp vbpc vdd 0 ota

* The plates' own couplings are taken from the netlist, so the array carries no current here.
* A source that drives a capacitor reads -j w C in its branch current, so each capacitance is -imag(i) / w.
.control
echo model nodes: unit capacitor at 1 MHz
alter vunit ac 1
ac lin 1 1meg 1meg
let unit_ff = -imag(i(vunit)) / (2 * pi * 1e6) * 1e15
print unit_ff
alter vunit ac 0

echo model nodes: OTA inverting input at 1 MHz
alter vinverting ac 1
ac lin 1 1meg 1meg
let input_ff = -imag(i(vinverting)) / (2 * pi * 1e6) * 1e15
print input_ff
alter vinverting ac 0

echo model nodes: OTA output at 1 MHz
alter voutput ac 1
ac lin 1 1meg 1meg
let output_ff = -imag(i(voutput)) / (2 * pi * 1e6) * 1e15
print output_ff
rusage time
.endc
.end
