v {xschem version=3.4.7 file_version=1.2
* Pin test of the biquad_fd symbol: a port label on each pin, each net named after its pin
}
G {}
K {}
V {}
S {}
E {}
C {biquad_fd.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -100 -40 0 0 {name=p1 lab=net_vinp}
C {ipin.sym} -100 -20 0 0 {name=p2 lab=net_vinn}
C {opin.sym} 100 -10 0 0 {name=p3 lab=net_voutp}
C {opin.sym} 100 10 0 0 {name=p4 lab=net_voutn}
C {ipin.sym} -100 0 0 0 {name=p5 lab=net_vcm}
C {ipin.sym} -100 40 0 0 {name=p6 lab=net_clk}
C {ipin.sym} -100 20 0 0 {name=p7 lab=net_ibias}
C {iopin.sym} 0 -80 3 0 {name=p8 lab=net_vdd}
C {iopin.sym} 0 80 1 0 {name=p9 lab=net_vss}
