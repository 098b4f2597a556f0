# OTA core layout

drc off
snap internal
set schematic [file normalize cells/ota.spice]
set folder build/layout
file mkdir $folder

# Read device sizes from the schematic
proc to_um {value} {
    if {[regexp -nocase {^([-+0-9.eE]+)u$} $value -> number]} {return $number}
    return [expr {$value * 1e6}]
}
set mos [dict create]
set caps {}
set handle [open $schematic]
foreach line [split [read $handle] \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 6} continue
    set name [lindex $fields 0]
    if {[string match -nocase "sg13_hv_?mos" [lindex $fields 5]]} {
        set size [dict create nets [lrange $fields 1 4]]
        foreach param [lrange $fields 6 end] {
            lassign [split $param =] key value
            dict set size $key [expr {$key eq "ng" ? $value : [to_um $value]}]
        }
        dict set mos $name $size
    } elseif {[lindex $fields 3] eq "cap_cmim"} {
        foreach param [lrange $fields 4 end] {
            lassign [split $param =] key value
            set cap($key) [to_um $value]
        }
        lappend caps $name
    }
}
close $handle
foreach device {xtail xin1 xin2 xsrc1 xsrc2 xcasp1 xcasp2 xcasn1 xcasn2 xmir1 xmir2} {
    if {![dict exists $mos $device]} {error "$device is missing from $schematic"}
}
if {[llength $caps] == 0} {error "no cap_cmim units in $schematic"}

# Work in the output folder, from fresh cells
cd $folder
file delete {*}[glob -nocomplain ota.mag ota_*.mag]

# Paint one rectangle in microns
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# The kit's via helpers read the box in internal units
proc via {kind x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    units internal
    sg13g2::${kind}_draw
    units microns
}

# Round a finger width to the 10 nm grid of the kit's PCells. A whole width such as w=291u reads as an
# integer, which Tcl would divide as one, so the division is in floating point.
proc finger_width {name} {
    global mos
    set width [expr {double([dict get $mos $name w]) / [dict get $mos $name ng]}]
    return [format %.2f [expr {round($width * 100.0) / 100.0}]]
}

# Make one unit cell from a kit generator, drawn about its origin
proc unit_cell {cell kind params} {
    global made
    if {[info exists made($cell)]} {return $cell}
    set made($cell) 1
    load $cell -silent
    box values 0 0 0 0
    set defaults [sg13g2::sg13_hv_${kind}mos_defaults]
    sg13g2::sg13_hv_${kind}mos_draw [dict merge $defaults {
        guard 0 gate_ring 0 conn_gates 1 viagate 0 doports 0
    } $params]
    return $cell
}

# Geometry of the kit's hv MOS generator, in um
set contact_to_gate 0.19
set bar_offset 0.22
# Units stand 0.3 um apart, clear of the 0.21 um diffusion space and of
# the 0.22 um space beside wide Metal1
set unit_gap 0.30
set trunk_pitch 1.8
set trunk_width 1.0

# Trunks on Metal4 in the channel, the most sensitive nets nearest the rows
set trunks {vbp vbpc vbnc vbn low2 low1 tail inp inn mirror out fold2 fold1}
set index 0
foreach net $trunks {
    set trunk_x($net) [expr {0.5 + $trunk_width / 2.0 + $index * $trunk_pitch}]
    set trunk_low($net) 1e9
    set trunk_high($net) -1e9
    incr index
}
set row_left [expr {$trunk_x(fold1) + $trunk_width / 2.0 + 1.5}]

proc touch_trunk {net y} {
    global trunk_low trunk_high
    if {$y < $trunk_low($net)} {set trunk_low($net) $y}
    if {$y > $trunk_high($net)} {set trunk_high($net) $y}
}

# Units of one device: two fingers sharing their middle strip, with one
# two-finger unit split into two single fingers where that leaves an odd
# count of two-finger units.  Every kind of unit then comes in an even
# count, which point symmetry needs.
proc device_units {name} {
    global mos
    set ng [dict get $mos $name ng]
    set pairs [expr {$ng / 2}]
    set singles [expr {$ng % 2}]
    if {$pairs % 2 == 1 && $singles == 0} {
        incr pairs -1
        set singles 2
    }
    return [concat [lrepeat $pairs 2] [lrepeat $singles 1]]
}

# Half of a pair's units in ABBA order, single fingers last
proc half_order {device_a device_b} {
    foreach device [list $device_a $device_b] name {half_a half_b} {
        set units [device_units $device]
        set doubles [llength [lsearch -all $units 2]]
        set singles [llength [lsearch -all $units 1]]
        set $name [concat [lrepeat [expr {$doubles / 2}] 2] [lrepeat [expr {$singles / 2}] 1]]
        set ${name}_left [concat [lrepeat [expr {$doubles % 2}] 2] [lrepeat [expr {$singles % 2}] 1]]
    }
    upvar left left
    set left [concat [lmap nf $half_a_left {list $device_a $nf}] [lmap nf $half_b_left {list $device_b $nf}]]
    set order {}
    set i 0
    while {[llength $half_a] + [llength $half_b] > 0} {
        set pick_a [expr {$i % 4 == 0 || $i % 4 == 3}]
        if {($pick_a && [llength $half_a]) || ![llength $half_b]} {
            lappend order [list $device_a [lindex $half_a 0]]
            set half_a [lrange $half_a 1 end]
        } else {
            lappend order [list $device_b [lindex $half_b 0]]
            set half_b [lrange $half_b 1 end]
        }
        incr i
    }
    return $order
}

# A pair in one row is mirror-symmetric (half, then the half reversed), so
# each device's centroid sits mid-row.  In two rows the second row is the
# first reversed, which puts both centroids at the centre of the pair.
# An odd finger count leaves one unit without a partner, and such a pair
# is interdigitated only.
proc pair_rows {device_a device_b rows} {
    set half [half_order $device_a $device_b]
    if {$rows == 2} {
        return [list [concat $half [lrange $left 0 0]] [concat [lrange $left 1 end] [lreverse $half]]]
    }
    return [list [concat $half $left [lreverse $half]]]
}

# Via coverage of a strip class, from the strip's nearer end to its track
proc coverage {w track count} {
    set span [expr {$w - 0.15}]
    set pitch [expr {($w - 1.0) / $count}]
    set width [expr {min(1.2, $pitch - 0.5)}]
    set center [expr {0.5 + ($track + 0.5) * $pitch - $w / 2.0}]
    if {abs($center) < 0.01} {
        return [format %.1f [expr {min(100.0, 100.0 * ($width + 0.2) / $span)}]]
    } elseif {$center < 0} {
        set reach [expr {$center + $width / 2.0 + 0.1 + $span / 2.0}]
        return [format +%.1f [expr {min(100.0, 100.0 * $reach / $span)}]]
    } else {
        set reach [expr {$span / 2.0 - ($center - $width / 2.0 - 0.1)}]
        return [format -%.1f [expr {min(100.0, 100.0 * $reach / $span)}]]
    }
}

# Draw one row of MOS units and its wiring.
#   devices    one device, or the a and b devices of a pair
#   order      the units, as {device fingers}, left to right
#   gates      {side net} for each device (top or bottom)
#   outer      net of the even strips (unit ends) of each device
#   inner      net of the odd strips of each device
#   rail       net of the strips that run straight into the tap below
#              (bottom) or above (top), "" for none
#   tracks     nets of the Metal3 tracks over the row
#   dummies    1 for a dummy unit at each end
proc mos_row {tag kind devices order center gates outer inner rail rail_side tracks dummies} {
    global mos row_left unit_gap contact_to_gate bar_offset trunk_x
    set first [lindex $devices 0]
    set w [finger_width $first]
    set l [dict get $mos $first l]
    set pitch [expr {$l + 2 * $contact_to_gate}]
    set family ota_[string trimright $tag 0123456789]

    # Unit cells for each device and finger count, their Metal2 only as
    # long as it must be to reach the strip's own track
    set cells [dict create]
    foreach device $devices gate $gates net_outer $outer net_inner $inner {
        set side [lindex $gate 0]
        set topc [expr {$side eq "top"}]
        if {$net_outer eq $rail} {
            set viadrn 0
        } else {
            set viadrn [coverage $w [lsearch $tracks $net_outer] [llength $tracks]]
        }
        set viasrc [coverage $w [lsearch $tracks $net_inner] [llength $tracks]]
        foreach nf [lsort -unique [lmap unit $order {lindex $unit 1}]] {
            dict set cells $device,$nf [unit_cell ${family}_[string range $device 1 end]_$nf $kind \
                [list w $w l $l nf $nf topc $topc botc [expr {!$topc}] \
                    viadrn $viadrn viasrc $viasrc]]
        }
    }
    set dummy_side [expr {$rail_side eq "top" ? "top" : "bottom"}]
    set dummy_nf [tcl::mathfunc::max {*}[lmap unit $order {lindex $unit 1}]]
    if {$dummies} {
        set dummy_cell [unit_cell ${family}_dummy_$dummy_nf $kind [list w $w l $l nf $dummy_nf \
            topc [expr {$dummy_side eq "top"}] botc [expr {$dummy_side ne "top"}] \
            viadrn 0 viasrc 0]]
    }
    load ota

    # Place the units.  One dummy unit at each end gives the outer active
    # fingers the same poly and diffusion neighbours as the inner ones; the
    # 1.2 um beside it holds the gate escape via.
    set x [expr {$row_left + 1.5}]
    set placed {}
    if {$dummies} {
        set x [expr {$row_left + 0.9}]
        set width [expr {$dummy_nf * $pitch + 0.3}]
        lappend placed [list dummy $dummy_nf [expr {$x + $width / 2.0}]]
        set x [expr {$x + $width + 1.2}]
    }
    set active_left $x
    foreach unit $order {
        lassign $unit device nf
        set width [expr {$nf * $pitch + 0.3}]
        lappend placed [list $device $nf [expr {$x + $width / 2.0}]]
        set x [expr {$x + $width + $unit_gap}]
    }
    set active_right [expr {$x - $unit_gap}]
    if {$dummies} {
        set x [expr {$active_right + 1.2}]
        set width [expr {$dummy_nf * $pitch + 0.3}]
        lappend placed [list dummy $dummy_nf [expr {$x + $width / 2.0}]]
        set x [expr {$x + $width + $unit_gap}]
    }
    set row_right [expr {$x - $unit_gap}]

    set top [expr {$center + $w / 2.0}]
    set bottom [expr {$center - $w / 2.0}]
    # The generator centres its cell on the gate contact too, so the
    # diffusion sits 0.095 um off the cell origin.
    set shift [expr {($bar_offset + 0.15 - 0.18) / 2.0}]
    set strips [dict create]
    foreach item $placed {
        lassign $item device nf xc
        if {$device eq "dummy"} {
            set cell $dummy_cell
            set side $dummy_side
        } else {
            set cell [dict get $cells $device,$nf]
            set side [lindex [lindex $gates [lsearch $devices $device]] 0]
        }
        set yc [expr {$side eq "top" ? $center + $shift : $center - $shift}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${xc}um ${yc}um

        # Strip positions and nets
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$xc + ($k - $nf / 2.0) * $pitch}]
            if {$device eq "dummy"} {
                set net dummy
            } else {
                set i [lsearch $devices $device]
                set net [lindex [expr {$k % 2 == 0 ? $outer : $inner}] $i]
            }
            dict lappend strips $net $sx
        }

        # Dummy gate, drain and source run into the tap
        if {$device eq "dummy"} {
            set width [expr {$nf * $pitch + 0.3}]
            set bar [expr {$dummy_side eq "top" ? $top + $bar_offset : $bottom - $bar_offset}]
            rect m1 [expr {$xc - $width / 2.0 + 0.05}] [expr {$bar - 0.08}] \
                [expr {$xc + $width / 2.0 - 0.05}] [expr {$bar + 0.08}]
        }
    }

    # Strips on the rail and dummy strips run straight into the tap
    foreach net [list $rail dummy] {
        if {$net eq "" || ![dict exists $strips $net]} continue
        foreach sx [dict get $strips $net] {
            if {$rail_side eq "top"} {
                rect m1 [expr {$sx - 0.13}] [expr {$top - 0.2}] [expr {$sx + 0.13}] [expr {$top + 1.0}]
            } else {
                rect m1 [expr {$sx - 0.13}] [expr {$bottom - 1.0}] [expr {$sx + 0.13}] [expr {$bottom + 0.2}]
            }
        }
    }

    # Metal3 tracks over the diffusion, each tied to its strips by Via2
    set count [llength $tracks]
    if {$count > 0} {
        set track_pitch [expr {($w - 1.0) / $count}]
        set track_width [expr {min(1.2, $track_pitch - 0.5)}]
        if {$track_width < 0.3} {error "row $tag: fingers of $w um leave no room for $count tracks"}
        set index 0
        foreach net $tracks {
            set ty [expr {$bottom + 0.5 + ($index + 0.5) * $track_pitch}]
            set half [expr {$track_width / 2.0}]
            set xs [dict get $strips $net]
            set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            rect m3 [expr {$trunk_x($net) - 0.5}] [expr {$ty - $half}] $right [expr {$ty + $half}]
            set cut [expr {max(0.1, $half - 0.15)}]
            foreach sx $xs {
                via via2 [expr {$sx - 0.1}] [expr {$ty - $cut}] [expr {$sx + 0.1}] [expr {$ty + $cut}]
            }
            via via3 [expr {$trunk_x($net) - 0.3}] [expr {$ty - $cut}] [expr {$trunk_x($net) + 0.3}] [expr {$ty + $cut}]
            touch_trunk $net $ty
            incr index
        }
    }

    # Gate bars on Metal1, out to the channel on Metal2
    set escape [expr {$active_left - 0.6}]
    foreach device $devices gate $gates {
        lassign $gate side net
        set bar [expr {$side eq "top" ? $top + $bar_offset : $bottom - $bar_offset}]
        set last $active_left
        foreach item $placed {
            if {[lindex $item 0] eq $device} {set last [lindex $item 2]}
        }
        rect m1 [expr {$escape - 0.15}] [expr {$bar - 0.08}] [expr {$last + 0.08}] [expr {$bar + 0.08}]
        via via1 [expr {$escape - 0.1}] [expr {$bar - 0.1}] [expr {$escape + 0.1}] [expr {$bar + 0.1}]
        set tx $trunk_x($net)
        rect m2 [expr {$tx - 0.15}] [expr {$bar - 0.145}] [expr {$escape + 0.1}] [expr {$bar + 0.145}]
        # Via2 and Via3 side by side, away from the tracks
        set away [expr {$side eq "top" ? 1 : -1}]
        set y3 [expr {$bar + $away * 0.45}]
        rect m3 [expr {$tx - 0.3}] [expr {min($bar, $y3) - 0.3}] [expr {$tx + 0.3}] [expr {max($bar, $y3) + 0.3}]
        via via2 [expr {$tx - 0.1}] [expr {$bar - 0.1}] [expr {$tx + 0.1}] [expr {$bar + 0.1}]
        via via3 [expr {$tx - 0.1}] [expr {$y3 - 0.1}] [expr {$tx + 0.1}] [expr {$y3 + 0.1}]
        touch_trunk $net $y3
    }
    return [list $bottom $top $row_right]
}

# Tap strip: heavily doped diffusion with contacts and Metal1 over it
proc tap {kind x0 y0 x1 y1} {
    set diffusion [expr {$kind eq "p" ? "hvpsd" : "hvnsd"}]
    set contact [expr {$kind eq "p" ? "hvpsc" : "hvnsc"}]
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect m1 $x0 $y0 $x1 $y1
}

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

proc row_center {below name top_side} {
    global mos tap_height contact_margin plain_margin
    set w [finger_width $name]
    set margin_low [expr {$top_side ? $plain_margin : $contact_margin}]
    return [expr {$below + $tap_height + $margin_low + $w / 2.0}]
}
proc next_tap {top top_side} {
    global contact_margin plain_margin
    return [expr {$top + ($top_side ? $contact_margin : $plain_margin)}]
}

proc tap_above {top contact_side} {
    global contact_margin plain_margin
    return [expr {$top + ($contact_side ? $contact_margin : $plain_margin)}]
}
proc center_above {tap name contact_side} {
    global tap_height contact_margin plain_margin
    set margin [expr {$contact_side ? $contact_margin : $plain_margin}]
    return [expr {$tap + $tap_height + $margin + [finger_width $name] / 2.0}]
}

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
proc row_length {device} {
    global mos
    set total 0.0
    foreach nf [device_units $device] {
        set total [expr {$total + $nf * ([dict get $mos $device l] + 0.38) + 0.6}]
    }
    return [expr {2 * $total}]
}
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

# Taps across every row and down both sides, joined into guard rings
set ring_left [expr {$row_left - $tap_height}]
set ring_right [expr {[tcl::mathfunc::max {*}$row_ends] + 1.5}]
foreach y $p_taps {
    tap p $ring_left $y [expr {$ring_right + $tap_height}] [expr {$y + $tap_height}]
}
foreach y $n_taps {
    tap n $ring_left $y [expr {$ring_right + $tap_height}] [expr {$y + $tap_height}]
}
set p_low [lindex $p_taps 0]
set p_high [expr {[lindex $p_taps end] + $tap_height}]
set n_low [lindex $n_taps 0]
set n_high [expr {[lindex $n_taps end] + $tap_height}]
foreach x [list $ring_left $ring_right] {
    tap p $x $p_low [expr {$x + $tap_height}] $p_high
    tap n $x $n_low [expr {$x + $tap_height}] $n_high
}
rect nwell [expr {$ring_left - 1.0}] [expr {$n_low - 1.0}] \
    [expr {$ring_right + $tap_height + 1.0}] [expr {$n_high + 1.0}]

# Supply rails, 4 um of Metal1 and Metal2 outside the bottom and top taps,
# far more than the core's supply current of under 1 mA needs
set rail_right [expr {$ring_right + $tap_height}]
set vss_low [expr {$p_low - $rail_height + $tap_height}]
set vdd_high [expr {$n_high + $rail_height - $tap_height}]
foreach {low high net} [list $vss_low [expr {$p_low + $tap_height}] vss \
                            [expr {$n_high - $tap_height}] $vdd_high vdd] {
    rect m1 $ring_left $low $rail_right $high
    rect m2 $ring_left $low $rail_right $high
    via via1 [expr {$ring_left + 0.3}] [expr {$low + 0.3}] [expr {$rail_right - 0.3}] [expr {$high - 0.3}]
}

# Metal4 trunks; port trunks run down to the bottom edge
set ports {inp inn out vbn vbnc vbp vbpc}
foreach net $trunks {
    if {$trunk_high($net) < $trunk_low($net)} {
        if {$net ni $ports} continue
        set trunk_low($net) [expr {$vss_low + 2.0}]
        set trunk_high($net) $trunk_low($net)
    }
    set low [expr {$trunk_low($net) - 1.2}]
    if {$net in $ports} {set low $vss_low}
    set x $trunk_x($net)
    rect m4 [expr {$x - $trunk_width / 2.0}] $low [expr {$x + $trunk_width / 2.0}] [expr {$trunk_high($net) + 0.6}]
}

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
    if {[llength [lsort -unique $roots]] != 1} {error "the $net wiring leaves the array's units apart"}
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
            if {[active $r [expr {$c + $step}]]} {error "spare $r $c lies beside an active unit toward the ring"}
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
        if {$c < 0 || $c >= $columns} {
            set dx [expr {$c < 0 ? -1 : 1}]
            set dy 0
        } else {
            set dx 0
            set dy [expr {$r < 0 ? -1 : 1}]
        }
        set reach [expr {$half_bottom + 3.0}]
        set tx [expr {$x + $dx * ($reach - 1.3)}]
        set ty [expr {$y + $dy * ($reach - 1.3)}]
        rect m5 [expr {min($x, $x + $dx * $reach) - ($dy != 0 ? 1.3 : 0)}] [expr {min($y, $y + $dy * $reach) - ($dx != 0 ? 1.3 : 0)}] \
            [expr {max($x, $x + $dx * $reach) + ($dy != 0 ? 1.3 : 0)}] [expr {max($y, $y + $dy * $reach) + ($dx != 0 ? 1.3 : 0)}]
        set ex [expr {$tx + $dx * 1.0}]
        set ey [expr {$ty + $dy * 1.0}]
        rect m6 [expr {min($x + $dx * $half_top, $ex) - ($dy != 0 ? 1.0 : 0)}] [expr {min($y + $dy * $half_top, $ey) - ($dx != 0 ? 1.0 : 0)}] \
            [expr {max($x + $dx * $half_top, $ex) + ($dy != 0 ? 1.0 : 0)}] [expr {max($y + $dy * $half_top, $ey) + ($dx != 0 ? 1.0 : 0)}]
        via via5 [expr {$tx - 0.32}] [expr {$ty - 0.32}] [expr {$tx + 0.32}] [expr {$ty + 0.32}]
    }
}

# Dummy ring to the vss rail: Metal5 from the lower left ring unit's tab
# to a via stack on the rail's right end
set tie_x [expr {$rail_right - 1.5}]
set tie_y [expr {($vss_low + $p_low + $tap_height) / 2.0}]
set ring_y [cap_y -1]
rect m5 [expr {$tie_x - 1.0}] [expr {$ring_y - 1.3}] [cap_x -1] [expr {$ring_y + 1.3}]
rect m5 [expr {$tie_x - 1.0}] [expr {min($ring_y, $tie_y) - 1.0}] [expr {$tie_x + 1.0}] [expr {max($ring_y, $tie_y) + 1.0}]
rect m3 [expr {$tie_x - 1.0}] [expr {$tie_y - 1.0}] [expr {$tie_x + 1.0}] [expr {$tie_y + 1.0}]
rect m4 [expr {$tie_x - 1.0}] [expr {$tie_y - 1.0}] [expr {$tie_x + 1.0}] [expr {$tie_y + 1.0}]
foreach kind {via2 via3 via4} {
    via $kind [expr {$tie_x - 0.7}] [expr {$tie_y - 0.7}] [expr {$tie_x + 0.7}] [expr {$tie_y + 0.7}]
}

# Pins on metal of the top cell, in the schematic's order
proc pin {net layer x y index} {
    box values [expr {$x - 0.25}]um [expr {$y - 0.25}]um [expr {$x + 0.25}]um [expr {$y + 0.25}]um
    label $net c $layer
    select clear
    select area label
    port make $index
    select clear
}
set strap_x [expr {[cap_x $middle] + $half_top + 0.8}]
set strap_y [cap_y $middle_row]
set mesh_x [expr {[cap_x 0] + $half_bottom + 0.8}]
set mesh_y [expr {$strap_y - $half_bottom + $link_width / 2.0}]
set index 1
foreach net {inp inn out cp cn vbn vbnc vbp vbpc vdd vss} {
    switch $net {
        cp {pin cp m7 $strap_x $strap_y $index}
        cn {pin cn m5 $mesh_x $mesh_y $index}
        vss {pin vss m2 [expr {$ring_left + 1.0}] [expr {$vss_low + 1.0}] $index}
        vdd {pin vdd m2 [expr {$ring_left + 1.0}] [expr {$vdd_high - 1.0}] $index}
        default {pin $net m4 $trunk_x($net) [expr {$vss_low + 0.5}] $index}
    }
    incr index
}

# Inner nets named for probes and for the extracted netlist
foreach net {fold1 fold2 mirror tail low1 low2} {
    set y [expr {$trunk_low($net) - 0.9}]
    box values $trunk_x($net)um ${y}um $trunk_x($net)um ${y}um
    label $net c m4
}

select top cell
puts "ota: [box width] um x [box height] um, array of $columns x $rows units with $spare inner spares"
save ota
gds write ota.gds
quit -noprompt
