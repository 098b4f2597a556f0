# OTA core layout

drc off
snap internal
set schematic [file normalize cells/ota.spice]
set folder build/layout
file mkdir $folder
source [file join [file dirname [file normalize [info script]]] draw.tcl]
set top_cell ota

# Read device sizes from the schematic
read_sizes $schematic
set caps [dict keys $capacitors]
foreach name $caps {
    foreach key {w l} {set cap($key) [dict get $capacitors $name $key]}
}
foreach device {xtail xin1 xin2 xsrc1 xsrc2 xcasp1 xcasp2 xcasn1 xcasn2 xmir1 xmir2} {
    if {![dict exists $mos $device]} {stop "$device is missing from $schematic"}
}
if {[llength $caps] == 0} {stop "no cap_cmim units in $schematic"}

# Work in the output folder, from fresh cells.  The last GDS goes first,
# so that a run that stops leaves none behind.
cd $folder
file delete {*}[glob -nocomplain ota.gds ota.mag ota_*.mag]

# Metal4 trunks, 1 um wide on a 1.8 um pitch
set trunk_pitch 1.8
set trunk_width 1.0

# Trunks on Metal4 in the channel, the most sensitive nets nearest the rows
place_trunks {vbp vbpc vbnc vbn low2 low1 tail inp inn mirror out fold2 fold1}
set row_left [expr {$trunk_x(fold1) + $trunk_width / 2.0 + 1.5}]

load ota -silent

# Row stack, bottom to top.  Each row's diffusion centre follows from the
# finger widths, so the floorplan moves with the schematic's sizes.
# A tap strip of 0.8 um, wide enough for two rows of contacts, lies
# between rows, 0.9 um from a gate contact side and 0.7 um from a side
# without one.  Every N+ diffusion is then within a finger width plus 1 um
# of a substrate tie, far inside LU.b's 20 um, and the strips and the
# ring sides form a closed guard ring around each row.
set tap_height 0.8
set rail_height 4.0
set contact_margin 0.9
set plain_margin 0.7

set row_ends {}
set p_taps {}
set n_taps {}

# Tail, sources into the vss rail, one unit of all its fingers
set tap_y 0.0
lappend p_taps $tap_y
set center [center_above $tap_y xtail 0]
lassign [mos_row tail n {xtail} [list [list xtail [dict get $mos xtail ng]]] $center \
    {{top vbn}} {vss} {tail} vss bottom {tail} 0] bottom top right
lappend row_ends $right

# Input pair, inp gates on top and inn gates below, a dummy unit at each
# end of each row.  The pair takes two rows when one row would stand
# more than 1.4 times as long as the widest other row.
set widest [tcl::mathfunc::max {*}[lmap device {xmir1 xcasn1 xcasp1 xsrc1} {row_length $device}]]
set pair_count [expr {[row_length xin1] > 1.4 * $widest ? 2 : 1}]
foreach order [pair_rows xin1 xin2 $pair_count] number {1 2} {
    if {$order eq ""} continue
    set tap_y [tap_above $top 1]
    lappend p_taps $tap_y
    set center [center_above $tap_y xin1 1]
    lassign [mos_row pair$number n {xin1 xin2} $order $center \
        {{top inp} {bottom inn}} {tail tail} {fold1 fold2} "" bottom {fold1 fold2 tail} 1] bottom top right
    lappend row_ends $right
}

# Mirror, sources into the tap below
set tap_y [tap_above $top 0]
lappend p_taps $tap_y
set center [center_above $tap_y xmir1 0]
lassign [mos_row mirror n {xmir1 xmir2} [lindex [pair_rows xmir1 xmir2 1] 0] $center {{top mirror} {top mirror}} \
    {vss vss} {low1 low2} vss bottom {low1 low2} 0] bottom top right
lappend row_ends $right

# nMOS cascodes
set tap_y [tap_above $top 1]
lappend p_taps $tap_y
set center [center_above $tap_y xcasn1 0]
lassign [mos_row ncascode n {xcasn1 xcasn2} [lindex [pair_rows xcasn1 xcasn2 1] 0] $center {{top vbnc} {top vbnc}} \
    {low1 low2} {mirror out} "" bottom {low1 low2 mirror out} 0] bottom top right
lappend row_ends $right
set tap_y [tap_above $top 1]
lappend p_taps $tap_y

# pMOS cascodes, in the n-well 2 um above the last substrate tap
set tap_y [expr {$tap_y + $tap_height + 2.0}]
lappend n_taps $tap_y
set center [center_above $tap_y xcasp1 1]
lassign [mos_row pcascode p {xcasp1 xcasp2} [lindex [pair_rows xcasp1 xcasp2 1] 0] $center {{bottom vbpc} {bottom vbpc}} \
    {mirror out} {fold1 fold2} "" top {mirror out fold1 fold2} 0] bottom top right
lappend row_ends $right

# Folding sources, sources into the vdd rail
set tap_y [tap_above $top 0]
lappend n_taps $tap_y
set center [center_above $tap_y xsrc1 1]
lassign [mos_row source p {xsrc1 xsrc2} [lindex [pair_rows xsrc1 xsrc2 1] 0] $center {{bottom vbp} {bottom vbp}} \
    {vdd vdd} {fold1 fold2} vdd top {fold1 fold2} 0] bottom top right
lappend row_ends $right
set tap_y [tap_above $top 0]
lappend n_taps $tap_y

# Guard rings, n-well and supply rails. The rails' 4 um is far more than the core's supply current of
# under 1 mA needs.
guard_rings_and_rails

# Metal4 trunks; port trunks run down to the bottom edge
draw_trunks {inp inn out vbn vbnc vbp vbpc}

# Integrating array: unit cell from the kit's cap_cmim generator
set cap_w $cap(w)
set cap_l $cap(l)
load ota_cap -silent
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $cap_w l $cap_l doports 0]]
load ota

# Active block of odd width and height that gives the smallest cell, with
# the spare positions taken in point-symmetric pairs from its corners so
# that the centroid of the active units stays at the centre.
set unit_count [llength $caps]
set bottom_plate [expr {$cap_w + 1.2}]
set top_plate [expr {$cap_w - 0.4}]
# 1.6 um between bottom plates holds the Metal5 links and TopMetal1 straps
set cap_pitch [expr {$bottom_plate + 1.6}]
set cap_pitch_y [expr {$cap_l + 1.2 + 1.6}]
set height [expr {$vdd_high - $vss_low}]
set best {}
for {set columns 1} {$columns <= $unit_count} {incr columns 2} {
    set rows [expr {int(ceil(double($unit_count) / $columns))}]
    if {($rows * $columns - $unit_count) % 2 != 0} {incr rows}
    set cell_width [expr {$rail_right + 6.0 + ($columns + 2) * $cap_pitch}]
    set cell_height [expr {max($height, ($rows + 2) * $cap_pitch_y)}]
    set area [expr {$cell_width * $cell_height}]
    if {$best eq "" || $area < [lindex $best 0]} {set best [list $area $columns $rows]}
}
lassign $best _ columns rows
set spare [expr {$rows * $columns - $unit_count}]
set cells {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set dr [expr {$r - ($rows - 1) / 2.0}]
        set dc [expr {$c - ($columns - 1) / 2.0}]
        lappend cells [list [expr {hypot($dr * $cap_pitch_y, $dc * $cap_pitch)}] $r $c]
    }
}
set dummy_inner [dict create]
foreach item [lsort -real -decreasing -index 0 $cells] {
    if {[dict size $dummy_inner] >= $spare} break
    lassign $item _ r c
    dict set dummy_inner "$r $c" 1
    dict set dummy_inner "[expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]" 1
}

# Place the array with its dummy ring, rows -1 and rows, columns -1 and columns
set array_left [expr {$rail_right + 6.0 + $cap_pitch / 2.0}]
set array_bottom [expr {($vss_low + $vdd_high) / 2.0 - ($rows + 1) * $cap_pitch_y / 2.0}]
proc cap_x {c} {global array_left cap_pitch; return [expr {$array_left + ($c + 1) * $cap_pitch}]}
proc cap_y {r} {global array_bottom cap_pitch_y; return [expr {$array_bottom + ($r + 1) * $cap_pitch_y}]}
proc active {r c} {
    global rows columns dummy_inner
    if {$r < 0 || $c < 0 || $r >= $rows || $c >= $columns} {return 0}
    return [expr {![dict exists $dummy_inner "$r $c"]}]
}
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        box values 0 0 0 0
        getcell ota_cap child 0 0 parent [cap_x $c]um [cap_y $r]um
    }
}

# Plates of the active units.  Each top plate (cp) rises through TopVia2
# to TopMetal2 straps along the rows and a spine down the middle column;
# a TopMetal1 strap between two top plates would cross both bottom plate
# margins and add about 0.13 fF to cp-cn for each strap.  The bottom plates
# (cn) join through Metal5 links down each column and along the middle
# row, at the left and bottom edges of the bottom plates and so outside
# the span of the top plates.  The two nets then meet only in the units.
set half_bottom [expr {$bottom_plate / 2.0}]
set half_top [expr {$top_plate / 2.0}]
set strap_half 1.0
set link_width 0.6
set middle [expr {($columns - 1) / 2}]
set middle_row [expr {($rows - 1) / 2}]

# Units joined so far on each net
proc join_units {net a b} {
    global joined
    set root_a [find_unit $net $a]
    set root_b [find_unit $net $b]
    if {$root_a ne $root_b} {set joined($net,$root_a) $root_b}
}
proc find_unit {net unit} {
    global joined
    while {[info exists joined($net,$unit)]} {set unit $joined($net,$unit)}
    return $unit
}

# Straps, links and TopVia2
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        if {![active $r $c]} continue
        set x [cap_x $c]
        set y [cap_y $r]
        set right [expr {$c + 1}]
        set up [expr {$r + 1}]
        via via6 [expr {$x - $strap_half}] [expr {$y - $strap_half}] [expr {$x + $strap_half}] [expr {$y + $strap_half}]
        if {[active $r $right]} {
            rect m7 $x [expr {$y - $strap_half}] [cap_x $right] [expr {$y + $strap_half}]
            join_units cp "$r $c" "$r $right"
            if {$r == $middle_row} {
                rect m5 [expr {$x + $half_bottom - 0.1}] [expr {$y - $half_bottom}] \
                    [expr {[cap_x $right] - $half_bottom + 0.1}] [expr {$y - $half_bottom + $link_width}]
                join_units cn "$r $c" "$r $right"
            }
        }
        if {[active $up $c]} {
            if {$c == $middle} {
                rect m7 [expr {$x - $strap_half}] $y [expr {$x + $strap_half}] [cap_y $up]
                join_units cp "$r $c" "$up $c"
            }
            rect m5 [expr {$x - $half_bottom}] [expr {$y + $half_bottom - 0.1}] \
                [expr {$x - $half_bottom + $link_width}] [expr {[cap_y $up] - $half_bottom + 0.1}]
            join_units cn "$r $c" "$up $c"
        }
    }
}

# Every active unit on one cp and one cn net
foreach net {cp cn} {
    set roots {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {[active $r $c]} {lappend roots [find_unit $net "$r $c"]}
        }
    }
    if {[llength [lsort -unique $roots]] != 1} {stop "the $net wiring leaves the array's units apart"}
}

# Dummies with both plates on vss, kept off cp and cn.  Ring units tie
# their top plate through TopVia1 on a Metal5 tab outside the ring, and
# a Metal5 link in each gap of the ring joins their bottom plates.
# Inner spares join the ring unit or spare beside them on both metals.
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        if {[active $r $c]} continue
        set x [cap_x $c]
        set y [cap_y $r]
        if {$r >= 0 && $r < $rows && $c >= 0 && $c < $columns} {
            set step [expr {$c < $columns / 2.0 ? -1 : 1}]
            if {[active $r [expr {$c + $step}]]} {stop "spare $r $c lies beside an active unit toward the ring"}
            set x2 [cap_x [expr {$c + $step}]]
            rect m6 [expr {min($x, $x2) + $half_top}] [expr {$y - 1.0}] [expr {max($x, $x2) - $half_top}] [expr {$y + 1.0}]
            rect m5 [expr {min($x, $x2) + $half_bottom - 0.1}] [expr {$y - 1.0}] \
                [expr {max($x, $x2) - $half_bottom + 0.1}] [expr {$y + 1.0}]
            continue
        }
        if {($r == -1 || $r == $rows) && $c < $columns} {
            rect m5 [expr {$x + $half_bottom - 0.1}] [expr {$y - 1.0}] \
                [expr {[cap_x [expr {$c + 1}]] - $half_bottom + 0.1}] [expr {$y + 1.0}]
        }
        if {($c == -1 || $c == $columns) && $r < $rows} {
            rect m5 [expr {$x - 1.0}] [expr {$y + $half_bottom - 0.1}] \
                [expr {$x + 1.0}] [expr {[cap_y [expr {$r + 1}]] - $half_bottom + 0.1}]
        }
        dummy_tab $x $y $r $c
    }
}

# Dummy ring to the vss rail
ring_to_vss

set strap_x [expr {[cap_x $middle] + $half_top + 0.8}]
set strap_y [cap_y $middle_row]
set mesh_x [expr {[cap_x 0] + $half_bottom + 0.8}]
set mesh_y [expr {$strap_y - $half_bottom + $link_width / 2.0}]
set index 1
foreach net {inp inn out cp cn vbn vbnc vbp vbpc vdd vss} {
    switch $net {
        cp {pin cp m7 $strap_x $strap_y $index}
        cn {pin cn m5 $mesh_x $mesh_y $index}
        default {core_pin $net $index}
    }
    incr index
}

# Inner nets named for probes and for the extracted netlist
label_inner_nets {fold1 fold2 mirror tail low1 low2}

select top cell
puts "ota: [box width] um x [box height] um, array of $columns x $rows units with $spare inner spares"
save ota
gds write ota.gds
quit -noprompt
