# Integrating array wiring added 1 % between its plates

## What was seen

Extraction of the OTA core found 54.6 fF between cp and cn besides the 51 cap_cmim units of the integrating array. Magic's extraction (`extract all` and `ext2spice cthresh 0`) of a cell that holds one unit drawn by sg13g2::cap_cmim_draw (w = l = 5.77 um) finds 0.540 fF between its plates besides the device, the edge fringe that the kit's cap_cmim model carries already as its perimeter term, so 27.5 fF of it belonged to the units and 27.0 fF, about 1.1 % of the 2.55 pF array, to the layout. The filter's pole frequency and Q follow the integrating capacitance against its switched capacitors, so this part shifts the response directly.

Each figure is the sum of the capacitors between cp and cn in the netlist that `signoff extract` writes (capacitance only), with 51 times 0.540 fF taken off for the units' own fringe:

| Layout | cp-cn | Wiring |
| --- | --- | --- |
| Dummies on cn, cp on TopMetal1 straps, cn mesh beside them | 54.6 fF | 27.0 fF |
| Dummies on vss, cp on TopMetal1 straps, cn links apart | 34.3 fF | 6.7 fF |
| Dummies on vss, cp on TopMetal2 straps, cn links apart | 27.6 fF | 0.05 fF |

The first two rows come from `signoff extract` on a copy of signoff/ota.toml that points at the GDS of that version of layout/ota.tcl. The last row comes from `signoff run signoff/ota.toml -j 3 --out build/signoff/layout_fix_ota`, which ended SIGNOFF PASS.

## Cause

Three parts of the drawing coupled cp to cn outside the units:

- Every dummy had both plates on cn, so each active top plate beside a dummy coupled to the dummy's top plate.
- The Metal5 mesh of cn ran in the same gaps as the TopMetal1 straps of cp and beside the spine down the middle column, 0.3 um from them in plan.
- Each TopMetal1 strap between two top plates crossed the 0.8 um Metal5 margin of both bottom plates. This costs about 0.13 fF for each of the 50 straps that join 51 units, and no placement of the straps avoids it.

## Fix

The dummies now have both plates on vss, tied to the vss rail through a Metal5 strap and a via stack, and LVS still drops them. The cn links run down each column and along the middle row at the left and bottom edges of the bottom plates, outside the span of the top plates. The top plates rise through TopVia2 to TopMetal2 straps along the rows and a spine down the middle column, so no cp wire crosses a bottom plate's margin. The array keeps its place, pitch, common centroid and full dummy ring, and the cell keeps its size of 151.9 um by 98.7 um.

The wiring between cp and cn fell from 27.0 fF to 0.05 fF. cp-vss rose from 8.7 fF to 22.1 fF, since the active top plates at the block's edge now face dummies on vss; it loads the OTA's summing node and does not enter the integrating capacitance. cn-vss fell from 81.3 fF to 34.2 fF. The units' own 27.5 fF remains in the extracted netlist beside the model's perimeter term.
