OTA loop gain in unity feedback
* supply and bench bias current
vsupply vdd 0 {vdd}
ibench vdd ibias {ibias}
xbias ibias vbn vbnc vbp vbpc vdd 0 bias

* common mode through the bench source resistance
vcommon cmsource 0 {vcm}
rcommon cmsource cm 200

* device in unity feedback, Tian probe at its output
xdut cm inverting out cm cm vbn vbnc vbp vbpc vdd 0 ota
vprobe feedback out dc 0 ac 0
iprobe 0 feedback dc 0 ac 0

* A shift in the feedback path holds the output at vcm plus its value while both inputs stay at vcm,
* as at the filter's summing nodes. It is 0 V for the sweep.
vshift feedback inverting dc 0

* SAR input, 2 pF of cap_cmim units
xload1 out 0 cap_cmim w=5.77u l=5.77u
xload2 out 0 cap_cmim w=5.77u l=5.77u
xload3 out 0 cap_cmim w=5.77u l=5.77u
xload4 out 0 cap_cmim w=5.77u l=5.77u
xload5 out 0 cap_cmim w=5.77u l=5.77u
xload6 out 0 cap_cmim w=5.77u l=5.77u
xload7 out 0 cap_cmim w=5.77u l=5.77u
xload8 out 0 cap_cmim w=5.77u l=5.77u
xload9 out 0 cap_cmim w=5.77u l=5.77u
xload10 out 0 cap_cmim w=5.77u l=5.77u
xload11 out 0 cap_cmim w=5.77u l=5.77u
xload12 out 0 cap_cmim w=5.77u l=5.77u
xload13 out 0 cap_cmim w=5.77u l=5.77u
xload14 out 0 cap_cmim w=5.77u l=5.77u
xload15 out 0 cap_cmim w=5.77u l=5.77u
xload16 out 0 cap_cmim w=5.77u l=5.77u
xload17 out 0 cap_cmim w=5.77u l=5.77u
xload18 out 0 cap_cmim w=5.77u l=5.77u
xload19 out 0 cap_cmim w=5.77u l=5.77u
xload20 out 0 cap_cmim w=5.77u l=5.77u
xload21 out 0 cap_cmim w=5.77u l=5.77u
xload22 out 0 cap_cmim w=5.77u l=5.77u
xload23 out 0 cap_cmim w=5.77u l=5.77u
xload24 out 0 cap_cmim w=5.77u l=5.77u
xload25 out 0 cap_cmim w=5.77u l=5.77u
xload26 out 0 cap_cmim w=5.77u l=5.77u
xload27 out 0 cap_cmim w=5.77u l=5.77u
xload28 out 0 cap_cmim w=5.77u l=5.77u
xload29 out 0 cap_cmim w=5.77u l=5.77u
xload30 out 0 cap_cmim w=5.77u l=5.77u
xload31 out 0 cap_cmim w=5.77u l=5.77u
xload32 out 0 cap_cmim w=5.77u l=5.77u
xload33 out 0 cap_cmim w=5.77u l=5.77u
xload34 out 0 cap_cmim w=5.77u l=5.77u
xload35 out 0 cap_cmim w=5.77u l=5.77u
xload36 out 0 cap_cmim w=5.77u l=5.77u
xload37 out 0 cap_cmim w=5.77u l=5.77u
xload38 out 0 cap_cmim w=5.77u l=5.77u
xload39 out 0 cap_cmim w=5.77u l=5.77u
xload40 out 0 cap_cmim w=5.77u l=5.77u

.control
option num_threads=1
save out feedback vprobe#branch

* inject voltage, then current
alter vprobe acmag=1
ac dec 40 1 1g
let returned = -v(out)/v(feedback)
set voltage_plot = "$curplot"
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g
let forward = -i(vprobe)
let current_ratio = -forward/(forward + 1)
let voltage_ratio = {$voltage_plot}.returned

* combine the two injections (Tian)
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

* record the loop gain for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ota_ac_loop.txt loop_db loop_phase

* find the first crossing of 0 dB
let count = length(loop_db)
let index = 1
let crossing = -1
while index < count
  if crossing < 0
    if loop_db[index] < 0
      let crossing = index
    end
  end
  let index = index + 1
end

* print the figures only for a sound loop
if real(loop[0]) <= 0
  echo error the loop gain is not positive at low frequency, no figures
else
  if crossing < 1
    echo error the loop gain never falls below 0 dB, no figures
  else
    let f = real(frequency)
    let below = crossing - 1
    let share = loop_db[below]/(loop_db[below] - loop_db[crossing])
    let gain_db = loop_db[0]
    let ugf_mhz = exp(ln(f[below]) + share*(ln(f[crossing]) - ln(f[below])))/1e6
    let pm_deg = 180 + loop_phase[below] + share*(loop_phase[crossing] - loop_phase[below])
    print gain_db
    print ugf_mhz
    print pm_deg
  end
end

* Turn off ngspice's fallback to a pseudo-transient, so that an end of the swing whose operating
* point Newton does not find fails instead of standing in for it.
optran 1 1 1 0 1u 0

* loop gain at 1 Hz with the output at each end of its swing
set swing_sound = 1
foreach shift 0.6 -0.6
  alter vshift dc = $shift
  if $shift > 0
    set end = high
  else
    set end = low
  end

  * inject voltage, then current, at 1 Hz
  set before_plot = "$curplot"
  alter iprobe acmag=0
  alter vprobe acmag=1
  ac lin 1 1 1
  let returned = -v(out)/v(feedback)
  set voltage_plot = "$curplot"
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac lin 1 1 1
  set current_plot = "$curplot"
  alter iprobe acmag=0

  * A failed ac makes no plot, so each analysis must have made its own.
  strcmp voltage_same "$voltage_plot" "$before_plot"
  strcmp current_same "$current_plot" "$voltage_plot"
  if $voltage_same = 0
    set swing_sound = 0
    echo error ota_ac: the analysis at the $end end of the swing failed and no swing figure is printed
  else
    if $current_same = 0
      set swing_sound = 0
      echo error ota_ac: the analysis at the $end end of the swing failed and no swing figure is printed
    else
      let forward = -i(vprobe)
      let current_ratio = -forward/(forward + 1)
      let voltage_ratio = {$voltage_plot}.returned
      let end_loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
      let end_gain_db = db(end_loop)
      if real(end_loop) > 0
        echo ota_ac: loop gain $&end_gain_db dB at 1 Hz with the output at the $end end of the swing
      else
        set swing_sound = 0
        echo error ota_ac: the loop gain at the $end end of the swing is not positive and no swing figure is printed
      end
      set {$end}_plot = "$current_plot"
    end
  end
end
alter vshift dc = 0

* print the swing figures only where both ends are sound
if $swing_sound = 1
  let gain_high_db = {$high_plot}.end_gain_db
  let gain_low_db = {$low_plot}.end_gain_db
  let swing_gain_db = gain_high_db
  if gain_low_db < gain_high_db
    let swing_gain_db = gain_low_db
  end
  print gain_high_db
  print gain_low_db
  print swing_gain_db
end
rusage time
.endc
.end
