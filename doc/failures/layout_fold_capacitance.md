# First drawn OTA core lost its phase margin to fold-node wiring

## What was seen

The first layout of the OTA core that matched its schematic gave 58.0 deg of phase margin at tt and 57.1 deg at tt with 3.0 V and 105 C, against the specification's 60 deg. The same sizes on the schematic with the estimated wire loads read 61.2 deg. Extraction put 219 fF of wiring on each folding node, of which 120 fF went to the tail node, against the sizer's estimate of 20 fF. The runs were `signoff sim` of the ota_ac bench on a copy of signoff/biquad.toml that gives the ota cell its layout, with the sizes of that hour (input pair 38 fingers of 9.55 um).

## Cause

The input pair had 19 two-finger units per device, an odd count that no common-centroid row can hold, so the script fell back to single-finger units. Each finger then had a drain strip of its own, with its Metal1 and a full-length Metal2 strap running beside a tail strip for the whole finger width, and every Metal3 track crossed all of them.

## Fix

The script now draws two-finger units that share their drain strip, and splits one of them into two single fingers where the count of two-finger units would be odd, so that each kind of unit comes in pairs and the pair stays point-symmetric. Each strip's Metal2 runs only from its nearer end to its own Metal3 track. The folding nodes fell to 92 fF with the same sizes and the phase margin rose to 61.8 deg at tt. With the sizes now in cells/ota.spice they carry 62 fF each, and the phase margin of the extracted core is 64.8 deg at ff, 3.0 V, 105 C.
