Loop gain of each OTA in the filter with the clocks held
.include cells/biquad.spice
.param clock_level=1 sar_resistance=1m

* supply and bench bias current
vsupply vdd 0 {vdd}
ibench vdd ibias {ibias}

* common mode, input and clock through bench source resistances
* As a voltage source behind 200 Ohm, vcm carries about 1 pA, and a 1 pA wobble of that branch current
* can fail Newton's check against abstol with every node converged. Its Norton form has no branch current.
icommon 0 vcm {vcm / 200}
rcommon vcm 0 200
vinput input_source 0 {vcm}
rinput input_source vin 300
vclock clock_source 0 {vdd * clock_level}
rclock clock_source clk 100

* the filter's own network, the OTAs outside it
xnetwork vin vcm clk ibias sum1 v1 sum2 vout vbn vbnc vbp vbpc vdd 0 biquad_network
xota1 vcm sum1 pin1 sum1 v1 vbn vbnc vbp vbpc vdd 0 ota
xota2 vcm sum2 pin2 sum2 vout vbn vbnc vbp vbpc vdd 0 ota

* Tian probes between each out pin and its net, transparent until injected
vprobe1 v1 pin1 dc 0 ac 0
iprobe1 0 v1 dc 0 ac 0
vprobe2 vout pin2 dc 0 ac 0
iprobe2 0 vout dc 0 ac 0

* The integrating arrays block DC, so each is held by 1 MOhm, whose pole near 60 kHz lies three
* decades below the crossovers. At tt the margins agree within 0.01 degrees with 1 GOhm holds.
rhold1 sum1 v1 1meg
rhold2 sum2 vout 1meg

* SAR input, 2 pF, connected or removed by its bench resistor
rsar vout sar {sar_resistance}
xsar1 sar 0 cap_cmim w=5.77u l=5.77u
xsar2 sar 0 cap_cmim w=5.77u l=5.77u
xsar3 sar 0 cap_cmim w=5.77u l=5.77u
xsar4 sar 0 cap_cmim w=5.77u l=5.77u
xsar5 sar 0 cap_cmim w=5.77u l=5.77u
xsar6 sar 0 cap_cmim w=5.77u l=5.77u
xsar7 sar 0 cap_cmim w=5.77u l=5.77u
xsar8 sar 0 cap_cmim w=5.77u l=5.77u
xsar9 sar 0 cap_cmim w=5.77u l=5.77u
xsar10 sar 0 cap_cmim w=5.77u l=5.77u
xsar11 sar 0 cap_cmim w=5.77u l=5.77u
xsar12 sar 0 cap_cmim w=5.77u l=5.77u
xsar13 sar 0 cap_cmim w=5.77u l=5.77u
xsar14 sar 0 cap_cmim w=5.77u l=5.77u
xsar15 sar 0 cap_cmim w=5.77u l=5.77u
xsar16 sar 0 cap_cmim w=5.77u l=5.77u
xsar17 sar 0 cap_cmim w=5.77u l=5.77u
xsar18 sar 0 cap_cmim w=5.77u l=5.77u
xsar19 sar 0 cap_cmim w=5.77u l=5.77u
xsar20 sar 0 cap_cmim w=5.77u l=5.77u
xsar21 sar 0 cap_cmim w=5.77u l=5.77u
xsar22 sar 0 cap_cmim w=5.77u l=5.77u
xsar23 sar 0 cap_cmim w=5.77u l=5.77u
xsar24 sar 0 cap_cmim w=5.77u l=5.77u
xsar25 sar 0 cap_cmim w=5.77u l=5.77u
xsar26 sar 0 cap_cmim w=5.77u l=5.77u
xsar27 sar 0 cap_cmim w=5.77u l=5.77u
xsar28 sar 0 cap_cmim w=5.77u l=5.77u
xsar29 sar 0 cap_cmim w=5.77u l=5.77u
xsar30 sar 0 cap_cmim w=5.77u l=5.77u
xsar31 sar 0 cap_cmim w=5.77u l=5.77u
xsar32 sar 0 cap_cmim w=5.77u l=5.77u
xsar33 sar 0 cap_cmim w=5.77u l=5.77u
xsar34 sar 0 cap_cmim w=5.77u l=5.77u
xsar35 sar 0 cap_cmim w=5.77u l=5.77u
xsar36 sar 0 cap_cmim w=5.77u l=5.77u
xsar37 sar 0 cap_cmim w=5.77u l=5.77u
xsar38 sar 0 cap_cmim w=5.77u l=5.77u
xsar39 sar 0 cap_cmim w=5.77u l=5.77u
xsar40 sar 0 cap_cmim w=5.77u l=5.77u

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

    * check that the clock is held and both outputs sit near VCM
    * A failed operating point writes no vectors, so these defaults in the const plot refuse its state.
    setplot const
    let supply = 1
    let held = 0
    op
    let supply = v(vdd)
    let held = v(xnetwork.p$phase)
    let p1 = v(xnetwork.p1)
    let p2 = v(xnetwork.p2)
    let first = v(v1)
    let second = v(vout)
    echo loop: phase $phase, SAR $sar_name, p1 $&p1 V, p2 $&p2 V, v1 $&first V, vout $&second V
    * ngspice's continue here skipped the next SAR state as well, so the refusal is an else branch
    if held < supply/2
      echo loop: error phase $phase is not held high, no data written for it
    else
      foreach ota 1 2
        if $ota = 1
          set net = v1
        else
          set net = vout
        end

        * inject voltage, then current
        alter vprobe$ota acmag=1
        ac dec 40 10 3g
        let returned = -v(pin$ota)/v($net)
        set voltage_plot = "$curplot"
        alter vprobe$ota acmag=0
        alter iprobe$ota acmag=1
        ac dec 40 10 3g
        alter iprobe$ota acmag=0
        let forward = -i(vprobe$ota)
        let current_ratio = -forward/(forward + 1)
        let voltage_ratio = {$voltage_plot}.returned

        * combine the two injections (Tian)
        let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
        set case = ota{$ota}_phase{$phase}_sar_{$sar_name}
        wrdata loop_{$case}.txt loop
        echo loop: wrote loop_{$case}.txt
      end
    end
  end
end
rusage
.endc
.end
