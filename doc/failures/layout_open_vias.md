# First drawn OTA core had no vias above Metal2

## What was seen

The first GDS of the OTA core was clean in DRC but `signoff extract signoff/ota.toml ota` found 310 nets against 17 in the schematic, and no device merged with its neighbours. The GDS held no Via2 or Via3 shapes at all.

## Cause

The kit's via helpers (sg13g2::via2_draw and the others) check the box size in internal units, while the layout script works in microns. Every via box then read as far below the minimum, and the helper printed a warning and drew nothing.

## Fix

The script switches to internal units around each call of a via helper. The same fault had left the TopVia1 of the dummy capacitors undrawn, and once they were drawn their TopMetal1 pads stood narrower than TM1.a's 1.64 um, so the TopMetal1 tab of each dummy now covers its pad.
