# Fully differential OTA core layout

drc off
snap internal
set schematic [file normalize cells/ota_fd.spice]
set folder build/layout
file mkdir $folder
source [file join [file dirname [file normalize [info script]]] draw.tcl]
set top_cell ota_fd

# Read device sizes from the schematic
read_sizes $schematic
foreach device {xtail xin_p xin_n xsource_p xsource_n xcascode_p xcascode_n
                xncascode_outp xncascode_outn xsink_outp xsink_outn} {
    if {![dict exists $mos $device]} {stop "$device is missing from $schematic"}
}

# The two integrating arrays, xcap_a* and xcap_b*, each on one pair of
# nets, all units of one size
foreach array {a b} {
    set units($array) [lsearch -all -inline -glob [dict keys $capacitors] xcap_${array}*]
    if {[llength $units($array)] == 0} {stop "no units of array $array (xcap_${array}*) in $schematic"}
    set plates($array) [dict get $capacitors [lindex $units($array) 0] nets]
    foreach name $units($array) {
        if {[dict get $capacitors $name nets] ne $plates($array)} {stop "$name is not on $plates($array)"}
    }
}
if {[llength $units(a)] != [llength $units(b)]} {stop "the arrays hold [llength $units(a)] and [llength $units(b)] units"}
set first [lindex $units(a) 0]
set cap_w [dict get $capacitors $first w]
set cap_l [dict get $capacitors $first l]
foreach name [concat $units(a) $units(b)] {
    if {[dict get $capacitors $name w] != $cap_w || [dict get $capacitors $name l] != $cap_l} {
        stop "$name differs in size from $first"
    }
}
lassign $plates(a) cpa cna
lassign $plates(b) cpb cnb

# Work in the output folder, from fresh cells.  The last GDS goes first,
# so that a run that stops leaves none behind.
cd $folder
file delete {*}[glob -nocomplain ota_fd.gds ota_fd.mag ota_fd_*.mag]

# Metal4 trunks, 1 um wide on a 1.8 um pitch
set trunk_pitch 1.8
set trunk_width 1.0

# Trunks on Metal4 in the channel, the folding nodes nearest the rows.
# The two sides' trunks never stand side by side: each pair of them has
# a trunk of the common mode or a bias between that reaches as far as
# they do (vbp between the folding nodes, vbpc between the outputs).
place_trunks {ctrl vbn low_outp vbnc low_outn inp tail inn outp vbpc outn foldp vbp foldn}
set row_left [expr {$trunk_x([lindex $trunks end]) + $trunk_width / 2.0 + 1.5}]

load ota_fd -silent

# Row stack, bottom to top, as in the single-ended core: a tap strip of
# 0.8 um between rows, 0.9 um from a gate contact side and 0.7 um from a
# side without one, so every N+ diffusion lies within a finger width plus
# 1 um of a substrate tie, and the strips and the ring sides form a
# closed guard ring around each row.
set tap_height 0.8
set rail_height 4.0
set contact_margin 0.9
set plain_margin 0.7

# Span of a row from row_left to its right end, as mos_row places it
proc row_span {order dummies} {
    global mos unit_gap contact_to_gate
    set l [dict get $mos [lindex $order 0 0] l]
    set pitch [expr {$l + 2 * $contact_to_gate}]
    set span [expr {$dummies ? 0.9 : 1.5}]
    foreach unit $order {
        set span [expr {$span + [lindex $unit 1] * $pitch + 0.3 + $unit_gap}]
    }
    set span [expr {$span - $unit_gap}]
    if {$dummies} {
        set dummy_nf [tcl::mathfunc::max {*}[lmap unit $order {lindex $unit 1}]]
        set span [expr {$span + 2 * (1.2 + $dummy_nf * $pitch + 0.3)}]
    }
    return $span
}

# Rows of each pair.  The sinks, the cascodes and the tail take one row
# each; a longer pair takes as many rows as keep each within 1.4 times the
# longest of those, so that the input pair (54 fingers a device) and the
# folding sources (54 fingers of 2.41 um a device, about 330 um in one
# row) stand about as long as the sinks.
set widest [tcl::mathfunc::max {*}[lmap device {xsink_outp xncascode_outp xcascode_p} {row_length $device}]]
proc row_count {device} {
    global widest
    return [expr {max(1, int(ceil([row_length $device] / (1.4 * $widest))))}]
}
set pair_orders [pair_rows xin_p xin_n [row_count xin_p]]
set source_orders [pair_rows xsource_p xsource_n [row_count xsource_p]]
set sink_order [lindex [pair_rows xsink_outp xsink_outn 1] 0]
set ncascode_order [lindex [pair_rows xncascode_outp xncascode_outn 1] 0]
set pcascode_order [lindex [pair_rows xcascode_p xcascode_n 1] 0]
set tail_order [list [list xtail [dict get $mos xtail ng]]]

# Every row centred on one axis, which the rows of one pair need for
# their common centroid; shifts on the 10 nm grid
set spans [list [row_span $tail_order 0] [row_span $sink_order 0] [row_span $ncascode_order 0] \
    [row_span $pcascode_order 0]]
foreach order $pair_orders {lappend spans [row_span $order 1]}
foreach order $source_orders {lappend spans [row_span $order 0]}
set longest [tcl::mathfunc::max {*}$spans]
proc centred {order dummies} {
    global longest
    return [expr {round(($longest - [row_span $order $dummies]) * 50.0) / 100.0}]
}

set row_ends {}
set p_taps {}
set n_taps {}

# Tail, sources into the vss rail, one unit of all its fingers
set tap_y 0.0
lappend p_taps $tap_y
set center [center_above $tap_y xtail 0]
lassign [mos_row tail n {xtail} $tail_order $center \
    {{top vbn}} {vss} {tail} vss bottom {tail} 0 [centred $tail_order 0]] bottom top right
lappend row_ends $right

# Input pair, inp gates on top and inn gates below, a dummy unit at each
# end of each row
set number 1
foreach order $pair_orders {
    set tap_y [tap_above $top 1]
    lappend p_taps $tap_y
    set center [center_above $tap_y xin_p 1]
    lassign [mos_row pair$number n {xin_p xin_n} $order $center \
        {{top inp} {bottom inn}} {tail tail} {foldp foldn} "" bottom {foldp tail foldn} 1 \
        [centred $order 1]] bottom top right
    lappend row_ends $right
    incr number
}

# Sinks on ctrl, sources into the tap below
set tap_y [tap_above $top 0]
lappend p_taps $tap_y
set center [center_above $tap_y xsink_outp 0]
lassign [mos_row sink n {xsink_outp xsink_outn} $sink_order $center {{top ctrl} {top ctrl}} \
    {vss vss} {low_outp low_outn} vss bottom {low_outp low_outn} 0 [centred $sink_order 0]] bottom top right
lappend row_ends $right

# nMOS cascodes, the outputs on the shared strips.  Of the four tracks
# two of opposite sides must lie side by side, and the low nodes, at the
# cascodes' sources, are the quieter pair.
set tap_y [tap_above $top 1]
lappend p_taps $tap_y
set center [center_above $tap_y xncascode_outp 0]
lassign [mos_row ncascode n {xncascode_outp xncascode_outn} $ncascode_order $center {{top vbnc} {top vbnc}} \
    {low_outp low_outn} {outp outn} "" bottom {outp low_outp low_outn outn} 0 \
    [centred $ncascode_order 0]] bottom top right
lappend row_ends $right
set tap_y [tap_above $top 1]
lappend p_taps $tap_y

# pMOS cascodes, in the n-well 2 um above the last substrate tap; each
# drains into the opposite side's output; the outputs' tracks lie side by
# side rather than the folding nodes'
set tap_y [expr {$tap_y + $tap_height + 2.0}]
lappend n_taps $tap_y
set center [center_above $tap_y xcascode_p 1]
lassign [mos_row pcascode p {xcascode_p xcascode_n} $pcascode_order $center {{bottom vbpc} {bottom vbpc}} \
    {outn outp} {foldp foldn} "" top {foldp outn outp foldn} 0 [centred $pcascode_order 0]] bottom top right
lappend row_ends $right

# Folding sources, sources into the vdd taps above
set number 1
foreach order $source_orders {
    set tap_y [tap_above $top 0]
    lappend n_taps $tap_y
    set center [center_above $tap_y xsource_p 1]
    lassign [mos_row source$number p {xsource_p xsource_n} $order $center {{bottom vbp} {bottom vbp}} \
        {vdd vdd} {foldp foldn} vdd top {foldp foldn} 0 [centred $order 0]] bottom top right
    lappend row_ends $right
    incr number
}
set tap_y [tap_above $top 0]
lappend n_taps $tap_y

# Guard rings, n-well and supply rails. The rails' 4 um carries the core's
# 1.2 mA, and the guard ring's sides carry the sinks' and the sources' current to them.
guard_rings_and_rails

# Metal4 trunks; port trunks run down to the bottom edge
draw_trunks {inp inn outp outn ctrl vbn vbnc vbp vbpc}

# Integrating arrays: unit cell from the kit's cap_cmim generator
load ota_fd_cap -silent
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $cap_w l $cap_l doports 0]]
load ota_fd

# Both arrays stand in whole columns of equal height, interleaved about a
# middle column of dummies: with k columns a side the columns lie at
# -k .. k, and array a takes k of them whose positions sum to zero, so
# both centroids fall on the middle column's centre.  Of the choices the
# script takes the one whose squared positions split most evenly (equal
# with 51 units in 3 columns a side: a at -3, 1, 2 and b at -2, -1, 3),
# and of the column counts that divide the unit count the one that gives
# the smallest cell.  Up to 8 columns a side are searched.
proc balanced_columns {k} {
    set positions {}
    for {set p 1} {$p <= $k} {incr p} {lappend positions -$p $p}
    set positions [lsort -integer $positions]
    set best {}
    set count [expr {1 << (2 * $k)}]
    for {set mask 0} {$mask < $count} {incr mask} {
        set chosen {}
        set sum 0
        set square 0
        for {set i 0} {$i < 2 * $k} {incr i} {
            if {$mask & (1 << $i)} {
                set p [lindex $positions $i]
                lappend chosen $p
                incr sum $p
                incr square [expr {$p * $p}]
            }
        }
        if {[llength $chosen] != $k || $sum != 0 || -$k ni $chosen} continue
        set imbalance [expr {abs(2 * $square - $k * ($k + 1) * (2 * $k + 1) / 3)}]
        if {$best eq "" || $imbalance < [lindex $best 0]} {set best [list $imbalance $chosen]}
    }
    return [lindex $best 1]
}
set unit_count [llength $units(a)]
set bottom_plate [expr {$cap_w + 1.2}]
set top_plate [expr {$cap_w - 0.4}]
set half_bottom [expr {$bottom_plate / 2.0}]
set half_top [expr {$top_plate / 2.0}]
# 1.6 um between bottom plates holds a Metal5 link of 0.6 um with 0.5 um
# to either plate
set cap_pitch [expr {$bottom_plate + 1.6}]
set cap_pitch_y [expr {$cap_l + 1.2 + 1.6}]
# A ring unit's tab reaches 3 um past its bottom plate; each bottom-plate
# bus of 1 um lies 1 um beyond the tabs
set tab_reach [expr {$half_bottom + 3.0}]
set bus_offset [expr {$tab_reach + 1.5}]
set height [expr {$vdd_high - $vss_low}]
set best {}
for {set k 2} {$k <= 8} {incr k} {
    if {$unit_count % $k != 0} continue
    set chosen [balanced_columns $k]
    if {$chosen eq ""} continue
    set rows [expr {$unit_count / $k}]
    set columns [expr {2 * $k + 1}]
    set cell_width [expr {$rail_right + 6.0 + ($columns + 2) * $cap_pitch}]
    set cell_height [expr {max($height, ($rows + 1) * $cap_pitch_y + 2 * ($bus_offset + 0.5))}]
    set area [expr {$cell_width * $cell_height}]
    if {$best eq "" || $area < [lindex $best 0]} {set best [list $area $k $chosen]}
}
if {$best eq ""} {stop "no whole-column arrangement of $unit_count units a side with up to 8 columns a side"}
lassign $best _ half_columns columns_a
set rows [expr {$unit_count / $half_columns}]
set columns [expr {2 * $half_columns + 1}]
set middle $half_columns
for {set c 0} {$c < $columns} {incr c} {
    set p [expr {$c - $middle}]
    if {$p == 0} {
        set side($c) dummy
    } elseif {$p in $columns_a} {
        set side($c) a
    } else {
        set side($c) b
    }
}

# Place the block with its dummy ring, rows -1 and rows, columns -1 and
# columns, centred on the rows of transistors
set array_left [expr {$rail_right + 6.0 + $cap_pitch / 2.0}]
set array_bottom [expr {($vss_low + $vdd_high) / 2.0 - ($rows + 1) * $cap_pitch_y / 2.0}]
proc cap_x {c} {global array_left cap_pitch; return [expr {$array_left + ($c + 1) * $cap_pitch}]}
proc cap_y {r} {global array_bottom cap_pitch_y; return [expr {$array_bottom + ($r + 1) * $cap_pitch_y}]}
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        box values 0 0 0 0
        getcell ota_fd_cap child 0 0 parent [cap_x $c]um [cap_y $r]um
    }
}

# Both centroids from the placed units; stop if they part by more than
# 1 nm
foreach array {a b} {
    set sum_x 0.0
    set sum_y 0.0
    set count 0
    for {set c 0} {$c < $columns} {incr c} {
        if {$side($c) ne $array} continue
        for {set r 0} {$r < $rows} {incr r} {
            set sum_x [expr {$sum_x + [cap_x $c]}]
            set sum_y [expr {$sum_y + [cap_y $r]}]
            incr count
        }
    }
    if {$count != $unit_count} {stop "array $array holds $count units where the schematic has $unit_count"}
    set centroid($array) [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}
lassign $centroid(a) ax ay
lassign $centroid(b) bx by
if {hypot($ax - $bx, $ay - $by) > 0.001} {
    stop "the arrays' centroids part: a at $centroid(a), b at $centroid(b)"
}

# Plates of the active units.  Array a's wiring leaves the block at the
# bottom and array b's at the top, so the two sides' wires never run side
# by side.  Each top plate rises through TopVia2 to a TopMetal2 strap down
# its column, and the straps meet on a TopMetal2 bus over the ring row.
# Where a column stands beside one of the other array, its strap lies
# 1.6 um off the column's centre, away from that neighbour: straps on the
# centres, 6.6 um apart, gave 17.6 fF between cpa and cpb in `signoff
# extract`, and 9.8 um apart 9.6 fF.  The bottom plates join through
# Metal5 links down the column's left edge (array b's right edge),
# outside the span of the top plates, as in the single-ended core.  The
# end unit's plate leaves through a Metal5 link in the gap beside it, on
# the side where the neighbour is of the same array or a dummy, and the
# link runs through the ring's gap to a Metal5 bus beyond the ring units'
# tabs.  A column's top and bottom plate wiring cross only where an exit
# link passes under the TopMetal2 bus.
set strap_half 1.0
set link_half 0.3
proc gap_x {c right} {
    global cap_pitch
    return [expr {[cap_x $c] + ($right ? 0.5 : -0.5) * $cap_pitch}]
}
proc neighbour_fits {c step} {
    global side columns
    set next [expr {$c + $step}]
    if {$next < 0 || $next >= $columns} {return 1}
    return [expr {$side($next) eq $side($c) || $side($next) eq "dummy"}]
}
# Each gap holds one exit link.  Array a takes gaps column by column from
# the left, left side first, and array b from the right, right side
# first, so that b's wiring is a's turned by 180 degrees.
set taken {}
foreach array {a b} {
    set order {}
    for {set c 0} {$c < $columns} {incr c} {lappend order $c}
    set sides {0 1}
    if {$array eq "b"} {
        set order [lreverse $order]
        set sides {1 0}
    }
    foreach c $order {
        if {$side($c) ne $array} continue
        set link($c) ""
        foreach right $sides {
            set gap [expr {$c + $right}]
            if {[neighbour_fits $c [expr {$right ? 1 : -1}]] && $gap ni $taken} {
                set link($c) $right
                lappend taken $gap
                break
            }
        }
        if {$link($c) eq ""} {stop "column $c of array $array has no free gap beside a unit of its own or a dummy"}
    }
}
set bus_y(a) [expr {[cap_y -1] - $bus_offset}]
set bus_y(b) [expr {[cap_y $rows] + $bus_offset}]
set ring_y(a) [cap_y -1]
set ring_y(b) [cap_y $rows]
foreach array {a b} {
    set strap_xs {}
    set link_xs {}
    for {set c 0} {$c < $columns} {incr c} {
        if {$side($c) ne $array} continue
        set x [cap_x $c]
        set shift 0.0
        if {![neighbour_fits $c 1]} {set shift -1.6}
        if {![neighbour_fits $c -1]} {set shift 1.6}
        set strap_x [expr {$x + $shift}]
        set far [expr {$array eq "a" ? [cap_y [expr {$rows - 1}]] : [cap_y 0]}]
        set near [expr {$array eq "a" ? [cap_y 0] : [cap_y [expr {$rows - 1}]]}]
        set out [expr {$array eq "a" ? -1 : 1}]
        # TopVia2 on each top plate, the strap down the column to the bus
        for {set r 0} {$r < $rows} {incr r} {
            set y [cap_y $r]
            via via6 [expr {$strap_x - $strap_half}] [expr {$y - $strap_half}] [expr {$strap_x + $strap_half}] [expr {$y + $strap_half}]
        }
        rect m7 [expr {$strap_x - $strap_half}] [expr {min($far, $ring_y($array)) - $strap_half}] \
            [expr {$strap_x + $strap_half}] [expr {max($far, $ring_y($array)) + $strap_half}]
        lappend strap_xs $strap_x
        # Links down the column's left edge, for b the right edge
        set edge_x [expr {$array eq "a" ? $x - $half_bottom : $x + $half_bottom - 0.6}]
        for {set r 0} {$r < $rows - 1} {incr r} {
            rect m5 $edge_x [expr {[cap_y $r] + $half_bottom - 0.1}] \
                [expr {$edge_x + 0.6}] [expr {[cap_y [expr {$r + 1}]] - $half_bottom + 0.1}]
        }
        # Exit from the end unit through the chosen gap to the bus
        set gx [gap_x $c $link($c)]
        set edge [expr {$link($c) ? $x + $half_bottom - 0.1 : $x - $half_bottom + 0.1}]
        rect m5 [expr {min($edge, $gx - $link_half)}] [expr {$near - 1.0}] [expr {max($edge, $gx + $link_half)}] [expr {$near + 1.0}]
        set bus_edge [expr {$bus_y($array) + $out * 0.5}]
        set start [expr {$near - $out * 1.0}]
        rect m5 [expr {$gx - $link_half}] [expr {min($start, $bus_edge)}] [expr {$gx + $link_half}] [expr {max($start, $bus_edge)}]
        lappend link_xs $gx
    }
    # TopMetal2 bus over the ring row, Metal5 bus beyond the tabs
    set low [tcl::mathfunc::min {*}$strap_xs]
    set high [tcl::mathfunc::max {*}$strap_xs]
    rect m7 [expr {$low - $strap_half}] [expr {$ring_y($array) - $strap_half}] \
        [expr {$high + $strap_half}] [expr {$ring_y($array) + $strap_half}]
    set strap_span($array) [list $low $high]
    set low [tcl::mathfunc::min {*}$link_xs]
    set high [tcl::mathfunc::max {*}$link_xs]
    rect m5 [expr {$low - $link_half}] [expr {$bus_y($array) - 0.5}] [expr {$high + $link_half}] [expr {$bus_y($array) + 0.5}]
    set link_span($array) [list $low $high]
}

# Dummies with both plates on vss, kept off every array net.  Each ring
# unit ties its bottom plate to its top plate through TopVia1 on a Metal5
# tab outside the ring, and TopMetal1 links join the ring units' top
# plates all round; Metal5 can't join them, because the arrays' links
# pass through the ring's gaps.  The middle column's units join each other
# and the ring units above and below on Metal5 and TopMetal1, down the
# middle of the column, clear of the links in the gaps beside it.
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        set ring [expr {$r < 0 || $r >= $rows || $c < 0 || $c >= $columns}]
        if {!$ring && $side($c) ne "dummy"} continue
        set x [cap_x $c]
        set y [cap_y $r]
        # Middle column, up to the ring unit above
        if {$c == $middle && $r < $rows} {
            rect m5 [expr {$x - 1.0}] [expr {$y + $half_bottom - 0.1}] [expr {$x + 1.0}] [expr {[cap_y [expr {$r + 1}]] - $half_bottom + 0.1}]
            rect m6 [expr {$x - 1.0}] [expr {$y + $half_top}] [expr {$x + 1.0}] [expr {[cap_y [expr {$r + 1}]] - $half_top}]
        }
        if {!$ring} continue
        # TopMetal1 along the ring rows and columns
        if {($r == -1 || $r == $rows) && $c < $columns} {
            rect m6 [expr {$x + $half_top}] [expr {$y - 1.0}] [expr {[cap_x [expr {$c + 1}]] - $half_top}] [expr {$y + 1.0}]
        }
        if {($c == -1 || $c == $columns) && $r < $rows} {
            rect m6 [expr {$x - 1.0}] [expr {$y + $half_top}] [expr {$x + 1.0}] [expr {[cap_y [expr {$r + 1}]] - $half_top}]
        }
        # Tab outward, sideways at the corners
        dummy_tab $x $y $r $c
    }
}

# Dummy ring to the vss rail
ring_to_vss

# Pins on metal of the top cell, in the schematic's order; each array's
# pins on its own buses, at their middle
proc middle {span} {
    lassign $span low high
    return [expr {($low + $high) / 2.0}]
}
set index 1
foreach net {inp inn outp outn cpa cna cpb cnb ctrl vbn vbnc vbp vbpc vdd vss} {
    switch $net {
        cpa {pin $cpa m7 [middle $strap_span(a)] $ring_y(a) $index}
        cna {pin $cna m5 [middle $link_span(a)] $bus_y(a) $index}
        cpb {pin $cpb m7 [middle $strap_span(b)] $ring_y(b) $index}
        cnb {pin $cnb m5 [middle $link_span(b)] $bus_y(b) $index}
        default {core_pin $net $index}
    }
    incr index
}

# Inner nets named for probes and for the extracted netlist
label_inner_nets {foldp foldn tail low_outp low_outn}

select top cell
puts "ota_fd: [box width] um x [box height] um, input pair in [llength $pair_orders] rows,\
folding sources in [llength $source_orders] rows, arrays in $columns x $rows units\
(a in columns [join $columns_a {, }] from the middle), both centroids at\
[format {%.3f %.3f} $ax $ay] um"
save ota_fd
gds write ota_fd.gds
quit -noprompt
