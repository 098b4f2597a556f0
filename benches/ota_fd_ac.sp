Fully differential OTA loop gain in unity feedback
.param phase_one=1
* Input common mode of the OTA less vcm, 0 V in the sign-off; make crossings sets it with --at
.param input_cm=0

* 1 TOhm from every node to ground. A miswired CMFB switch can leave a refresh capacitor's plate with
* no DC path in a held phase, and the operating point then has no solution; 1.5 V across 1 TOhm is
* 1.5 pA, under a thirtieth of the switches' leakage at 105 C that the holds carry.
.option rshunt=1e12

* supply and bench bias current
vsupply vdd 0 {vdd}
ibench vdd ibias {ibias}
xbias ibias vbn vbnc vbp vbpc vref vdd 0 bias_fd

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
xdut return_n return_p outp outn vcm vcm vcm vcm ctrl vbn vbnc vbp vbpc vdd 0 ota_fd
xcmfb outp outn ctrl vcm vref p1 p1b p2 p2b vdd 0 cmfb
vprobe_p feedback_p outp dc 0 ac 0
iprobe_p 0 feedback_p dc 0 ac 0
vprobe_n feedback_n outn dc 0 ac 0
iprobe_n 0 feedback_n dc 0 ac 0

* Shifts in the feedback paths hold each output at vcm plus its value while both inputs stay at vcm
* plus input_cm, as at the filter's summing nodes. Their level for the sweep, -input_cm, moves both
* inputs together while the CMFB holds the outputs at vcm, and the ends of the swing add to it. In the
* filter the input common mode at vcm +- 0.25 V moves the first OTA's summing nodes by about 0.1 V the
* other way (filter_fd_dc), so +-0.25 V here bounds it.
vshift_p feedback_p return_p dc {-input_cm}
vshift_n feedback_n return_n dc {-input_cm}

* The sense capacitors give ctrl no DC path. Each is held at vcm - vref, what the refresh leaves on
* it without switch charge, by a source that follows its output and 10 MOhm into ctrl. The switches'
* junction leakage into ctrl, up to 80 pA at ff, 3.6 V, 105 C, then moves the held common mode by
* under 0.5 mV, where 1 GOhm moved it by 40 mV. With 1.6 pF on ctrl in phase 1 and 2.4 pF in phase 2,
* the holds' pole lies at 20 and 13 kHz, three decades below the lowest common-mode crossover of
* loop_fd, 24 MHz at ss_hot. The sources are grounded, so that the holds' current stays off the
* outputs, where 10 MOhm would load the differential gain.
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
set wr_singlescale
set wr_vecnames
save outp outn feedback_p feedback_n return_p return_n vprobe_p#branch vprobe_n#branch vcm vref ctrl

* ngspice's fallback to a pseudo-transient stays on. Newton finds every operating point of the sound
* core, but not that of a CMFB whose loop is broken, whose outputs sit hundreds of mV off; the
* measurement refuses any figure whose held common mode lies outside its band.

foreach phase 1 2
  if $phase = 1
    alterparam phase_one = 1
    set operating_record = ota_fd_ac_phase1.op
    set loop_record = ota_fd_ac_phase1.txt
  else
    alterparam phase_one = 0
    set operating_record = ota_fd_ac_phase2.op
    set loop_record = ota_fd_ac_phase2.txt
  end
  reset

  * record the held output common mode
  op
  let common_mode_v = (v(outp) + v(outn))/2
  let vcm_v = v(vcm)
  let ctrl_v = v(ctrl)
  let vref_v = v(vref)
  let input_common_v = (v(return_p) + v(return_n))/2
  echo ota_fd_ac: phase $phase held, output common mode $&common_mode_v V, input common mode $&input_common_v V, ctrl $&ctrl_v V, vref $&vref_v V
  print common_mode_v vcm_v > $operating_record

  * inject voltage, then current, in antiphase on the two sides
  alter vprobe_p acmag=1
  alter vprobe_n acmag=1
  alter vprobe_n acphase=180
  ac dec 40 1 1g
  let returned = -(v(outp) - v(outn))/(v(feedback_p) - v(feedback_n))
  set voltage_plot = "$curplot"
  alter vprobe_p acmag=0
  alter vprobe_n acmag=0
  alter iprobe_p acmag=1
  alter iprobe_n acmag=1
  alter iprobe_n acphase=180
  ac dec 40 1 1g
  let forward = -(i(vprobe_p) - i(vprobe_n))/2
  let current_ratio = -forward/(forward + 1)
  let voltage_ratio = {$voltage_plot}.returned
  alter iprobe_p acmag=0
  alter iprobe_n acmag=0

  * combine the two injections (Tian) and record the loop gain
  let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  let loop_real = real(loop)
  let loop_imaginary = imag(loop)
  wrdata $loop_record loop_real loop_imaginary

  * loop gain at 1 Hz with the outputs at the ends of the swing in antiphase, about the inputs' level
  let input_shift = @vshift_p[dc]
  set input_shift = "$&input_shift"
  foreach shift 0.6 -0.6
    let shift_p = $input_shift + ($shift)
    let shift_n = $input_shift - ($shift)
    alter vshift_p dc = $&shift_p
    alter vshift_n dc = $&shift_n
    if $shift > 0
      set end = high
    else
      set end = low
    end
    set swing_record = ota_fd_ac_phase{$phase}_outp_{$end}.out

    * held operating point
    op
    let common_mode_v = (v(outp) + v(outn))/2
    let vcm_v = v(vcm)
    let outp_v = v(outp)
    let outn_v = v(outn)
    set operating_plot = "$curplot"

    * inject voltage, then current, at 1 Hz
    alter vprobe_p acmag=1
    alter vprobe_n acmag=1
    alter vprobe_n acphase=180
    ac lin 1 1 1
    let returned = -(v(outp) - v(outn))/(v(feedback_p) - v(feedback_n))
    set voltage_plot = "$curplot"
    alter vprobe_p acmag=0
    alter vprobe_n acmag=0
    alter iprobe_p acmag=1
    alter iprobe_n acmag=1
    alter iprobe_n acphase=180
    ac lin 1 1 1
    set current_plot = "$curplot"
    alter iprobe_p acmag=0
    alter iprobe_n acmag=0

    * A failed ac makes no plot, so each analysis must have made its own. A missing record then fails
    * the measurement.
    strcmp voltage_same "$voltage_plot" "$operating_plot"
    strcmp current_same "$current_plot" "$voltage_plot"
    if $voltage_same = 0
      echo error ota_fd_ac: the analysis in phase $phase with outp at the $end end failed and no record is written
    else
      if $current_same = 0
        echo error ota_fd_ac: the analysis in phase $phase with outp at the $end end failed and no record is written
      else
        let forward = -(i(vprobe_p) - i(vprobe_n))/2
        let current_ratio = -forward/(forward + 1)
        let voltage_ratio = {$voltage_plot}.returned
        let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
        let loop_real = real(loop)
        let loop_imaginary = imag(loop)
        let loop_db = db(loop)
        let common_mode_v = {$operating_plot}.common_mode_v
        let vcm_v = {$operating_plot}.vcm_v
        let outp_v = {$operating_plot}.outp_v
        let outn_v = {$operating_plot}.outn_v
        echo ota_fd_ac: phase $phase with outp at the $end end: outputs $&outp_v V and $&outn_v V and loop gain $&loop_db dB at 1 Hz
        print common_mode_v vcm_v outp_v outn_v loop_real loop_imaginary > $swing_record
      end
    end
  end
  alter vshift_p dc = $input_shift
  alter vshift_n dc = $input_shift
end
echo ota_fd_ac: loop gain written for both held phases
rusage time
.endc
.end
