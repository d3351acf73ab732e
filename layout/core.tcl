# Integrator core: places the op-amp, the capacitor array and the trim array and joins them
#
# Run in batch from the folder that is to receive core.gds:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc core.tcl
#
# The capacitor array sits on top with its pins on its lower edge; the op-amp (left) and
# the trim array (right) sit below with their pins on their upper edges. The channel between
# them carries metal3 tracks; metal2 stubs run straight from each pin to its track.
#
# Channel, bottom up (y above the channel floor):
#   1.5         vref
#   3.5         vdd, 2 um wide
#   5.0..11.0   vss shield in metal3 under the sensitive stubs, with the op-amp's ph2 (6.2), ph2b
#               (7.0), ph1 (7.8) and ph1b (8.6), then rst (9.4) and rstb (10.2) in metal4 above it:
#               the only switching lines that pass the sensitive group. The phases land on the
#               trim array's phase stubs right of the middle zone.
#   12.0..18.0  three zones side by side:
#               left   fb_p 12.0, fb_n 13.2, out_p 14.4, out_n 15.6
#               middle sum_p 12.0, vss 13.2, sum_n 14.4, vss 15.6, vb 16.8, vss 18.0
#               right  ph2 12.0, ph2b 13.2, ph1 14.4, ph1b 15.6
# No switching track runs in the middle zone; the summing nodes and vb each lie between two
# grounded tracks, and their stubs meet the switching lines only under the shield.

set here [file dirname [file normalize [info script]]]
foreach region {opamp caparray trim} {
    source [file join $here $region.tcl]
}

namespace eval core {
    # Placements, lower-left corners in um; the channel floor is the op-amp's top edge
    variable floor 78.6
    variable origin
    # op-amp at x 0 under the floor: its summing-node and vb pins (x 52 to 67.5) lie left of the array's
    set origin(opamp) [list 0 [expr {78.6 - [lindex $::size(opamp) 1]}]]
    # trim array 1 um right of the op-amp, top edges level: its summing-node and vb pins
    # (x 95 to 106) lie right of the array's, so each summing net's three stubs stay in the middle
    # zone, and its phase pins (x 109 to 116) clear the array's rst and rstb pins (x 117.6 to 121.4)
    set origin(trim) [list 88.0 [expr {78.6 - 56.9}]]
    # capacitor array over the channel, 19.5 um above its floor
    set origin(caparray) [list 0 [expr {78.6 + 19.5}]]

    # Track heights above the floor
    variable track
    array set track {
        vref 1.5 vdd 3.5
        fb_p 12.0 fb_n 13.2 out_p 14.4 out_n 15.6
        sum_p 12.0 sum_n 14.4 vb 16.8
        ph2 12.0 ph2b 13.2 ph1 14.4 ph1b 15.6
    }
    # Metal4 lines over the shield, each from an op-amp pin to the array's or the trim array's stub.
    # The phases switch every cycle, so they run lowest, furthest from the summing-node tracks.
    variable crossing
    array set crossing {
        ph2 6.2 ph2b 7.0 ph1 7.8 ph1b 8.6 rst 9.4 rstb 10.2
    }
    # Grounded guard tracks of the middle zone, and the shield's extent
    variable guards {13.2 15.6 18.0}
    variable shield {5.0 11.0}
    variable middle {47.0 106.5}
}

proc core::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Contact between metal2 and metal3 (via2) or metal3 and metal4 (via3), as the regions draw them
proc core::via {layer x y} {
    lassign [dict get {via2 {0.28 0.4 metal2 metal3} via3 {0.32 0.5 metal3 metal4}} $layer] cut pad below above
    foreach {metal side} [list $below $pad $above $pad $layer $cut] {
        set h [expr {$side / 2.0}]
        rect $metal [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# A region pin in core coordinates: x1 y1 x2 y2
proc core::pin {region net} {
    variable origin
    lassign $origin($region) ox oy
    lassign $::pin($region,$net) x1 y1 x2 y2
    return [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
}

# Absolute height of a channel level
proc core::level {h} {
    variable floor
    return [expr {$floor + $h}]
}

# Run a metal2 stub from a region pin to height h of the channel, with a via2 row there
proc core::stub {region net h} {
    lassign [pin $region $net] x1 y1 x2 y2
    set y [level $h]
    if {$region eq "caparray"} {
        rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y1 + 0.5}]
    } else {
        rect metal2 $x1 [expr {$y2 - 0.5}] $x2 [expr {$y + 0.2}]
    }
    vias $x1 $x2 $y
    return [expr {($x1 + $x2) / 2.0}]
}

# A row of via2 across a stub's width at height y
proc core::vias {x1 x2 y} {
    set n [expr {max(1, int(($x2 - $x1 - 0.4) / 0.8) + 1)}]
    set span [expr {($n - 1) * 0.8}]
    set xc [expr {($x1 + $x2) / 2.0}]
    for {set i 0} {$i < $n} {incr i} {
        via via2 [expr {$xc - $span / 2.0 + $i * 0.8}] $y
    }
}

# A horizontal metal3 track at height h from x1 to x2
proc core::track {x1 x2 h {w 0.5}} {
    set y [level $h]
    rect metal3 [expr {min($x1, $x2) - 0.25}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2) + 0.25}] [expr {$y + $w / 2.0}]
}

# Label a net on metal in the top cell; a port when port is 1
proc core::name {net layer x1 y1 x2 y2 {port 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    if {$port} {
        port make
    }
}

# Label a net on the top 0.5 um of its region pin
proc core::name_pin {region net {label ""} {port 1}} {
    if {$label eq ""} {set label $net}
    lassign [pin $region $net] x1 y1 x2 y2
    if {$region eq "caparray"} {
        name $label metal2 $x1 $y1 $x2 [expr {$y1 + 0.5}] $port
    } else {
        name $label metal2 $x1 [expr {$y2 - 0.5}] $x2 $y2 $port
    }
}

proc core::draw {} {
    variable origin
    variable track
    variable crossing
    variable guards
    variable shield
    variable middle

    draw_opamp
    draw_caparray
    draw_trim

    load core -silent
    edit
    foreach {region instance} {opamp xopamp trim xtrim caparray xcaps} {
        lassign $origin($region) x y
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        getcell $region
        identify $instance
        select clear
    }

    # Two-ended and three-ended nets on their tracks
    foreach net {vref fb_p fb_n out_p out_n sum_p sum_n vb ph2 ph2b ph1 ph1b} {
        set xs {}
        foreach region {opamp trim caparray} {
            if {[info exists ::pin($region,$net)] && !($region eq "opamp" && [info exists crossing($net)])} {
                lappend xs [stub $region $net $track($net)]
            }
        }
        set centre($net) [lindex $xs 0]
        track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track($net)
    }

    # vdd: one 2 um track under every region's pin
    set xs {}
    foreach region {opamp trim caparray} {
        lappend xs [stub $region vdd $track(vdd)]
    }
    track [expr {[tcl::mathfunc::min {*}$xs] - 1.25}] [expr {[tcl::mathfunc::max {*}$xs] + 1.25}] $track(vdd) 2.0

    # vss: the shield and the guards of the middle zone, tied by every vss stub
    lassign $shield s1 s2
    lassign $middle m1 m2
    rect metal3 $m1 [level $s1] $m2 [level $s2]
    foreach h $guards {
        track [expr {$m1 + 0.25}] [expr {$m2 - 0.25}] $h
    }
    foreach {region net} {opamp vss opamp vss.2 trim vss trim vss.2} {
        # From below, up to the shield
        stub $region $net [expr {($s1 + $s2) / 2.0}]
    }
    foreach {region net} {opamp vss opamp vss.2} {
        # The op-amp's vss stubs clear the tracks they cross, so they also tie the guards
        lassign [pin $region $net] x1 y1 x2 y2
        rect metal2 $x1 [level $s1] $x2 [expr {[level [lindex $guards end]] + 0.2}]
        foreach h $guards {
            vias $x1 $x2 [level $h]
        }
    }
    foreach {region net} {caparray vss caparray vss.2} {
        # From above, down to the shield, tying each guard on the way
        stub $region $net [expr {($s1 + $s2) / 2.0}]
        lassign [pin $region $net] x1 y1 x2 y2
        foreach h $guards {
            vias $x1 $x2 [level $h]
        }
    }

    # rst, rstb and the op-amp's phases: metal2 stubs, then metal4 over the shield to the
    # array's rst and rstb stubs and to the trim array's phase stubs
    foreach net {rstb rst ph2 ph2b ph1 ph1b} {
        set y [level $crossing($net)]
        set xs [list [stub opamp $net $crossing($net)]]
        if {$net in {rst rstb}} {
            lappend xs [stub caparray $net $crossing($net)]
        } else {
            lassign [pin trim $net] x1 y1 x2 y2
            lappend xs [expr {($x1 + $x2) / 2.0}]
            via via2 [lindex $xs end] $y
        }
        foreach x $xs {
            via via3 $x $y
        }
        rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.25}]
    }

    # Ports in the schematic's order, each on metal of this cell
    set order {vdd vss ibias vref sum_p sum_n vb out_p out_n fb_p fb_n cs_bot_p cs_bot_n cd_bot_p cd_bot_n
        trim5 trim4 trim3 trim2 trim1 trim0 rst rstb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db}
    foreach net $order {
        if {[info exists track($net)] && $net ni {rst rstb vdd}} {
            # On its track, at its first stub
            set y [level $track($net)]
            set x $centre($net)
            name $net metal3 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}] 1
        } elseif {$net in {rst rstb}} {
            set y [level $crossing($net)]
            lassign [pin opamp $net] x1
            name $net metal4 [expr {$x1 + 2}] [expr {$y - 0.25}] [expr {$x1 + 2.6}] [expr {$y + 0.25}] 1
        } elseif {$net eq "vdd"} {
            set y [level $track(vdd)]
            name vdd metal3 50 [expr {$y - 1}] 51 [expr {$y + 1}] 1
        } elseif {$net eq "vss"} {
            name vss metal3 $m1 [level $s1] [expr {$m1 + 1}] [level $s2] 1
        } elseif {[info exists ::pin(opamp,$net)]} {
            name_pin opamp $net
        } elseif {[info exists ::pin(trim,$net)]} {
            name_pin trim $net
        } else {
            name_pin caparray $net
        }
    }

    # Nets that the loop bench probes (vbp, tail, d_p, d_n, vcms), and the replica and vt, which no
    # bench probes yet, labelled here on the spots that the regions give
    foreach {region net} {opamp vbp opamp replica opamp tail opamp d_p opamp d_n opamp vcms trim vt} {
        lassign [pin $region $net] x1 y1 x2 y2
        name $net metal2 $x1 $y1 $x2 $y2 0
    }
}

core::draw
gds write core.gds
quit -noprompt
