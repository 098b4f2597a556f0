v {xschem version=3.4.7 file_version=1.2
* logsize-biquad fully differential filter
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(* logsize-biquad biquad_fd and the cells it uses
[read_data_nonewline [file dirname [abs_sym_path biquad_fd.sym]]/../cells/bias_fd.spice]
[read_data_nonewline [file dirname [abs_sym_path biquad_fd.sym]]/../cells/cmfb.spice]
[read_data_nonewline [file dirname [abs_sym_path biquad_fd.sym]]/../cells/ota_fd.spice]
[read_data_nonewline [file dirname [abs_sym_path biquad_fd.sym]]/../cells/tgate.spice]
[read_data_nonewline [file dirname [abs_sym_path biquad_fd.sym]]/../cells/clkgen.spice]
[read_data_nonewline [file dirname [abs_sym_path biquad_fd.sym]]/../cells/biquad_fd.spice]
)"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vinp dir=in sim_pinnumber=1}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vinn dir=in sim_pinnumber=2}
B 5 97.5 -12.5 102.5 -7.5 {name=voutp dir=out sim_pinnumber=3}
B 5 97.5 7.5 102.5 12.5 {name=voutn dir=out sim_pinnumber=4}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcm dir=in sim_pinnumber=5}
B 5 -102.5 37.5 -97.5 42.5 {name=clk dir=in sim_pinnumber=6}
B 5 -102.5 17.5 -97.5 22.5 {name=ibias dir=in sim_pinnumber=7}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=8}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=9}
T {vinp} -75 -45 0 0 0.2 0.2 {}
T {vinn} -75 -25 0 0 0.2 0.2 {}
T {vcm} -75 -5 0 0 0.2 0.2 {}
T {ibias} -75 15 0 0 0.2 0.2 {}
T {clk} -75 35 0 0 0.2 0.2 {}
T {voutp} 75 -15 0 1 0.2 0.2 {}
T {voutn} 75 5 0 1 0.2 0.2 {}
T {vdd} -10 -55 0 0 0.2 0.2 {}
T {vss} -10 45 0 0 0.2 0.2 {}
T {@symname} -35 -30 0 0 0.3 0.3 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
