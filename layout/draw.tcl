# Drawing procedures shared by the OTA core layouts

# Stop the run with a message and exit status 1; Magic ends a script
# that raises an error with status 0
proc stop {message} {
    puts stderr "error: $message"
    exit 1
}

# A SPICE length in microns
proc to_um {value} {
    if {[regexp -nocase {^([-+0-9.eE]+)u$} $value -> number]} {return $number}
    return [expr {$value * 1e6}]
}

# Transistors and cap_cmim units of a schematic: mos holds each
# transistor's nets, w, l and ng; capacitors holds each unit's nets, w and l
proc read_sizes {schematic} {
    global mos capacitors
    set mos [dict create]
    set capacitors [dict create]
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
            set size [dict create nets [lrange $fields 1 2]]
            foreach param [lrange $fields 4 end] {
                lassign [split $param =] key value
                dict set size $key [to_um $value]
            }
            dict set capacitors $name $size
        }
    }
    close $handle
}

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

# Metal4 trunk of a net: lowest and highest point it must reach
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
# each device's centroid sits mid-row.  In more rows the half is cut into
# pieces of about equal length, and row k and the row as far from the top
# hold a piece and the same piece reversed; a middle row of an odd count
# holds a shorter piece, then the piece reversed.  Rows centred on one
# axis then put both centroids at the centre of the pair.  An odd finger
# count leaves one unit without a partner, and such a pair is
# interdigitated only.
proc pair_rows {device_a device_b rows} {
    global mos
    set half [half_order $device_a $device_b]
    if {$rows == 1} {
        return [list [concat $half $left [lreverse $half]]]
    }
    set pieces [expr {$rows / 2}]
    set middle [expr {$rows % 2}]
    set lengths [lmap unit $half {
        lassign $unit device nf
        expr {$nf * ([dict get $mos $device l] + 0.38) + 0.6}
    }]
    set total [tcl::mathfunc::double [::tcl::mathop::+ {*}$lengths]]
    # A full piece fills one row, the middle piece half of one
    set share [expr {$total / ($pieces + $middle / 2.0)}]
    set cut [lrepeat [expr {$pieces + $middle}] {}]
    set done 0.0
    foreach unit $half length $lengths {
        set piece [expr {min($pieces + $middle - 1, int(($done + $length / 2.0) / $share))}]
        lset cut $piece [concat [lindex $cut $piece] [list $unit]]
        set done [expr {$done + $length}]
    }
    set low {}
    set high {}
    for {set k 0} {$k < $pieces} {incr k} {
        lappend low [lindex $cut $k]
        set high [linsert $high 0 [lreverse [lindex $cut $k]]]
    }
    if {$middle} {
        set piece [lindex $cut end]
        return [concat $low [list [concat $piece $left [lreverse $piece]]] $high]
    }
    lset low 0 [concat [lindex $low 0] [lrange $left 0 0]]
    lset high end [concat [lrange $left 1 end] [lindex $high end]]
    return [concat $low $high]
}

# Length of a pair's units in one row, both devices
proc row_length {device} {
    global mos
    set total 0.0
    foreach nf [device_units $device] {
        set total [expr {$total + $nf * ([dict get $mos $device l] + 0.38) + 0.6}]
    }
    return [expr {2 * $total}]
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
#   shift      distance of the row's left end from row_left
proc mos_row {tag kind devices order center gates outer inner rail rail_side tracks dummies {shift 0}} {
    global mos row_left unit_gap contact_to_gate bar_offset trunk_x top_cell
    set first [lindex $devices 0]
    set w [finger_width $first]
    set l [dict get $mos $first l]
    set pitch [expr {$l + 2 * $contact_to_gate}]
    set family ${top_cell}_[string trimright $tag 0123456789]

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
    load $top_cell

    # Place the units.  One dummy unit at each end gives the outer active
    # fingers the same poly and diffusion neighbours as the inner ones; the
    # 1.2 um beside it holds the gate escape via.
    set start [expr {$row_left + $shift}]
    set x [expr {$start + 1.5}]
    set placed {}
    if {$dummies} {
        set x [expr {$start + 0.9}]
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
        if {$track_width < 0.3} {stop "row $tag: fingers of $w um leave no room for $count tracks"}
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

proc tap_above {top contact_side} {
    global contact_margin plain_margin
    return [expr {$top + ($contact_side ? $contact_margin : $plain_margin)}]
}
proc center_above {tap name contact_side} {
    global tap_height contact_margin plain_margin
    set margin [expr {$contact_side ? $contact_margin : $plain_margin}]
    return [expr {$tap + $tap_height + $margin + [finger_width $name] / 2.0}]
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

# Taps across every row and down both sides, joined into guard rings, the
# n-well over the pMOS rows, and the supply rails of Metal1 and Metal2
# outside the bottom and top taps. Reads the rows' taps and right ends, and
# leaves the ring's and rails' edges for the drawing that follows.
proc guard_rings_and_rails {} {
    global row_left tap_height rail_height p_taps n_taps row_ends
    global ring_left ring_right p_low p_high n_low n_high rail_right vss_low vdd_high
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

    set rail_right [expr {$ring_right + $tap_height}]
    set vss_low [expr {$p_low - $rail_height + $tap_height}]
    set vdd_high [expr {$n_high + $rail_height - $tap_height}]
    foreach {low high net} [list $vss_low [expr {$p_low + $tap_height}] vss \
                                [expr {$n_high - $tap_height}] $vdd_high vdd] {
        rect m1 $ring_left $low $rail_right $high
        rect m2 $ring_left $low $rail_right $high
        via via1 [expr {$ring_left + 0.3}] [expr {$low + 0.3}] [expr {$rail_right - 0.3}] [expr {$high - 0.3}]
    }
}

# Metal4 trunks in the channel left of the rows, one a net in the order
# given, each spanning the rows that touch it (touch_trunk)
proc place_trunks {nets} {
    global trunks trunk_x trunk_low trunk_high trunk_width trunk_pitch
    set trunks $nets
    set index 0
    foreach net $trunks {
        set trunk_x($net) [expr {0.5 + $trunk_width / 2.0 + $index * $trunk_pitch}]
        set trunk_low($net) 1e9
        set trunk_high($net) -1e9
        incr index
    }
}

# Draw the trunks; port trunks run down to the bottom edge
proc draw_trunks {ports} {
    global trunks trunk_x trunk_low trunk_high trunk_width vss_low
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
}

# Tab of a dummy ring unit at x, y in ring row r and column c: Metal5 from
# its bottom plate outward (sideways at the corners) to a TopVia1 that
# ties its top plate to it through TopMetal1
proc dummy_tab {x y r c} {
    global columns half_bottom half_top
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

# Dummy ring to the vss rail: Metal5 from the lower left ring unit's tab
# to a via stack on the rail's right end
proc ring_to_vss {} {
    global rail_right vss_low p_low tap_height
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
}

# Pin of a port that the rows or rails carry: the supplies on the rails'
# left ends, every other port at the bottom end of its trunk
proc core_pin {net index} {
    global ring_left vss_low vdd_high trunk_x
    switch $net {
        vss {pin vss m2 [expr {$ring_left + 1.0}] [expr {$vss_low + 1.0}] $index}
        vdd {pin vdd m2 [expr {$ring_left + 1.0}] [expr {$vdd_high - 1.0}] $index}
        default {pin $net m4 $trunk_x($net) [expr {$vss_low + 0.5}] $index}
    }
}

# Inner nets named on their trunks for probes and for the extracted netlist
proc label_inner_nets {nets} {
    global trunk_x trunk_low
    foreach net $nets {
        set y [expr {$trunk_low($net) - 0.9}]
        box values $trunk_x($net)um ${y}um $trunk_x($net)um ${y}um
        label $net c m4
    }
}
