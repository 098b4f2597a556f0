# Offset sigma differs between the schematic and the extracted core

## What was seen

With the same sizes, ota_offset over its 40 fixed seeds at tt read a sigma of 2.41 mV on the schematic (`signoff sim signoff/biquad.toml ota_offset --corner tt --schematic`) and 1.72 mV on the extracted core (the same command without `--schematic`).

## Cause

The schematic holds each device as one instance with ng fingers, while the extracted netlist holds one instance a finger (26 instances for each input device). The kit's mismatch model draws its threshold and current-factor terms in proportion to one over the square root of each instance's area, which comes to the same sigma either way. It also draws a length and width shift for every instance that does not scale with area. One instance takes one such draw for the whole device, while 26 instances average 26 draws. That term was about 1.2 mV of the first cut's offset.

## Fix

None in the design. The specification takes the offset row from the extracted core, so the row stands at 1.72 mV. The sizer holds the schematic's figure, the larger one, as its offset target (2.4 mV against the limit of 3 mV), so the design keeps its margin if the finger-by-finger averaging proves optimistic in silicon.
