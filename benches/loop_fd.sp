Differential and common-mode loop gain of each fully differential OTA in the filter with the clocks held
.include cells/biquad_fd.spice
.param clock_level=1 sar_resistance=1m

* supply and bench bias current
vsupply vdd 0 {vdd}
ibench vdd ibias {ibias}

* common mode, inputs and clock through bench source resistances
vcommon common 0 {vcm}
rcommon common vcm 200
vinput input_source 0 {vcm}
rinput_p input_source vinp 300
rinput_n input_source vinn 300
vclock clock_source 0 {vdd * clock_level}
rclock clock_source clk 100

* the filter's own network with both CMFBs, the OTAs outside it
xnetwork vinp vinn vcm clk ibias sum1p sum1n v1p v1n sum2p sum2n voutp voutn ctrl1 ctrl2
+ vbn vbnc vbp vbpc vref vdd 0 biquad_fd_network
xota1 sum1n sum1p pin1p pin1n sum1p v1p sum1n v1n ctrl1 vbn vbnc vbp vbpc vdd 0 ota_fd
xota2 sum2n sum2p pin2p pin2n sum2p voutp sum2n voutn ctrl2 vbn vbnc vbp vbpc vdd 0 ota_fd

* Tian probes between each output pin and its net, transparent until injected
vprobe1p v1p pin1p dc 0 ac 0
iprobe1p 0 v1p dc 0 ac 0
vprobe1n v1n pin1n dc 0 ac 0
iprobe1n 0 v1n dc 0 ac 0
vprobe2p voutp pin2p dc 0 ac 0
iprobe2p 0 voutp dc 0 ac 0
vprobe2n voutn pin2n dc 0 ac 0
iprobe2n 0 voutn dc 0 ac 0

* The integrating arrays block DC, so each is held by 1 MOhm, whose pole near 60 kHz lies three
* decades below the crossovers, as in the single-ended loop bench.
rhold1p sum1p v1p 1meg
rhold1n sum1n v1n 1meg
rhold2p sum2p voutp 1meg
rhold2n sum2n voutn 1meg

* The CMFB gives ctrl no DC path. Each sense capacitor is held at vcm - vref, its voltage in the running
* filter, by a grounded source that follows its output and 10 MOhm into ctrl. The switches' junction
* leakage into ctrl, up to 80 pA at ff, 3.6 V, 105 C, then moves the held common mode by under 0.5 mV,
* where 1 GOhm moved it by 40 mV; in the running filter the refresh capacitors reset ctrl every period.
* With 1.6 pF on ctrl in phase 1 and 2.4 pF in phase 2, the holds' pole lies at 20 and 13 kHz, three
* decades below the lowest common-mode crossover (cm_crossover_mhz), 24 MHz at ss_hot.
bhold1p hold1p 0 v = v(v1p) - v(vcm) + v(vref)
bhold1n hold1n 0 v = v(v1n) - v(vcm) + v(vref)
bhold2p hold2p 0 v = v(voutp) - v(vcm) + v(vref)
bhold2n hold2n 0 v = v(voutn) - v(vcm) + v(vref)
rsense1p hold1p ctrl1 10meg
rsense1n hold1n ctrl1 10meg
rsense2p hold2p ctrl2 10meg
rsense2n hold2n ctrl2 10meg

* SAR input, 2 pF on each side, connected or removed by its bench resistors
rsar_p voutp sar_p {sar_resistance}
rsar_n voutn sar_n {sar_resistance}
xsar_p1 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p2 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p3 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p4 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p5 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p6 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p7 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p8 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p9 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p10 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p11 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p12 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p13 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p14 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p15 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p16 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p17 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p18 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p19 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p20 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p21 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p22 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p23 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p24 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p25 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p26 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p27 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p28 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p29 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p30 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p31 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p32 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p33 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p34 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p35 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p36 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p37 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p38 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p39 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_p40 sar_p 0 cap_cmim w=5.77u l=5.77u
xsar_n1 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n2 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n3 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n4 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n5 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n6 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n7 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n8 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n9 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n10 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n11 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n12 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n13 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n14 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n15 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n16 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n17 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n18 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n19 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n20 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n21 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n22 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n23 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n24 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n25 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n26 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n27 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n28 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n29 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n30 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n31 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n32 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n33 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n34 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n35 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n36 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n37 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n38 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n39 sar_n 0 cap_cmim w=5.77u l=5.77u
xsar_n40 sar_n 0 cap_cmim w=5.77u l=5.77u

* Newton fails on the clock generator's latch and chains from a flat start. Each of its nets starts
* from its held level (clk high in phase 1), and Newton, with ngspice's gmin stepping where it needs
* it, then finds every state's operating point. The levels follow clock_level, so alterparam and
* reset carry them to each state.
.param clock_high = {clock_level * vdd} clock_low = {(1 - clock_level) * vdd}
* clock buffer
.nodeset v(xnetwork.xclock.clock_buffered)={clock_high} v(xnetwork.xclock.clock_inverted)={clock_low}
* phase 1 chain and outputs
.nodeset v(xnetwork.xclock.start1)={clock_low} v(xnetwork.xclock.delay1a)={clock_high}
+ v(xnetwork.xclock.early1)={clock_low} v(xnetwork.xclock.delay1c)={clock_high}
+ v(xnetwork.xclock.late1)={clock_low} v(xnetwork.xclock.wide1)={clock_high}
+ v(xnetwork.xclock.drive1e)={clock_low} v(xnetwork.xclock.drive1eb)={clock_high}
+ v(xnetwork.xclock.drive1)={clock_low} v(xnetwork.xclock.drive1b)={clock_high}
+ v(xnetwork.p1)={clock_high} v(xnetwork.p1b)={clock_low}
+ v(xnetwork.p1e)={clock_high} v(xnetwork.p1eb)={clock_low}
* phase 2 chain and outputs
.nodeset v(xnetwork.xclock.start2)={clock_high} v(xnetwork.xclock.delay2a)={clock_low}
+ v(xnetwork.xclock.early2)={clock_high} v(xnetwork.xclock.delay2c)={clock_low}
+ v(xnetwork.xclock.late2)={clock_high} v(xnetwork.xclock.wide2)={clock_low}
+ v(xnetwork.xclock.drive2e)={clock_high} v(xnetwork.xclock.drive2eb)={clock_low}
+ v(xnetwork.xclock.drive2)={clock_high} v(xnetwork.xclock.drive2b)={clock_low}
+ v(xnetwork.p2)={clock_low} v(xnetwork.p2b)={clock_high}
+ v(xnetwork.p2e)={clock_low} v(xnetwork.p2eb)={clock_high}

* Each held operating point serves all four loops of its phase and SAR state.

.control
set wr_singlescale
set wr_vecnames

* Turn off ngspice's fallback to a pseudo-transient, so that an operating point that Newton does not
* find fails the state instead of standing in for it.
optran 1 1 1 0 1u 0

foreach phase 1 2
  foreach sar 1 0

    * hold the clock in the phase, connect or remove the SAR
    if $phase = 1
      alterparam clock_level = 1
    else
      alterparam clock_level = 0
    end
    if $sar = 1
      alterparam sar_resistance = 1m
      set sar_name = on
    else
      alterparam sar_resistance = 1e12
      set sar_name = off
    end
    reset

    * record the held clock and the outputs' common mode
    op
    set held = phase{$phase}_sar_{$sar_name}
    let supply = v(vdd)
    let level = v(xnetwork.p$phase)
    let first_common = (v(v1p) + v(v1n)) / 2 - v(vcm)
    let second_common = (v(voutp) + v(voutn)) / 2 - v(vcm)
    echo loop_fd: phase $phase, SAR $sar_name, p$phase $&level V, common modes $&first_common V and $&second_common V from vcm
    wrdata loop_fd_held_{$held}.txt v(vdd) v(xnetwork.p$phase) v(vcm) v(v1p) v(v1n) v(voutp) v(voutn)

    foreach ota 1 2
      if $ota = 1
        set netp = v1p
        set netn = v1n
      else
        set netp = voutp
        set netn = voutn
      end

      foreach mode 0 1
        if $mode = 0
          set mode_name = differential
          set sign = 180
          set sum = -
        else
          set mode_name = common
          set sign = 0
          set sum = +
        end

        * inject voltage on both sides, then current
        alter vprobe{$ota}p acmag=1
        alter vprobe{$ota}n acmag=1
        alter vprobe{$ota}n acphase=$sign
        ac dec 40 10 3g
        let returned = -(v(pin{$ota}p) $sum v(pin{$ota}n)) / (v($netp) $sum v($netn))
        set voltage_plot = "$curplot"
        alter vprobe{$ota}p acmag=0
        alter vprobe{$ota}n acmag=0
        alter vprobe{$ota}n acphase=0
        alter iprobe{$ota}p acmag=1
        alter iprobe{$ota}n acmag=1
        alter iprobe{$ota}n acphase=$sign
        ac dec 40 10 3g
        alter iprobe{$ota}p acmag=0
        alter iprobe{$ota}n acmag=0
        alter iprobe{$ota}n acphase=0
        let forward = -(i(vprobe{$ota}p) $sum i(vprobe{$ota}n)) / 2
        let current_ratio = -forward/(forward + 1)
        let voltage_ratio = {$voltage_plot}.returned

        * combine the two injections (Tian)
        let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
        set case = {$mode_name}_ota{$ota}_{$held}
        wrdata loop_fd_{$case}.txt loop
        echo loop_fd: wrote loop_fd_{$case}.txt
      end
    end
  end
end
rusage
.endc
.end
