# Integrator capacitor array

namespace eval caparray {
    variable width 172.0
    variable height 96.5
    variable centre 86.0

    # Unit grid, the dummy ring being columns 0 and 33 and rows 0 and 16
    variable pitch_x 5.0
    variable pitch_y 3.6
    variable x0 3.5
    variable y0 36.0

    # Column pattern and plate nets
    variable pattern SsiIDdiIIidDIisSsSIidDIiiIDdiISs
    variable plates {
        S {cs_top_p cs_bot_p} s {cs_top_n cs_bot_n}
        D {cd_top_p cd_bot_p} d {cd_top_n cd_bot_n}
        I {sum_p fb_p}        i {sum_n fb_n}
    }

    # Top-plate bus levels left and right of the centre
    variable top_level {
        vb 15.5
        sum_p {17.3 19.1} sum_n {19.1 17.3}
        cd_top_p {20.9 22.7} cd_top_n {22.7 20.9}
        cs_top_p {24.5 26.3} cs_top_n {26.3 24.5}
    }

    # Bottom-plate buses: level, drop, turn and pin
    variable bottom_bus {
        fb_p     {33.5 2.0 3.0  9.0}
        fb_n     {32.5 2.8 3.8 12.0}
        cs_bot_p {31.5 3.6 4.6 15.0}
        cs_bot_n {30.5 4.4 5.4 18.0}
        cd_bot_p {29.5 5.2 6.2 21.0}
        cd_bot_n {28.5 6.0 7.0 24.0}
    }

    # Switch row and clock lines: level and pin
    variable row_y 11.6
    variable line_a 12.35
    variable line_b 11.25
    variable tap_pitch 6.41
    variable clock_line {
        ph1 {8.5 133.0} ph1b {7.6 130.0} ph2 {6.7 127.0}
        ph2b {5.8 124.0} rst {4.9 121.0} rstb {4.0 118.0}
    }
}

proc caparray::um {value} {
    return [format %.3fum $value]
}

proc caparray::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Draw a contact centred on x y
# The contact stays at its minimum size and metal pads around it carry the
# enclosures that Magic's directional rules ask for beyond a contact.
proc caparray::via {layer x y {size 0}} {
    lassign [dict get {
        via1 {0.26 0.32 metal1 metal2} via2 {0.28 0.4 metal2 metal3}
        via3 {0.32 0.4 metal3 metal4} via4 {1.18 1.42 metal4 metal5}
    } $layer] contact pad below above
    if {$size > $pad} {
        set pad $size
    }
    set below_pad [expr {$layer eq "via4" ? $contact : $pad}]
    foreach {metal side} [list $below $below_pad $above $pad $layer $contact] {
        set half [expr {$side / 2.0}]
        rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Place a generator cell with its origin at x y
# A generator puts the lower left of the cell's fixed box on the box tool,
# so the offsets are those fixed boxes for the sizes drawn here.
proc caparray::place {device name x y args} {
    lassign [dict get {
        cap_mim_m3_1 {1.93 1.2} nfet_01v8_lvt {0.79 1.63} pfet_01v8_lvt {0.89 1.655}
    } $device] left bottom
    box [um [expr {$x - $left}]] [um [expr {$y - $bottom}]] [um [expr {$x - $left}]] [um [expr {$y - $bottom}]]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

proc caparray::column_x {column} {
    variable x0
    variable pitch_x
    return [expr {$x0 + $column * $pitch_x}]
}

proc caparray::row_y {row} {
    variable y0
    variable pitch_y
    return [expr {$y0 + $row * $pitch_y}]
}

# Place one unit, flipped right of the centre so the halves mirror each other
proc caparray::unit {column row} {
    place cap_mim_m3_1 u${column}_$row [column_x $column] [row_y $row] w 2 l 2
    if {$column >= 17} {
        sideways
    }
    select clear
}

# Return the x of a column's top-plate strap and of its bottom-plate tap
proc caparray::column_plates {column} {
    set x [column_x $column]
    if {$column < 17} {
        return [list [expr {$x - 0.73}] [expr {$x + 1.68}]]
    }
    return [list [expr {$x + 0.73}] [expr {$x - 1.68}]]
}

# Return a net's top-plate bus level at x
proc caparray::level {net x} {
    variable top_level
    variable centre
    set levels [dict get $top_level $net]
    if {$x < $centre} {
        return [lindex $levels 0]
    }
    return [lindex $levels end]
}

proc caparray::fill_rows {x row_from row_to} {
    for {set row $row_from} {$row < $row_to} {incr row} {
        rect metal3 [expr {$x - 1.93}] [expr {[row_y $row] + 1.2}] \
            [expr {$x + 1.93}] [expr {[row_y [expr {$row + 1}]] - 1.2}]
    }
}

# Tie a dummy unit's top plate to its bottom plate
proc caparray::short_dummy {column row} {
    set x [column_x $column]
    set y [row_y $row]
    set ends [lsort -real [list $x [expr {$column < 17 ? $x + 1.5 : $x - 1.5}]]]
    rect metal4 [lindex $ends 0] [expr {$y - 0.4}] [lindex $ends 1] [expr {$y + 0.4}]
}

proc caparray::pin {net label x1 x2} {
    rect metal2 $x1 0 $x2 2.6
    label $label c metal2
    port make
    set ::pin(caparray,$net) [list [expr {round($x1 * 1000) / 1000.0}] 0.0 \
        [expr {round($x2 * 1000) / 1000.0}] 2.6]
}

proc caparray::draw_units {} {
    variable pattern
    variable plates
    variable bottom_bus
    variable y0
    variable ends
    variable reach

    # Place the units, one capacitor a column
    #   S s  Cs p n      D d  Cdac p n      I i  Cint p n      x  dummy
    #   x x x x x x x x x x x x x x x x x | x x x x x x x x x x x x x x x x x
    #   x S s i I D d i I I i d D I i s S | s S I i d D I i i I D d i I S s x   15 rows
    #   x x x x x x x x x x x x x x x x x | x x x x x x x x x x x x x x x x x
    # Each capacitor's columns average to the centre (Cs p sits in columns
    # 1 16 18 31 of 0 to 33), the right half mirrors the left with p and n
    # swapped, and a shorted dummy ring surrounds all 480 units. A column holds
    # one capacitor, so its top-plate strap runs over its own units only.
    for {set column 0} {$column < 34} {incr column} {
        for {set row 0} {$row < 17} {incr row} {
            unit $column $row
        }
    }

    # Short the dummies and join the ring
    for {set column 0} {$column < 34} {incr column} {
        foreach row {0 16} {
            short_dummy $column $row
            if {$column < 33} {
                set y [row_y $row]
                rect metal3 [expr {[column_x $column] + 1.93}] [expr {$y - 1.2}] \
                    [expr {[column_x [expr {$column + 1}]] - 1.93}] [expr {$y + 1.2}]
            }
        }
    }
    foreach column {0 33} {
        for {set row 1} {$row < 16} {incr row} {
            short_dummy $column $row
        }
        fill_rows [column_x $column] 0 16
    }

    # Strap the top plates, join the bottom plates
    # The strap runs on metal4, which couples less to the next column than
    # metal5, and climbs to metal5 below row 1 to pass over the dummy row.
    set strap_top [expr {[row_y 15] + 0.5}]
    set strap_foot [expr {[row_y 1] - 1.8}]
    set plate_y [expr {[row_y 1] - 0.75}]
    for {set column 1} {$column <= 32} {incr column} {
        lassign [dict get $plates [string index $pattern [expr {$column - 1}]]] top bottom
        lassign [column_plates $column] strap_x tap_x
        fill_rows [column_x $column] 1 15
        rect metal4 [expr {$strap_x - 0.5}] $strap_foot [expr {$strap_x + 0.5}] $strap_top
        via via4 $strap_x $strap_foot
        set bus_y [level $top $strap_x]
        rect metal5 [expr {$strap_x - 0.8}] [expr {$bus_y - 0.8}] [expr {$strap_x + 0.8}] [expr {$strap_foot + 0.8}]
        via via4 $strap_x $bus_y
        lappend ends($top) $strap_x

        set bus_y [lindex [dict get $bottom_bus $bottom] 0]
        via via2 $tap_x $plate_y
        rect metal2 [expr {$tap_x - 0.2}] [expr {$bus_y - 0.2}] [expr {$tap_x + 0.2}] $plate_y
        via via1 $tap_x $bus_y 0.4
        lappend reach($bottom) $tap_x
    }

    # Shield the bottom-plate buses
    rect metal3 [expr {[column_x 0] - 1.93}] 27.6 [expr {[column_x 33] + 1.93}] [expr {$y0 - 1.2}]

    # Run the bottom plates out left
    dict for {net spec} $bottom_bus {
        lassign $spec bus_y drop_x turn_y pin_x
        set right [tcl::mathfunc::max {*}$reach($net)]
        rect metal1 [expr {$drop_x - 0.2}] [expr {$bus_y - 0.25}] [expr {$right + 0.2}] [expr {$bus_y + 0.25}]
        via via1 $drop_x $bus_y
        rect metal2 [expr {$drop_x - 0.15}] [expr {$turn_y - 0.15}] [expr {$drop_x + 0.15}] $bus_y
        rect metal2 [expr {$drop_x - 0.15}] [expr {$turn_y - 0.15}] [expr {$pin_x + 0.15}] [expr {$turn_y + 0.15}]
        rect metal2 [expr {$pin_x - 0.15}] 2.6 [expr {$pin_x + 0.15}] $turn_y
        pin $net $net [expr {$pin_x - 0.4}] [expr {$pin_x + 0.4}]
    }
}

# Draw a transmission gate between the taps at left and left plus a pitch
# Its a side faces the left tap when side is 1 and the right tap when side
# is -1, so a gate and its mirror image differ only in side. b_tap moves the
# b side's tap.
proc caparray::tgate {name left side on onb {b_tap {}}} {
    variable row_y
    variable line_a
    variable line_b
    variable tap_pitch
    variable clock_line
    variable gates
    set half [expr {$tap_pitch / 2.0}]
    foreach {key offset} [list nfet -1.35 pfet 1.25 n_a -1.57 n_b -1.13 p_a 0.93 p_b 1.57 \
            tap_a [expr {-$half}] tap_b $half] {
        set at($key) [expr {$left + $half + $side * $offset}]
    }
    if {$b_tap ne ""} {
        set at(tap_b) $b_tap
    }
    place nfet_01v8_lvt ${name}_n $at(nfet) $row_y w 2 l 0.15 nf 1 topc 0 botc 1 viagb 100
    select clear
    place pfet_01v8_lvt ${name}_p $at(pfet) $row_y w 2 l 0.35 nf 1 topc 0 botc 1 viagt 100
    select clear

    # Join the nfet and pfet sides
    foreach {tap strip_n strip_p y} [list $at(tap_a) $at(n_a) $at(p_a) $line_a \
            $at(tap_b) $at(n_b) $at(p_b) $line_b] {
        via via1 $strip_n $y
        via via1 $strip_p $y
        via via2 $tap $y
        set ends [lsort -real [list $tap $strip_n $strip_p]]
        rect metal2 [lindex $ends 0] [expr {$y - 0.16}] [lindex $ends end] [expr {$y + 0.16}]
    }

    # Drop the gates to their clocks
    set gate_y [expr {$row_y - 1.145}]
    foreach key {nfet pfet} net [list $on $onb] {
        set line_y [lindex [dict get $clock_line $net] 0]
        via via1 $at($key) $gate_y
        via via1 $at($key) $line_y
        rect metal2 [expr {$at($key) - 0.16}] $line_y [expr {$at($key) + 0.16}] $gate_y
        lappend gates($net) $at($key)
    }
}

proc caparray::draw_switches {} {
    variable centre
    variable tap_pitch
    variable row_y
    variable line_a
    variable line_b
    variable clock_line
    variable ends
    variable gates

    # Place the top-plate and sum reset switches
    # Taps 0 to 9 join sum_p cd_top_p vb cs_top_p sum_p | sum_n cs_top_n vb cd_top_n
    # sum_n, so the n-side switches mirror the p side about rs_sum.
    for {set k 0} {$k < 10} {incr k} {
        set tap($k) [expr {$centre + ($k - 4.5) * $tap_pitch}]
    }
    foreach {name k side on onb} {
        td_p2 0 -1 ph2 ph2b   td_p1 1 1 ph1 ph1b   ts_p1 2 -1 ph1 ph1b   ts_p2 3 1 ph2 ph2b
        rs_sum 4 1 rst rstb
        ts_n2 5 -1 ph2 ph2b   ts_n1 6 1 ph1 ph1b   td_n1 7 -1 ph1 ph1b   td_n2 8 1 ph2 ph2b
    } {
        tgate $name $tap($k) $side $on $onb
    }

    # Place the output reset, both sides tapped left
    tgate rs_out 50.2 1 rst rstb 49.1

    # Draw the vss and vdd rails
    rect metal1 51.0 [expr {$row_y - 2.3}] [expr {[column_x 33] + 0.3}] [expr {$row_y - 1.6}]
    rect metal1 27.7 [expr {$row_y + 1.6}] [expr {$tap(9) - 0.8}] [expr {$row_y + 2.3}]

    # Run the clocks to their pins
    dict for {net spec} $clock_line {
        lassign $spec line_y pin_x
        set left [tcl::mathfunc::min {*}$gates($net)]
        rect metal1 [expr {$left - 0.2}] [expr {$line_y - 0.2}] [expr {$pin_x + 0.2}] [expr {$line_y + 0.2}]
        via via1 $pin_x $line_y
        rect metal2 [expr {$pin_x - 0.15}] 2.6 [expr {$pin_x + 0.15}] $line_y
        pin $net $net [expr {$pin_x - 0.4}] [expr {$pin_x + 0.4}]
    }

    # Lift the taps to their buses
    foreach k {0 1 2 3 4 5 6 7 8 9} net {
        sum_p cd_top_p vb cs_top_p sum_p sum_n cs_top_n vb cd_top_n sum_n
    } {
        set x $tap($k)
        set bus_y [level $net $x]
        set bottom [expr {$k in {4 5 7} ? 2.0 : $line_b - 0.2}]
        rect metal3 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] [expr {$bus_y + 0.3}]
        via via3 $x $bus_y
        lappend ends($net) $x
    }

    # Shield sum and vb under the clocks
    foreach k {4 5 7} net {sum_p sum_n vb} {
        set x $tap($k)
        rect metal2 [expr {$x - 1.0}] 3.0 [expr {$x + 1.0}] [expr {$row_y - 1.6}]
        via via1 $x [expr {$row_y - 1.95}]
        via via2 $x 2.2
        pin $net $net [expr {$x - 0.4}] [expr {$x + 0.4}]
    }
    rect metal2 [expr {$tap(4) - 5.5}] 2.6 [expr {$tap(4) - 2.5}] 3.4
    rect metal2 [expr {$tap(4) - 5.5}] 3.0 [expr {$tap(4) - 1.0}] 3.4
    pin vss vss [expr {$tap(4) - 5.5}] [expr {$tap(4) - 2.5}]
    rect metal2 [expr {$tap(5) + 2.5}] 2.6 [expr {$tap(5) + 5.5}] 3.4
    rect metal2 [expr {$tap(5) + 1.0}] 3.0 [expr {$tap(5) + 5.5}] 3.4
    pin vss.2 vss [expr {$tap(5) + 2.5}] [expr {$tap(5) + 5.5}]

    # Run the outputs to their pins
    foreach {net x line_y turn_y pin_x} [list out_n 49.1 $line_b 6.0 31.0 out_p 50.2 $line_a 5.0 34.0] {
        rect metal3 [expr {$x - 0.25}] [expr {$turn_y - 0.25}] [expr {$x + 0.25}] [expr {$line_y + 0.2}]
        rect metal3 [expr {$pin_x - 0.2}] [expr {$turn_y - 0.25}] [expr {$x + 0.25}] [expr {$turn_y + 0.25}]
        via via2 $pin_x $turn_y
        rect metal2 [expr {$pin_x - 0.15}] 2.6 [expr {$pin_x + 0.15}] $turn_y
        pin $net $net [expr {$pin_x - 0.4}] [expr {$pin_x + 0.4}]
    }

    # Tie the supplies
    via via1 28.0 [expr {$row_y + 1.95}]
    rect metal2 27.7 2.6 28.3 [expr {$row_y + 1.95}]
    pin vdd vdd 26.5 29.5
    set x [column_x 33]
    via via2 $x 28.0
    rect metal2 [expr {$x - 0.2}] [expr {$row_y - 1.95}] [expr {$x + 0.2}] 28.0
    via via1 $x [expr {$row_y - 1.95}]
}

proc caparray::bus {x1 x2 y} {
    rect metal4 $x1 [expr {$y - 0.6}] $x2 [expr {$y + 0.6}]
}

proc caparray::draw_buses {} {
    variable centre
    variable top_level
    variable ends

    # Draw the vb bus
    bus [expr {[tcl::mathfunc::min {*}$ends(vb)] - 0.6}] [expr {[tcl::mathfunc::max {*}$ends(vb)] + 0.6}] \
        [dict get $top_level vb]

    # Swap each p and n bus at the centre
    # The p bus jogs on metal4 and the n bus crosses under it on metal3, so the
    # two halves mirror each other everywhere but at the crossing.
    foreach {p n} {sum_p sum_n cd_top_p cd_top_n cs_top_p cs_top_n} {
        lassign [dict get $top_level $p] lo hi
        bus [expr {[tcl::mathfunc::min {*}$ends($p)] - 0.6}] [expr {$centre + 0.3}] $lo
        rect metal4 [expr {$centre - 0.3}] [expr {$lo - 0.6}] [expr {$centre + 0.3}] [expr {$hi + 0.6}]
        bus [expr {$centre - 0.3}] [expr {[tcl::mathfunc::max {*}$ends($p)] + 0.6}] $hi
        bus [expr {[tcl::mathfunc::min {*}$ends($n)] - 0.6}] [expr {$centre - 0.9}] $hi
        via via3 [expr {$centre - 1.2}] $hi
        rect metal3 [expr {$centre - 1.5}] [expr {$hi - 0.25}] [expr {$centre + 0.25}] [expr {$hi + 0.25}]
        rect metal3 [expr {$centre - 0.25}] [expr {$lo - 0.25}] [expr {$centre + 0.25}] [expr {$hi + 0.25}]
        rect metal3 [expr {$centre - 0.25}] [expr {$lo - 0.25}] [expr {$centre + 1.5}] [expr {$lo + 0.25}]
        via via3 [expr {$centre + 1.2}] $lo
        bus [expr {$centre + 0.9}] [expr {[tcl::mathfunc::max {*}$ends($n)] + 0.6}] $lo
    }
}

proc caparray::draw {} {
    variable width
    variable height
    variable ends
    variable reach
    variable gates
    array unset ends
    array unset reach
    array unset gates

    load caparray -silent
    edit
    draw_units
    draw_switches
    draw_buses

    # Fix the outline, 1.5 um clear of all but the pins
    property FIXED_BBOX "0um 0um [um $width] [um $height]"
    set ::size(caparray) [list $width $height]
    select clear
}

proc draw_caparray {} {
    caparray::draw
}
