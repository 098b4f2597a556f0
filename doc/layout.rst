OTA core layouts
================

Two OTA cores are drawn, each by one Magic Tcl script from the kit's device
generators (sg13g2::sg13_hv_nmos_draw, sg13_hv_pmos_draw and cap_cmim_draw):
the single-ended folded-cascode OTA of cells/ota.spice with its 51-unit
integrating array (layout/ota.tcl), and the fully differential core of
cells/ota_fd.spice with its two 51-unit arrays (layout/ota_fd.tcl, see
"Fully differential core" below). Each script reads w, l and ng of every
transistor and the count and size of the cap_cmim units from its schematic
each time it runs, so the layout follows the schematic. It places the units
and draws straight wires between them, and writes build/layout/ota.gds or
build/layout/ota_fd.gds. The procedures that both scripts use (the schematic
reader, the rectangle and via helpers, the unit cells, the MOS row drawer,
the taps, the guard rings with the supply rails, the channel's trunks, the
dummy ring's tabs and its tie to vss, the pins and the inner nets' labels)
stand once, in layout/draw.tcl, which both source.

.. image:: ota_layout.png
   :width: 100%

The picture draws every layer from NWell to TopMetal2, with the TopMetal2
straps that join the array's top plates (cp) on top.

Building the layout
-------------------

Run these commands from the project root, or `make layout` and
`make layout-plot`, which run the same:

.. code-block:: sh

   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota.tcl
   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota_fd.tcl
   build/venv/bin/python layout/plot.py

The first two write build/layout/ota.gds and build/layout/ota_fd.gds (and
the .mag files beside them) in about a second each. The third renders both
GDS files to doc/ota_layout.png and doc/ota_fd_layout.png with KLayout and
fails if a picture grows past 200 kB. A script that stops on one of its
checks exits with status 1 and leaves no GDS behind.

Floorplan
---------

The single-ended core's transistors stand in horizontal rows on the left,
its capacitor array on the right. From the bottom up the rows are:

.. list-table::
   :header-rows: 1
   :widths: 16 18 22 22 22

   * - Row
     - Devices
     - Gate bar
     - Strips at unit ends
     - Middle strips
   * - tail
     - xtail, one unit of all its fingers
     - vbn, top
     - vss, straight into the rail
     - tail
   * - pair, one or two rows
     - xin1, xin2, dummy unit at each end
     - inp top, inn bottom
     - tail
     - fold1, fold2
   * - mirror
     - xmir1, xmir2
     - mirror, top
     - vss, straight into the tap
     - low1, low2
   * - nMOS cascodes
     - xcasn1, xcasn2
     - vbnc, top
     - low1, low2
     - mirror, out
   * - pMOS cascodes
     - xcasp1, xcasp2
     - vbpc, bottom
     - mirror, out
     - fold1, fold2
   * - folding sources
     - xsrc1, xsrc2
     - vbp, bottom
     - vdd, straight into the rail
     - fold1, fold2

Each unit has two fingers that share their middle strip, so the noisiest
and most capacitive node of a device (the folding node, the mirror node or
the output) sits on the shared strip. Source and drain strips rise on
Via1 and Via2 to Metal3 tracks that run along the row, each strip's Metal2
only as long as it must be to reach its own track. The tracks run left
into a channel of vertical Metal4 trunks, one a net, with fold1, fold2
and out nearest the rows. The gate bars run on Metal1 along the row
edge and leave it on Metal2 to their trunks.

The pair takes two rows when one row would stand more than 1.4 times as
long as the widest other row, which is the case with the present sizes
(30 fingers of 9.70 um each).

Matching and dummies
--------------------

Each pair is drawn point-symmetric. A device's fingers come as two-finger
units, with one of them split into two single fingers where the count of
two-finger units would be odd, so every kind of unit comes in pairs. Half
of the units go left to right in ABBA order, single fingers last, and the
other half follow in reverse. In one row the pair is then mirror-symmetric
about the row's centre. The input pair in two rows has the second row
reversed, so both centroids sit at the centre of the pair in both
directions. A device with an odd finger count would leave one unit without
a partner, and the script then interdigitates that pair only.

Each input pair row has one two-finger dummy unit at each end, with its
gate, drain and source strapped into the substrate tap, so LVS drops it.

The integrating array holds its 51 units in an active block of odd width
and height (7 by 9 with the present count), with the 12 spare positions
taken in point-symmetric pairs from the block's corners. A full ring of
dummy units surrounds the block. The script picks the block that gives the
smallest cell.

The array's wiring keeps cp and cn apart, so that the capacitance between
them is the units' own:

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Plates
     - Net
     - Wiring
   * - Active top plates
     - cp
     - TopVia2 in the middle of each plate, TopMetal2 straps along the
       rows and a spine down the middle column
   * - Active bottom plates
     - cn
     - Metal5 links down each column and along the middle row, at the
       left and bottom edges of the bottom plates, outside the span of
       the top plates
   * - Dummy top and bottom plates
     - vss
     - ring units through a TopVia1 on a Metal5 tab outside the ring and
       a Metal5 link in each gap of the ring, inner spares through the
       unit beside them on both metals, the ring to the vss rail through
       a Metal5 strap and a via stack at the rail's right end

Thus cp and cn meet only in the units: no cp strap runs over a bottom
plate's margin or beside a cn link, and no dummy beside an active unit
sits on cn. A TopMetal1 strap between two top plates would cross both
bottom plate margins: a version of the script with such straps gave 6.7 fF
of wiring between cp and cn in `signoff extract`, about 0.13 fF for each
of its 50 straps. The dummies have both plates on vss, so LVS drops them.
Keep other routing of the level above off TopMetal2 over the array, where
it would couple to cp.

Ties, wells and rails
---------------------

A p+ tap strip of 0.8 um runs below and above every nMOS row, and two
vertical strips close them into a guard ring around each row. Every N+
diffusion then lies within a finger width plus 1 um of a substrate tie,
far inside LU.b's 20 um. The two pMOS rows sit in one n-well with n+ tap
strips between and around them, tied to vdd. The supply rails are 4 um
of Metal1 and Metal2 along the bottom (vss) and top (vdd) of the rows.

Ports
-----

Every port is a labelled pin on metal of the top cell:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Port
     - Layer
     - Place
   * - inp, inn, out, vbn, vbnc, vbp, vbpc
     - Metal4
     - bottom end of the net's trunk in the left channel
   * - vdd, vss
     - Metal2
     - left end of the top and bottom rail
   * - cp
     - TopMetal2
     - row strap beside the array's centre unit
   * - cn
     - Metal5
     - link between the first two units of the array's middle row

The inner nets fold1, fold2, mirror, tail, low1 and low2 carry labels on
their trunks too, so that probes and the extracted netlist use the
schematic's names.

Results
-------

The figures below come from `signoff run signoff/ota.toml` in make test,
run by .ci/run on a clean clone of 13ad707 on 2026-12-26, on the layout
drawn from the present cells/ota.spice. The run ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - Size
     - 164.7 um by 98.7 um, 16248 um2 (ota.area_um2)
   * - DRC, the kit's KLayout deck
     - no violation (density and antenna rules not run)
   * - LVS
     - 62 devices and 11 ports match, the shorted dummies dropped
   * - Extraction, capacitance only
     - 525.6 fF of wiring capacitance, summed by layout/reduce.py from `signoff extract`
   * - Planted layout faults tail_gate_on_vbnc and cascode_gate_on_vbp
     - both caught by lvs

The ota_gain row simulates the extracted core, with the bias network on
its schematic, in unity feedback into 2 pF (benches/ota_gain.sp):

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - DC gain
     - Limit
     - Source
   * - tt
     - 69.43 dB
     - at least 66 dB
     - extracted
   * - ss_hot
     - 69.41 dB
     - at least 66 dB
     - extracted
   * - ss_cold
     - 68.21 dB
     - at least 66 dB
     - extracted
   * - ff_cold
     - 69.10 dB
     - at least 66 dB
     - extracted

Extraction of the drawing before the last resizing found this wiring
capacitance on the OTA's inner nets, summed over every coupling, beside the
estimates that the schematic carried before the core was drawn. The last
resizing narrowed the fingers by 2 to 3 % and left the floorplan as it was:

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Net
     - Extracted
     - Largest parts
   * - fold1
     - 79.2 fF
     - 18.1 fF to tail, 11.3 fF to fold2 (estimate 20 fF)
   * - fold2
     - 78.2 fF
     - 20.1 fF to tail, 11.3 fF to fold1 (estimate 20 fF)
   * - out
     - 45.9 fF
     - 13.6 fF to mirror, 10.7 fF to fold2 (estimate 30 fF)
   * - inn
     - 57.7 fF
     - 29.0 fF to vss, 12.2 fF to tail (estimate 15 fF)
   * - mirror
     - 54.2 fF
     - 13.6 fF to out, 12.7 fF to vss

The array's plates carry this capacitance besides the 51 cap_cmim
devices:

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Between
     - Extracted
     - Parts
   * - cp and cn
     - 27.6 fF
     - 27.5 fF of the units' own edge fringe (51 times the 0.540 fF that
       Magic finds on one lone unit) and 0.05 fF of wiring
   * - cp and vss
     - 22.1 fF
     - mostly active top plates beside the dummies' top plates
   * - cn and vss
     - 34.2 fF
     - active bottom plates beside the dummies, and the substrate

Magic extracts the units' own edge fringe besides the devices, while the
kit's cap_cmim model carries the same edge as its perimeter term, so the
extracted netlist counts it twice and simulations of the extracted core
see the integrating array about 1.1 % high. The wiring part is 0.002 % of
the array's 2.55 pF. The earlier drawing, with the dummies on cn and cp on
TopMetal1 straps, gave 54.6 fF between cp and cn in the same extraction,
27.0 fF of it wiring (see "Integrating array wiring added 1 % between its
plates" in doc/failures).

Note that the bench includes cells/bias.spice itself, since the bias
network is not drawn and not listed in signoff/ota.toml. signoff copies
that subcircuit into the deck as it stands and notes the 52 kit devices
that lie in no layout (the bias network and the 2 pF load).

Reduced extraction
------------------

Magic's netlist of the core holds one transistor a finger and every dummy:
150 MOS and 99 cap_cmim instances, against 11 and 51 in the schematic. A
whole-filter run on it costs about three times its schematic run, so the
configurations of kind models simulate a reduced extraction instead.
`make reduced` runs `signoff extract signoff/ota.toml ota`, which writes
Magic's netlist to build/extracted/ota.spice, and then layout/reduce.py,
which writes build/reduced/ota.spice. make builds it before every sign-off
run, and it is never committed. signoff/biquad.toml names it as the ota
cell's extracted netlist (the variable ota_netlist), and signoff checks in
each run that it matches the schematic and holds at least half of Magic's
wiring capacitance (it holds all of it). signoff/ota.toml keeps Magic's own netlist, so DRC, LVS, the
core's gain row and its layout faults stand on the drawn devices finger by
finger.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - In Magic's netlist
     - In the reduced netlist
   * - Fingers with the same four nets, in either orientation, the same
       length and the same finger width
     - one instance, with w, ad, as, pd and ps summed and ng the number of
       fingers; a finger drawn the other way round adds its source area and
       perimeter to the merged device's drain and the reverse
   * - Fingers of a device whose gate is on inp, inn, mirror or vbp
     - dealt in turn to 3, 3, 3 and 4 instances of that device
   * - A transistor or capacitor unit whose terminals all sit on one net
       (8 dummy fingers and 48 dummy units)
     - dropped
   * - The 51 cap_cmim units of the array
     - kept, unit by unit
   * - Every wiring capacitor (89, 532.46 fF)
     - kept as it is
   * - A line that it can't read, a device other than sg13_hv_nmos,
       sg13_hv_pmos and cap_cmim, or a file with no subcircuit
     - the script stops with a message that names the line

The reduced core holds 25 transistors and 51 units. The instance counts come
from the offset. The kit draws a length and width shift of 3 nm once an
instance, not scaled by area, so a device merged into one instance draws it
once where Magic's fingers draw it each. Fully merged, the length draws of the
input pair, the folding sources and the mirror raise the offset sigma by 13 %
against Magic's netlist over 1920 mismatch samples. Dealt to 3, 4 and 3
instances, they raise it by 1.7 %, within the comparison's 5 %, while a
whole-filter run takes about 1.2 times its schematic run.
doc/verification.rst (Reduced extraction) gives each device's share and the
comparison with Magic's netlist. Run `make reduced-compare` to repeat it
after a change of the core.

Rule script
-----------

layout/rules.py measures two of the kit's rules on the GDS, as well as the
kit's DRC. `make rules` runs it on build/layout/ota.gds and build/layout/ota_fd.gds,
and CI runs it in `make test`. Add the top cell's name as a second argument if a file has
more than one top cell.

For LU.b, the script takes N+ active outside a well and the substrate ties
(P+ active outside a well) as the kit's DRC deck defines them. It grows the
ties in a circle by a radius found by bisection, so lu_b_worst_um is the
largest distance from any point of N+ to its nearest tie, to about 1 nm.
Note that this is stricter than the kit's deck, which passes a whole N+
shape once any part of it lies within 20 um of a tie. For the wide-metal
rules it finds the wide parts of each metal as the kit's deck does, by
shrinking by half the width and growing back, and reports the smallest
space beside a wide part over a parallel run longer than the rule's as
RULE_space_um beside RULE_limit_um. A space is printed only when it is
under twice its limit, and TopMetal2 under the inductor marker is left out.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Rule
     - Wide line
     - Parallel run
     - Space at least
   * - LU.b
     - N+ outside a well
     - 
     - within 20 um of a tie
   * - M1.e
     - wider than 0.3 um
     - above 1 um
     - 0.22 um
   * - M2.e to M5.e
     - wider than 0.39 um
     - above 1 um
     - 0.24 um
   * - M1.f, M2.f to M5.f
     - wider than 10 um
     - above 10 um
     - 0.6 um
   * - TM2.bR
     - wider than 5 um
     - above 50 um
     - 5 um

The last line reads RULES PASS (exit 0) or RULES FAIL with the broken
rules (exit 1). A missing or unreadable file, a missing top cell, or a
layout with no N+ outside a well ends with RULES FAIL: cannot measure
(exit 2), and a layout with N+ but no tie fails LU.b. tests/test_layout_rules.py
draws its own small layouts on each side of every limit.

On the present core (`make rules` on the working tree of this change, and in
make test), lu_b_worst_um reads 5.75 um against 20 um and the only wide-metal
space under twice its limit is M1.e, 0.40 um against 0.22 um. The verdict is
RULES PASS. An earlier version of this guide gave 5.88 um, a figure of the
drawing before the last resizing.

Following the schematic
-----------------------

On an earlier sizing, the layout was drawn once more in a copy with the
input pair 10 % wider (235.83 um in 22 fingers) and checked with `signoff run --only drc,lvs`
on a copy of the configuration that points at it. DRC and LVS passed, with
the same cell size. Finger widths are rounded to 10 nm and lengths land on
Magic's 5 nm grid about the finger's centre (a length of 1.135 um, which an earlier sizing gave, was drawn as 1.14 um),
both well inside LVS's 1 %.

Fully differential core
-----------------------

layout/ota_fd.tcl draws the fully differential core of cells/ota_fd.spice
(subcircuit ota_fd): the tail, the input pair, the folding sources, the
pMOS and nMOS cascodes, the sinks on ctrl, and the two 51-unit integrating
arrays a (cpa, cna) and b (cpb, cnb) in one interleaved block. It uses the
single-ended core's unit cells, rows, taps and trunks from layout/draw.tcl
and writes build/layout/ota_fd.gds with the top cell ota_fd, 201.3 um by
171.2 um.

.. image:: ota_fd_layout.png
   :width: 100%

Build it with the second command under "Building the layout". It prints the
cell size, the row counts, the arrays' columns and their common centroid.

Floorplan of the fully differential core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transistors stand in rows on the left, each row centred on one vertical
axis, and the arrays' block on the right, centred on the rows in height.
From the bottom up the rows are:

.. list-table::
   :header-rows: 1
   :widths: 16 20 18 22 24

   * - Row
     - Devices
     - Gate bar
     - Strips at unit ends
     - Middle strips
   * - tail
     - xtail, one unit of all its 14 fingers
     - vbn, top
     - vss, straight into the rail
     - tail
   * - pair, two rows
     - xin_p, xin_n, dummy unit at each end
     - inp top, inn bottom
     - tail
     - foldp, foldn
   * - sinks
     - xsink_outp, xsink_outn
     - ctrl, top
     - vss, straight into the tap
     - low_outp, low_outn
   * - nMOS cascodes
     - xncascode_outp, xncascode_outn
     - vbnc, top
     - low_outp, low_outn
     - outp, outn
   * - pMOS cascodes
     - xcascode_p, xcascode_n
     - vbpc, bottom
     - outn, outp
     - foldp, foldn
   * - folding sources, four rows
     - xsource_p, xsource_n
     - vbp, bottom
     - vdd, straight into the tap above
     - foldp, foldn

The sinks, the cascodes and the tail take one row each. A longer pair takes
as many rows as keep each row within 1.4 times the longest of those, the
sinks' 64.6 um. With the present sizes the input pair (54 fingers of
9.94 um a device, 149 um in one row) takes two rows, and the folding
sources (54 fingers of 9.87 um at 2.41 um length a device, 335 um in one
row) take four.

The Metal4 trunks stand in the left channel in this order, the folding
nodes nearest the rows: ctrl, vbn, low_outp, vbnc, low_outn, inp, tail,
inn, outp, vbpc, outn, foldp, vbp, foldn. No two trunks of opposite sides
stand side by side, and the trunk between each such pair reaches at least
as far as they do: vbp, which runs the full height, between the folding
nodes, and vbpc between the outputs. Over the rows, tail's Metal3 track
lies between foldp's and foldn's in the input pair rows. A row of two
devices that has only their two tracks, such as the sinks and the folding
sources, has them side by side.

Matching and dummies of the fully differential core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every pair is drawn as in the single-ended core: two-finger units, one of
them split into two single fingers where the count of two-finger units
would be odd, half of the units in ABBA order. A pair in one row is
mirror-symmetric. In more rows, layout/draw.tcl cuts the half into pieces
of about equal length: row k and the row as far from the top hold a piece
and the same piece reversed, and a middle row of an odd count would hold a
shorter piece followed by itself reversed. Since the rows are centred on
one axis, the pair is then point-symmetric and both devices' centroids sit
at its centre. Measured on the GDS (finger-weighted unit positions), each
pair's two devices share their centroid in x to 1 nm. Each input pair row
has a two-finger dummy unit at each end with gate, drain and source on the
substrate tap, so LVS drops the 8 dummy fingers.

Integrating arrays
~~~~~~~~~~~~~~~~~~

Both arrays stand in whole columns of equal height, interleaved about a
middle column of dummies. With k columns a side the columns lie at
positions -k to k, and array a takes the k positions whose sum is zero,
so that both arrays' centroids fall on the middle column's centre. Of the
possible choices the script takes the one whose squared positions split
most evenly between the arrays, and of the column counts that divide the
unit count (up to 8 a side) the one that gives the smallest cell. With 51
units a side that is 3 columns of 17 units each: array a at -3, 1 and 2,
array b at -2, -1 and 3. The squared positions (14 each) split evenly, so
a gradient that is linear, or quadratic across the columns, changes both
arrays alike. A full ring of dummy units surrounds the 7 by 17 block. The
script computes both centroids from the units it placed and stops if they
part by more than 1 nm; both lie at (160.985, 61.420) um in the cell.

Array a's wiring leaves the block at the bottom and array b's at the top,
so the two sides' wires never run side by side, and array b's wiring is
array a's turned by 180 degrees, so both sides see the same parasitics:

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Plates
     - Net
     - Wiring
   * - Active top plates
     - cpa, cpb
     - TopVia2 on each plate, a TopMetal2 strap down each column, and a
       TopMetal2 bus over the ring row below the block (a) or above it
       (b). A strap beside a column of the other array lies 1.6 um off its
       column's centre, away from that neighbour.
   * - Active bottom plates
     - cna, cnb
     - Metal5 links between the units down the left edge (a) or right
       edge (b) of each column, outside the span of the top plates; the
       end unit leaves through a Metal5 link in the gap beside the column
       whose neighbour is of the same array or a dummy, through the ring's
       gap to a Metal5 bus beyond the ring units' tabs
   * - Dummy top and bottom plates
     - vss
     - each ring unit's bottom plate to its top plate through TopVia1 on a
       Metal5 tab outside the ring, TopMetal1 links between the ring
       units' top plates all round, the middle column's units to each
       other and to the ring on Metal5 and TopMetal1 down its centre, the
       ring to the vss rail through a Metal5 strap and a via stack at the
       rail's right end

The ring units join on TopMetal1 rather than Metal5, because the exit
links pass through the ring's gaps. A column's top and bottom plate wiring
cross only where an exit link passes under the TopMetal2 bus. LVS drops the
69 dummy units, whose plates are both on vss.

Ties, wells and rails of the fully differential core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

As in the single-ended core, a p+ tap strip of 0.8 um runs below and above
every nMOS row, and two vertical strips close them into a guard ring
around each row. The pMOS cascode row and the four rows of folding sources
sit in one n-well, 2 um above the last substrate tap, with n+ tap strips
on vdd between and around them. The supply rails are 4 um of Metal1 and
Metal2 along the bottom (vss) and top (vdd) of the rows, against the
core's supply current of about 1.2 mA.

Ports of the fully differential core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every port is a labelled pin on metal of the top cell, in the subcircuit's
order (inp inn outp outn cpa cna cpb cnb ctrl vbn vbnc vbp vbpc vdd vss):

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Port
     - Layer
     - Place
   * - inp, inn, outp, outn, ctrl, vbn, vbnc, vbp, vbpc
     - Metal4
     - bottom end of the net's trunk in the left channel
   * - vdd, vss
     - Metal2
     - left end of the top and bottom rail
   * - cpa, cpb
     - TopMetal2
     - middle of the array's top-plate bus, below the block (cpa) or above
       it (cpb)
   * - cna, cnb
     - Metal5
     - middle of the array's bottom-plate bus, below the block (cna) or
       above it (cnb)

The inner nets foldp, foldn, tail, low_outp and low_outn carry labels on
their trunks, so that the extracted netlist uses the schematic's names.

Results of the fully differential core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from `signoff run signoff/ota_fd.toml -j 3` on the
working tree of 3902309 with this layout's changes, on 2026-12-26, on the
layout drawn from the present cells/ota_fd.spice. The run ended SIGNOFF
PASS, and so did the same configuration in make test by .ci/run on a clean
clone of 737edea, with the same size and gains.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - Size
     - 201.3 um by 171.2 um, 34460 um2 (ota_fd.area_um2)
   * - DRC, the kit's KLayout deck
     - no violation (density and antenna rules not run)
   * - LVS
     - 113 devices and 15 ports match, the shorted dummies dropped
   * - Extraction, capacitance only
     - 1337.7 fF of wiring capacitance (ota_fd.wiring_fF)
   * - Planted layout fault array_bottom_plates_crossed
     - caught by lvs

The ota_fd_gain row simulates the extracted core in differential unity
feedback into 2 pF on each side, with its CMFB held in each phase in turn,
and reads the lower of the two gains (benches/ota_fd_gain.sp). The bias
network, the CMFB and its switches are not drawn, so the bench includes
their schematics:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Differential DC gain
     - Limit
     - Source
   * - tt
     - 72.00 dB
     - at least 66 dB
     - extracted
   * - ss_hot
     - 70.48 dB
     - at least 66 dB
     - extracted
   * - ss_cold
     - 71.44 dB
     - at least 66 dB
     - extracted
   * - ff_cold
     - 72.64 dB
     - at least 66 dB
     - extracted

Extraction in the same run found this wiring capacitance on the core's
inner nets, summed over every coupling, beside the estimated wire loads
that cells/ota_fd.spice carried before the core was drawn:

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Net
     - Extracted
     - Largest parts
   * - foldp
     - 160.2 fF
     - 47.4 fF to vbp, 32.8 fF to tail, 23.1 fF to vdd, 12.4 fF to foldn
       (estimate 62 fF)
   * - foldn
     - 154.9 fF
     - 45.6 fF to vbp, 33.1 fF to tail, 25.2 fF to vdd, 12.4 fF to foldp
       (estimate 62 fF)
   * - outp
     - 40.3 fF
     - 10.8 fF to low_outp, 5.6 fF to vbpc, 5.0 fF to outn (estimate 42 fF)
   * - outn
     - 41.6 fF
     - 10.2 fF to low_outn, 9.3 fF to foldp, 5.0 fF to outp (estimate 42 fF)
   * - inp
     - 107.7 fF
     - 57.0 fF to vss, 22.7 fF to tail, 17.4 fF to foldp, 4.7 fF to inn
       (estimate 37 fF)
   * - inn
     - 105.1 fF
     - 53.2 fF to vss, 22.6 fF to tail, 17.4 fF to foldn, 4.7 fF to inp
       (estimate 37 fF)
   * - tail
     - 136.7 fF
     - about 33 fF to each folding node and 23 fF to each input
   * - low_outp, low_outn
     - 53.2 fF, 50.6 fF
     - 11.9 fF to each other, about 10 fF to their outputs

The capacitance between the two sides' nets is 12.4 fF between foldp and
foldn, 5.0 fF between outp and outn, 4.7 fF between inp and inn, 4.3 fF
from each input to the other side's folding node and 11.9 fF between the
low nodes. The arrays' plates carry this capacitance besides the 102
cap_cmim devices:

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Between
     - Extracted
     - Parts
   * - cpa and cna, cpb and cnb
     - 26.3 fF each
     - the units' own edge fringe, less than the 27.5 fF that 51 lone
       units would give, so no wiring part shows
   * - cpa and cpb
     - 9.6 fF
     - mostly the units of the two arrays that stand side by side in the
       block, between the summing nodes in the filter
   * - cna and cnb
     - 7.8 fF
     - the same units' bottom plates
   * - cpa and cnb, cpb and cna
     - 1.0 fF each
     - 
   * - cpa and vss, cpb and vss
     - 38.3 fF each
     - active top plates beside the dummies, and the TopMetal2 buses over
       the ring
   * - cna and vss, cnb and vss
     - 47.1 fF each
     - active bottom plates beside the dummies, and the substrate

The two sides' figures are equal to 0.1 fF on the arrays and within 6 %
on the inner nets. The rows are not mirror images of each other: the
input pair's inp gates lie on the top edge of its rows and the inn gates
on the bottom edge, and each row's tracks stand in one order.

The rows of signoff/biquad_fd.toml simulate the reduced extraction of this
core (see "Reduced extraction of the fully differential core" below), so
they see the extracted wiring: about 2.5 times the schematic's former
estimate on each folding node and 2.9 times on each input. The FD program
and its bench runs keep the estimates (sizer/core.py).

On the same layout, `make rules` (layout/rules.py on
build/layout/ota_fd.gds) reads lu_b_worst_um 5.870 um against 20 um, and
the only wide-metal space under twice its limit is M1.e, 0.400 um against
0.220 um. The verdict is RULES PASS.

Reduced extraction of the fully differential core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make reduced` writes build/reduced/ota_fd.spice from Magic's netlist of
this core with layout/reduce.py, as for the single-ended core, and
signoff/biquad_fd.toml names it as the ota_fd cell's extracted netlist (the
variable fd_ota_netlist). signoff checks in each run that it matches the
schematic and holds at least half of Magic's wiring capacitance (it holds
all of it).

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - In Magic's netlist
     - In the reduced netlist
   * - 298 MOS fingers, 8 of them dummies with every terminal on vss
     - 41 instances, the dummies dropped
   * - Fingers of the input pair (gates inp and inn), the folding sources
       (vbp) and the sinks (ctrl)
     - dealt in turn to 9, 9, 6 and 3 instances of each device
   * - 171 cap_cmim units, 69 of them dummies on vss
     - the 102 active units, unit by unit
   * - 121 wiring capacitors, 1337.7 fF
     - kept as they are

The instance counts come from the offset, as in the single-ended core.
layout/length_sensitivity.py, run on this core with the FD offset bench
(`--config signoff/biquad_fd.toml --bench ota_fd_offset --variable
fd_ota_netlist`), finds that a 3 nm shorter draw of one input device moves
the offset by 0.457 mV, of one folding source by 0.138 mV and of one sink
by 0.092 mV, and every other device by under 0.03 mV. Fully merged, the
length draws would add 0.464 mV² to the offset's variance against Magic's
netlist; dealt to 9, 9, 6 and 3 instances they add 0.050 mV². Over the
offset row's own 40 seeds at tt (`signoff sim signoff/biquad_fd.toml
ota_fd_offset --corner tt`, once with `-D
fd_ota_netlist=build/extracted/ota_fd.spice`), Magic's netlist reads a
sigma of 0.642 mV and the reduced one 0.670 mV, 4.4 % above it, and the
worst held output common mode over the same samples reads -7.99 and
-8.13 mV. Dealt to 3, 3, 4 and 3 instances, as the single-ended core's
counts would give, the sensitivity adds 0.146 mV², three times as much;
that netlist's offset over the 40 seeds was not run.
