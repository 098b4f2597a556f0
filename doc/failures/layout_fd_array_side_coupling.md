# Interleaved FD arrays coupled the two summing nodes through their straps

## What was seen

The first drawing of the fully differential core's two integrating arrays, interleaved by whole columns, passed DRC and LVS, but `signoff extract signoff/ota_fd.toml ota_fd` found 17.6 fF between cpa and cpb, the top plates that the filter joins to the two summing nodes inn and inp, and 30.9 fF between cpa and cna, 3.4 fF more than the 27.5 fF of the units' own edge fringe (51 times the 0.540 fF that Magic finds on one lone unit).

## Cause

Each column's TopMetal2 strap ran down its centre, and where a column of array a stands beside one of array b (two places in the 7-column block) the two straps ran side by side 6.6 um apart over the whole column. The bottom plates joined through a Metal5 link that ran the full column length in the gap beside the column, 1.3 um from the top plates of the column and of its neighbour.

## Fix

A strap beside a column of the other array now lies 1.6 um off its column's centre, away from that neighbour, as far as TopVia2's enclosure in the top plate allows. The bottom plates join down the column's edge between the units, as in the single-ended core, and only the end unit's exit runs through the gap to the bus. Array b's wiring is array a's turned by 180 degrees, so both sides see the same parasitics. cpa-cpb fell to 9.6 fF and cpa-cna to 26.3 fF, no more than the units' own fringe. A TopMetal2 shield on vss between the two straps took cpa-cpb only to 8.7 fF and added 9.5 fF from each top plate to vss, so it was not kept. The remaining 9.6 fF and the 7.8 fF between cna and cnb come from the units of the two arrays that stand side by side in the block. Every figure is from `signoff extract` of a version of layout/ota_fd.tcl; the kept one is in doc/layout.rst.
