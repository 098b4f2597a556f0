# Sizer predictions miss the benches away from the settle corner

## What was seen

The sizer's figures in sizer/ota_sizes.toml were set beside the last CI run (`signoff run signoff/biquad.toml`, OTA core extracted). The unity-gain frequency was predicted 6 to 11 % high at every corner, and the settling 13 % high at tt and 22 % high at ff_cold, though both matched at ss_hot where the settling is calibrated:

| Corner | UGF sizer (MHz) | UGF bench (MHz) | Settling sizer (ns) | Settling bench (ns) |
| --- | --- | --- | --- | --- |
| tt | 163.9 | 149.9 | 68.6 | 60.8 |
| ss_hot | 130.9 | 117.5 | 79.9 | 81.5 |
| ss_cold | 155.2 | 145.1 | 73.8 | 68.9 |
| ff_cold | 197.2 | 186.6 | 60.0 | 49.2 |

## Cause

Operating points of the sized core and its bias (the sizer's own deck, sizer/trim.py) show that the monomial fit reads the input pair's transconductance 3.5 to 6.9 % above its operating point at the five sizer corners. The unity-gain frequency was the fitted transconductance over the bench load, and the folding pole and the mirror's pole-zero pairs lower the real crossing by a further 3 to 5 %. The bias currents were right, because the tracking factors come from the same operating points.

The settle waveforms of the same CI run show the output stepping 0.06 to 0.11 V the wrong way as the phase opens, then slewing at a constant rate: 38.8 to 40.6 V/us at tt, 34.5 to 34.9 V/us at ss_hot, 32.4 to 33.9 V/us at ss_cold and 42.5 to 44.1 V/us at ff_cold (rising and falling step). At tt that is the whole folding current (236 uA at the operating point) into 6.1 pF, which is the load the bench carries: the SAR's 40 units, 42 units of fixed load, the damping branch's 10 units and the sampling and integrating arrays in series. The program counts 36 units of fixed load (the sizer's count, which the top level carries) and no damping branch. The linear tail then decays with a time constant of 6.5 to 7.0 ns at tt, 9.6 ns at ss_hot and 4.8 ns at ff_cold, a spread that the model's fixed 1 ns a switch cannot give. An operating point of one tgate at VCM reads 1609 Ohm at tt, 2941 Ohm at ss_hot and 947 Ohm at ff_cold. The settling ratio taken at ss_hot (1.296) therefore stood in for the missing load and for the slowest switches, and was applied at corners where the switches are three times faster.

The extraction now reads 70, 50, 43 and 45 fF on the folding, mirror, output and summing nets against the 62, 47, 42 and 37 fF in sizer/ota.py. The sizer's own ota_ac and settle benches on the committed sizes, run once with each set of wire loads, moved by 0.5 % in unity-gain frequency, 0.2 degrees in phase margin and 0.1 % in settling, so the wires explain none of these misses. Those schematic runs read a phase margin 2.2 to 2.4 degrees below the extracted core's at tt with either set, which is why the phase margin stays about 2 degrees low. Putting the extracted wire loads into the program moves the sizes (the pMOS cascode goes from 98.75 um in 10 fingers to 103.68 um in 12, and the tail current from 272.2 to 269.3 uA), so they were left as they are.

## Fix

The sizer keeps its program, and so its sizes, as they were. Its predictions now come from the sized design: the pair's transconductance from an operating point at each corner, the unity-gain frequency from the 0 dB crossing of the loop gain with the poles of the phase model, and the settling with the tgate's on resistance at each corner and the damping branch in the load. One ratio from the sizer's settle run at ss_hot (1.049) scales the settling. The sizer also predicts the passive crossings (ss with cap bcs, ff with cap wcs). `python3 -m sizer.compare` sets every prediction beside the benches on the page "Sizer against the benches". Against the same CI run and a run of the crossings (`signoff sim benches/crossings.toml ota_ac settle`, OTA core extracted), each prediction now lies within 1.63 dB in gain, 1.4 % in unity-gain frequency, 3.5 degrees (5.0 %) in phase margin and 5.6 % in settling.
