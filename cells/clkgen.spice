* Two-phase non-overlapping clock generator
.subckt clkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss

* input buffer, small so the bench clock sees only a few fF
xbuf1n clock_inverted clk vss vss sg13_hv_nmos w=0.6u l=0.45u
xbuf1p clock_inverted clk vdd vdd sg13_hv_pmos w=1.5u l=0.4u
xbuf2n clock_buffered clock_inverted vss vss sg13_hv_nmos w=0.6u l=0.45u
xbuf2p clock_buffered clock_inverted vdd vdd sg13_hv_pmos w=1.5u l=0.4u

* cross-coupled NAND pair, each held off by the other phase's driven complement
* Newton does not solve this latch and its chains from a flat start inside the filter, so a deck
* that needs an operating point starts the eight outputs from their held levels with .ic.
xnand1n1 start1 clock_buffered nand1 vss sg13_hv_nmos w=1u l=0.45u
xnand1n2 nand1 p2b vss vss sg13_hv_nmos w=1u l=0.45u
xnand1p1 start1 clock_buffered vdd vdd sg13_hv_pmos w=1.2u l=0.4u
xnand1p2 start1 p2b vdd vdd sg13_hv_pmos w=1.2u l=0.4u
xnand2n1 start2 clock_inverted nand2 vss sg13_hv_nmos w=1u l=0.45u
xnand2n2 nand2 p1b vss vss sg13_hv_nmos w=1u l=0.45u
xnand2p1 start2 clock_inverted vdd vdd sg13_hv_pmos w=1.2u l=0.4u
xnand2p2 start2 p1b vdd vdd sg13_hv_pmos w=1.2u l=0.4u

* phase 1 delay chain
* Long-channel inverters set the timing. The first two give the non-overlap
* (2.4 ns at ff_cold, 5.4 ns at ss_hot), the last two the early-to-late gap (1.2 to 2.7 ns).
xd1an delay1a start1 vss vss sg13_hv_nmos w=0.5u l=2.7u
xd1ap delay1a start1 vdd vdd sg13_hv_pmos w=1.2u l=2.7u
xd1bn early1 delay1a vss vss sg13_hv_nmos w=0.5u l=2.7u
xd1bp early1 delay1a vdd vdd sg13_hv_pmos w=1.2u l=2.7u
xd1cn delay1c early1 vss vss sg13_hv_nmos w=0.5u l=2.1u
xd1cp delay1c early1 vdd vdd sg13_hv_pmos w=1.2u l=2.1u
xd1dn late1 delay1c vss vss sg13_hv_nmos w=0.5u l=2.1u
xd1dp late1 delay1c vdd vdd sg13_hv_pmos w=1.2u l=2.1u

* phase 1 late pulse, rises with the early tap and falls with the late tap
xwide1n1 wide1 early1 wide1x vss sg13_hv_nmos w=1u l=0.45u
xwide1n2 wide1x late1 vss vss sg13_hv_nmos w=1u l=0.45u
xwide1p1 wide1 early1 vdd vdd sg13_hv_pmos w=1.2u l=0.4u
xwide1p2 wide1 late1 vdd vdd sg13_hv_pmos w=1.2u l=0.4u

* phase 1 early outputs
* The always-on pass gate matches the extra inverter of the complement path, so p1e and p1eb cross within 0.1 ns.
xe1passn early1 vdd drive1e vss sg13_hv_nmos w=0.6u l=0.45u
xe1passp early1 vss drive1e vdd sg13_hv_pmos w=1.5u l=0.4u
xe1invn drive1eb early1 vss vss sg13_hv_nmos w=0.6u l=0.45u
xe1invp drive1eb early1 vdd vdd sg13_hv_pmos w=1.5u l=0.4u
* drivers for 8 switches
xe1drvn p1e drive1e vss vss sg13_hv_nmos w=1u l=0.45u
xe1drvp p1e drive1e vdd vdd sg13_hv_pmos w=2.5u l=0.4u
xe1bdrvn p1eb drive1eb vss vss sg13_hv_nmos w=1u l=0.45u
xe1bdrvp p1eb drive1eb vdd vdd sg13_hv_pmos w=2.5u l=0.4u

* phase 1 late outputs
xl1invn drive1 wide1 vss vss sg13_hv_nmos w=0.6u l=0.45u
xl1invp drive1 wide1 vdd vdd sg13_hv_pmos w=1.5u l=0.4u
xl1passn wide1 vdd drive1b vss sg13_hv_nmos w=0.6u l=0.45u
xl1passp wide1 vss drive1b vdd sg13_hv_pmos w=1.5u l=0.4u
* drivers for 16 switches, edges near 0.3 ns
xl1drvn p1 drive1 vss vss sg13_hv_nmos w=2u l=0.45u
xl1drvp p1 drive1 vdd vdd sg13_hv_pmos w=5u l=0.4u
xl1bdrvn p1b drive1b vss vss sg13_hv_nmos w=2u l=0.45u
xl1bdrvp p1b drive1b vdd vdd sg13_hv_pmos w=5u l=0.4u

* phase 2 delay chain
xd2an delay2a start2 vss vss sg13_hv_nmos w=0.5u l=2.7u
xd2ap delay2a start2 vdd vdd sg13_hv_pmos w=1.2u l=2.7u
xd2bn early2 delay2a vss vss sg13_hv_nmos w=0.5u l=2.7u
xd2bp early2 delay2a vdd vdd sg13_hv_pmos w=1.2u l=2.7u
xd2cn delay2c early2 vss vss sg13_hv_nmos w=0.5u l=2.1u
xd2cp delay2c early2 vdd vdd sg13_hv_pmos w=1.2u l=2.1u
xd2dn late2 delay2c vss vss sg13_hv_nmos w=0.5u l=2.1u
xd2dp late2 delay2c vdd vdd sg13_hv_pmos w=1.2u l=2.1u

* phase 2 late pulse
xwide2n1 wide2 early2 wide2x vss sg13_hv_nmos w=1u l=0.45u
xwide2n2 wide2x late2 vss vss sg13_hv_nmos w=1u l=0.45u
xwide2p1 wide2 early2 vdd vdd sg13_hv_pmos w=1.2u l=0.4u
xwide2p2 wide2 late2 vdd vdd sg13_hv_pmos w=1.2u l=0.4u

* phase 2 early outputs
xe2passn early2 vdd drive2e vss sg13_hv_nmos w=0.6u l=0.45u
xe2passp early2 vss drive2e vdd sg13_hv_pmos w=1.5u l=0.4u
xe2invn drive2eb early2 vss vss sg13_hv_nmos w=0.6u l=0.45u
xe2invp drive2eb early2 vdd vdd sg13_hv_pmos w=1.5u l=0.4u
xe2drvn p2e drive2e vss vss sg13_hv_nmos w=1u l=0.45u
xe2drvp p2e drive2e vdd vdd sg13_hv_pmos w=2.5u l=0.4u
xe2bdrvn p2eb drive2eb vss vss sg13_hv_nmos w=1u l=0.45u
xe2bdrvp p2eb drive2eb vdd vdd sg13_hv_pmos w=2.5u l=0.4u

* phase 2 late outputs
xl2invn drive2 wide2 vss vss sg13_hv_nmos w=0.6u l=0.45u
xl2invp drive2 wide2 vdd vdd sg13_hv_pmos w=1.5u l=0.4u
xl2passn wide2 vdd drive2b vss sg13_hv_nmos w=0.6u l=0.45u
xl2passp wide2 vss drive2b vdd sg13_hv_pmos w=1.5u l=0.4u
xl2drvn p2 drive2 vss vss sg13_hv_nmos w=2u l=0.45u
xl2drvp p2 drive2 vdd vdd sg13_hv_pmos w=5u l=0.4u
xl2bdrvn p2b drive2b vss vss sg13_hv_nmos w=2u l=0.45u
xl2bdrvp p2b drive2b vdd vdd sg13_hv_pmos w=5u l=0.4u
.ends clkgen
