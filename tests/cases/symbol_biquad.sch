v {xschem version=3.4.7 file_version=1.2
* Pin test of the biquad symbol: a port label on each pin, each net named after its pin
}
G {}
K {}
V {}
S {}
E {}
C {biquad.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -100 -30 0 0 {name=p1 lab=net_vin}
C {opin.sym} 100 0 0 0 {name=p2 lab=net_vout}
C {ipin.sym} -100 -10 0 0 {name=p3 lab=net_vcm}
C {ipin.sym} -100 30 0 0 {name=p4 lab=net_clk}
C {ipin.sym} -100 10 0 0 {name=p5 lab=net_ibias}
C {iopin.sym} 0 -80 3 0 {name=p6 lab=net_vdd}
C {iopin.sym} 0 80 1 0 {name=p7 lab=net_vss}
