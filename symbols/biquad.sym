v {xschem version=3.4.7 file_version=1.2
* logsize-biquad single-ended filter
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(* logsize-biquad biquad and the cells it uses
[read_data_nonewline [file dirname [abs_sym_path biquad.sym]]/../cells/bias.spice]
[read_data_nonewline [file dirname [abs_sym_path biquad.sym]]/../cells/ota.spice]
[read_data_nonewline [file dirname [abs_sym_path biquad.sym]]/../cells/tgate.spice]
[read_data_nonewline [file dirname [abs_sym_path biquad.sym]]/../cells/clkgen.spice]
[read_data_nonewline [file dirname [abs_sym_path biquad.sym]]/../cells/biquad.spice]
)"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vin dir=in sim_pinnumber=1}
B 5 97.5 -2.5 102.5 2.5 {name=vout dir=out sim_pinnumber=2}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vcm dir=in sim_pinnumber=3}
B 5 -102.5 27.5 -97.5 32.5 {name=clk dir=in sim_pinnumber=4}
B 5 -102.5 7.5 -97.5 12.5 {name=ibias dir=in sim_pinnumber=5}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=6}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=7}
T {vin} -75 -35 0 0 0.2 0.2 {}
T {vcm} -75 -15 0 0 0.2 0.2 {}
T {ibias} -75 5 0 0 0.2 0.2 {}
T {clk} -75 25 0 0 0.2 0.2 {}
T {vout} 75 -5 0 1 0.2 0.2 {}
T {vdd} -10 -55 0 0 0.2 0.2 {}
T {vss} -10 45 0 0 0.2 0.2 {}
T {@symname} -25 -5 0 0 0.3 0.3 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
