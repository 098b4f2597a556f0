Fully differential OTA DC gain in unity feedback
.param phase_one=1

* 1 TOhm from every node to ground, as in ota_fd_ac: a refresh capacitor's plate that a held phase
* leaves with no DC path still has an operating point
.option rshunt=1e12

* supply and bench bias current
vsupply vdd 0 {vdd}
ibench vdd ibias {ibias}

* The bias network, the CMFB and its switches are not drawn, so their schematics come in here.
xbias ibias vbn vbnc vbp vbpc vref vdd 0 bias_fd
.include $ROOT/cells/bias_fd.spice
.include $ROOT/cells/cmfb.spice
.include $ROOT/cells/tgate.spice

* common mode through the bench source resistance
vcommon cmsource 0 {vcm}
rcommon cmsource vcm 200

* CMFB clocks held in one phase through bench source resistances
vphase1 phase1_source 0 {vdd * phase_one}
rphase1 phase1_source p1 100
vphase1b phase1b_source 0 {vdd * (1 - phase_one)}
rphase1b phase1b_source p1b 100
vphase2 phase2_source 0 {vdd * (1 - phase_one)}
rphase2 phase2_source p2 100
vphase2b phase2b_source 0 {vdd * phase_one}
rphase2b phase2b_source p2b 100

* device in differential unity feedback, its arrays' plates on vcm, Tian probes at both outputs
xdut feedback_n feedback_p outp outn vcm vcm vcm vcm ctrl vbn vbnc vbp vbpc vdd 0 ota_fd
xcmfb outp outn ctrl vcm vref p1 p1b p2 p2b vdd 0 cmfb
vprobe_p feedback_p outp dc 0 ac 0
iprobe_p 0 feedback_p dc 0 ac 0
vprobe_n feedback_n outn dc 0 ac 0
iprobe_n 0 feedback_n dc 0 ac 0

* The sense capacitors give ctrl no DC path. Each is held at vcm - vref through 10 MOhm into ctrl by a
* source that follows its output, as in ota_fd_ac, whose comments give the reasons for the values.
bhold_p hold_p 0 v = v(outp) - v(vcm) + v(vref)
rhold_p hold_p ctrl 10meg
bhold_n hold_n 0 v = v(outn) - v(vcm) + v(vref)
rhold_n hold_n ctrl 10meg

* SAR input, 2 pF of cap_cmim units on each side
xload_p1 outp 0 cap_cmim w=5.77u l=5.77u
xload_p2 outp 0 cap_cmim w=5.77u l=5.77u
xload_p3 outp 0 cap_cmim w=5.77u l=5.77u
xload_p4 outp 0 cap_cmim w=5.77u l=5.77u
xload_p5 outp 0 cap_cmim w=5.77u l=5.77u
xload_p6 outp 0 cap_cmim w=5.77u l=5.77u
xload_p7 outp 0 cap_cmim w=5.77u l=5.77u
xload_p8 outp 0 cap_cmim w=5.77u l=5.77u
xload_p9 outp 0 cap_cmim w=5.77u l=5.77u
xload_p10 outp 0 cap_cmim w=5.77u l=5.77u
xload_p11 outp 0 cap_cmim w=5.77u l=5.77u
xload_p12 outp 0 cap_cmim w=5.77u l=5.77u
xload_p13 outp 0 cap_cmim w=5.77u l=5.77u
xload_p14 outp 0 cap_cmim w=5.77u l=5.77u
xload_p15 outp 0 cap_cmim w=5.77u l=5.77u
xload_p16 outp 0 cap_cmim w=5.77u l=5.77u
xload_p17 outp 0 cap_cmim w=5.77u l=5.77u
xload_p18 outp 0 cap_cmim w=5.77u l=5.77u
xload_p19 outp 0 cap_cmim w=5.77u l=5.77u
xload_p20 outp 0 cap_cmim w=5.77u l=5.77u
xload_p21 outp 0 cap_cmim w=5.77u l=5.77u
xload_p22 outp 0 cap_cmim w=5.77u l=5.77u
xload_p23 outp 0 cap_cmim w=5.77u l=5.77u
xload_p24 outp 0 cap_cmim w=5.77u l=5.77u
xload_p25 outp 0 cap_cmim w=5.77u l=5.77u
xload_p26 outp 0 cap_cmim w=5.77u l=5.77u
xload_p27 outp 0 cap_cmim w=5.77u l=5.77u
xload_p28 outp 0 cap_cmim w=5.77u l=5.77u
xload_p29 outp 0 cap_cmim w=5.77u l=5.77u
xload_p30 outp 0 cap_cmim w=5.77u l=5.77u
xload_p31 outp 0 cap_cmim w=5.77u l=5.77u
xload_p32 outp 0 cap_cmim w=5.77u l=5.77u
xload_p33 outp 0 cap_cmim w=5.77u l=5.77u
xload_p34 outp 0 cap_cmim w=5.77u l=5.77u
xload_p35 outp 0 cap_cmim w=5.77u l=5.77u
xload_p36 outp 0 cap_cmim w=5.77u l=5.77u
xload_p37 outp 0 cap_cmim w=5.77u l=5.77u
xload_p38 outp 0 cap_cmim w=5.77u l=5.77u
xload_p39 outp 0 cap_cmim w=5.77u l=5.77u
xload_p40 outp 0 cap_cmim w=5.77u l=5.77u
xload_n1 outn 0 cap_cmim w=5.77u l=5.77u
xload_n2 outn 0 cap_cmim w=5.77u l=5.77u
xload_n3 outn 0 cap_cmim w=5.77u l=5.77u
xload_n4 outn 0 cap_cmim w=5.77u l=5.77u
xload_n5 outn 0 cap_cmim w=5.77u l=5.77u
xload_n6 outn 0 cap_cmim w=5.77u l=5.77u
xload_n7 outn 0 cap_cmim w=5.77u l=5.77u
xload_n8 outn 0 cap_cmim w=5.77u l=5.77u
xload_n9 outn 0 cap_cmim w=5.77u l=5.77u
xload_n10 outn 0 cap_cmim w=5.77u l=5.77u
xload_n11 outn 0 cap_cmim w=5.77u l=5.77u
xload_n12 outn 0 cap_cmim w=5.77u l=5.77u
xload_n13 outn 0 cap_cmim w=5.77u l=5.77u
xload_n14 outn 0 cap_cmim w=5.77u l=5.77u
xload_n15 outn 0 cap_cmim w=5.77u l=5.77u
xload_n16 outn 0 cap_cmim w=5.77u l=5.77u
xload_n17 outn 0 cap_cmim w=5.77u l=5.77u
xload_n18 outn 0 cap_cmim w=5.77u l=5.77u
xload_n19 outn 0 cap_cmim w=5.77u l=5.77u
xload_n20 outn 0 cap_cmim w=5.77u l=5.77u
xload_n21 outn 0 cap_cmim w=5.77u l=5.77u
xload_n22 outn 0 cap_cmim w=5.77u l=5.77u
xload_n23 outn 0 cap_cmim w=5.77u l=5.77u
xload_n24 outn 0 cap_cmim w=5.77u l=5.77u
xload_n25 outn 0 cap_cmim w=5.77u l=5.77u
xload_n26 outn 0 cap_cmim w=5.77u l=5.77u
xload_n27 outn 0 cap_cmim w=5.77u l=5.77u
xload_n28 outn 0 cap_cmim w=5.77u l=5.77u
xload_n29 outn 0 cap_cmim w=5.77u l=5.77u
xload_n30 outn 0 cap_cmim w=5.77u l=5.77u
xload_n31 outn 0 cap_cmim w=5.77u l=5.77u
xload_n32 outn 0 cap_cmim w=5.77u l=5.77u
xload_n33 outn 0 cap_cmim w=5.77u l=5.77u
xload_n34 outn 0 cap_cmim w=5.77u l=5.77u
xload_n35 outn 0 cap_cmim w=5.77u l=5.77u
xload_n36 outn 0 cap_cmim w=5.77u l=5.77u
xload_n37 outn 0 cap_cmim w=5.77u l=5.77u
xload_n38 outn 0 cap_cmim w=5.77u l=5.77u
xload_n39 outn 0 cap_cmim w=5.77u l=5.77u
xload_n40 outn 0 cap_cmim w=5.77u l=5.77u

.control
option num_threads=1
save outp outn feedback_p feedback_n vprobe_p#branch vprobe_n#branch vcm ctrl

* Both held phases in turn; the figure is the lower of the two gains
set failed = 0
set worst = 1000
foreach phase 1 2
  if $phase = 1
    alterparam phase_one = 1
  else
    alterparam phase_one = 0
  end
  reset

  * held output common mode
  op
  let common_mode_v = (v(outp) + v(outn))/2
  let ctrl_v = v(ctrl)
  echo ota_fd_gain: phase $phase held, output common mode $&common_mode_v V, ctrl $&ctrl_v V

  * inject voltage, then current, in antiphase on the two sides, at low frequency only
  alter vprobe_p acmag=1
  alter vprobe_n acmag=1
  alter vprobe_n acphase=180
  ac dec 5 1 100
  let returned = -(v(outp) - v(outn))/(v(feedback_p) - v(feedback_n))
  set voltage_plot = "$curplot"
  alter vprobe_p acmag=0
  alter vprobe_n acmag=0
  alter iprobe_p acmag=1
  alter iprobe_n acmag=1
  alter iprobe_n acphase=180
  ac dec 5 1 100
  let forward = -(i(vprobe_p) - i(vprobe_n))/2
  let current_ratio = -forward/(forward + 1)
  let voltage_ratio = {$voltage_plot}.returned
  alter iprobe_p acmag=0
  alter iprobe_n acmag=0
  alter vprobe_n acphase=0
  alter iprobe_n acphase=0

  * combine the two injections (Tian); the DC gain is the loop gain at 1 Hz, kept only for a sound loop
  let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  if real(loop[0]) <= 0
    echo error ota_fd_gain: the loop gain in phase $phase is not positive at low frequency, no figure
    set failed = 1
  else
    let phase_gain = db(loop[0])
    echo ota_fd_gain: phase $phase held, loop gain $&phase_gain dB at 1 Hz
    if $&phase_gain < $worst
      set worst = $&phase_gain
    end
  end
end

* the lower gain of the two phases, printed only when both are sound
if $failed = 1
  echo error ota_fd_gain: no figure
else
  let gain_db = $worst
  print gain_db
end
rusage time
.endc
.end
