# Op-amp region

set ::size(opamp) {87.0 139.3}

namespace eval opamp {

# Set the drawing frame: origin, and s = -1 to mirror x
proc frame {x y {s 1}} {
    variable fx $x
    variable fy $y
    variable fs $s
}

proc rect {layer x1 y1 x2 y2} {
    variable fx
    variable fy
    variable fs
    lassign [lsort -real [list [expr {$fx + $fs * $x1}] [expr {$fx + $fs * $x2}]]] x1 x2
    lassign [lsort -real [list [expr {$fy + $y1}] [expr {$fy + $y2}]]] y1 y2
    box [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    paint $layer
}

proc square {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer x1 x2 y {w 0.32}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.32}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc mcon {x y} {
    square li $x $y 0.085
    square m1 $x $y 0.145
    square mcon $x $y 0.085
}

proc via1 {x y {w 0.32}} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x - $w / 2.0}] [expr {$y - 0.16}] [expr {$x + $w / 2.0}] [expr {$y + 0.16}]
    }
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.2
    square m3 $x $y 0.2
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.25
    square m4 $x $y 0.25
    square via3 $x $y 0.16
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Contact a guard-ring side of li to metal1, along x or along y
proc rail {x1 x2 y} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
}
proc vrail {x y1 y2} {
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect m1 [expr {$x - 0.115}] [expr {$y1 - 0.06}] [expr {$x + 0.115}] [expr {$y2 + 0.06}]
}

# Place a generated device with its diffusion centred on x y.  A MOS
# device gets its gate contacts on one side only, on top unless it is
# given topc 0, so that its strips can drop to the ring on the other; the
# generator centres the ring, not the diffusion, so the cell sits a little
# off centre.
proc device {name type x y args} {
    variable fx
    variable fy
    variable fs
    set lift 0
    if {[string match *fet* $type]} {
        set lift [expr {[string match nfet* $type] ? 0.155 : 0.18}]
        if {[dict exists $args topc] && ![dict get $args topc]} {
            lappend args botc 1
            set lift [expr {-$lift}]
        } else {
            lappend args botc 0
        }
    }
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    lassign [sky130::getbox] x1 y1 x2 y2
    set x [expr {$fx + $fs * $x - ($x2 - $x1) / 2.0}]
    set y [expr {$fy + $y + $lift - ($y2 - $y1) / 2.0}]
    move to [format %.3f $x]um [format %.3f $y]um
    select clear
}

# x of strip k of a device centred on x
proc sx {x l nf k} {
    expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}
}

# Join the top gate pads, and tie every other strip from strip first to
# the ring below; first < 0 leaves the strips alone
proc straps {x y w l nf {first 0}} {
    set top [expr {$y + $w / 2.0}]
    set x1 [expr {[sx $x $l $nf 0] + 0.165}]
    set x2 [expr {[sx $x $l $nf $nf] - 0.165}]
    rect m1 $x1 [expr {$top + 0.16}] $x2 [expr {$top + 0.435}]
    if {$first < 0} return
    set yr [expr {$y - $w / 2.0 - 0.475}]
    rail [sx $x $l $nf 0] [sx $x $l $nf $nf] $yr
    for {set k $first} {$k <= $nf} {incr k 2} {
        vwire m1 [sx $x $l $nf $k] $yr [expr {$y - $w / 2.0}] 0.23
    }
}

# Contact every other strip from strip first at height y
proc drains {x y l nf {first 1}} {
    for {set k $first} {$k <= $nf} {incr k 2} {
        via1 [sx $x $l $nf $k] $y
    }
}

# Lift a switch strip to its metal2 line at height y
proc lift {x y} {
    vwire m1 $x 0.4 $y 0.23
    via1 $x $y
}

# Wire one finger of the input row whose source strip is on side s: the
# source to the rail below, the drain and gate to their tracks.  Dummies
# tie wholly to the rail, tail or replica, so that no junction of theirs
# is biased.
proc finger {x s type} {
    set d [expr {$x - $s * 0.77}]
    vwire m1 [expr {$x + $s * 0.77}] -6.475 -6 0.23
    if {$type in {D R}} {
        rect m1 [expr {$x - $s * 0.4}] 5.8 [expr {$x - $s * 0.885}] 6.435
    }
    switch $type {
        D {vwire m1 $d -6.475 -6 0.23}
        R {via1 $d 3}
        A {
            via1 $d 0.5
            vwire m1 $x 6.3 7.7
            via1 $x 7.7
        }
        B {
            via1 $d -0.5
            vwire m1 $x 6.3 8.4
            via1 $x 8.4
        }
    }
}

# Pin of metal2 from the top edge down to y, labelled on its top 1 um;
# a probe gets a label only
proc pin {net x w y {port 1}} {
    variable fx
    variable H
    set x1 [expr {$x - $w / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    rect m2 $x1 $y $x2 $H
    rect m2 $x1 [expr {$H - 1}] $x2 $H
    label [lindex [split $net .] 0] c metal2
    if {$port} {port make}
    set ::pin(opamp,$net) [list [format %.3f [expr {$fx + $x1}]] [expr {$H - 1}] [format %.3f [expr {$fx + $x2}]] $H]
}

# Spot of metal2 on a net that benches probe, which the core labels
proc probe {net x1 y1 x2 y2} {
    variable fx
    variable fy
    variable fs
    lassign [lsort -real [list [expr {$fx + $fs * $x1}] [expr {$fx + $fs * $x2}]]] x1 x2
    set ::pin(opamp,$net) [lmap v [list $x1 [expr {$fy + $y1}] $x2 [expr {$fy + $y2}]] {format %.3f $v}]
    box {*}[lmap v $::pin(opamp,$net) {string cat $v um}]
    paint m2
    label $net c metal2
}

proc draw {} {
    variable H
    lassign $::size(opamp) W H
    set xc 54.0
    load opamp -silent
    edit

    # Left-zone pins at a 1 um pitch, vdd 3 um wide; they run under the vb capacitor
    set px [dict create ph1b 1.0 ph1 2.0 ph2b 3.0 ph2 4.0 ibias 5.0 vref 6.0 fb_p 7.0 fb_n 8.0 \
            vdd 10.1 out_p 13.0 out_n 14.0 rstb 15.0 rst 16.0]

    # Rows of the core, top down
    set yr [expr {$H - 5.2}]
    set yp [expr {$yr - 10.2}]
    set ya [expr {$yp - 12.8}]
    set yb [expr {$ya - 6.31}]
    set yf [expr {$yb - 6.0}]
    set y1 [expr {$yf - 5.0}]
    # Keep every other metal3 1.34 um off a capacitor (capm.11)
    set ym [expr {$y1 - 27.0}]
    set ys [expr {$ym - 29.9}]
    set yq [expr {$ys - 21.2}]
    set yw [expr {$yq - 10.6}]

    # Place the vb capacitor over the left pins, its grounded plate shielding them
    frame 0 0
    device XCVB cap_mim_m3_1 11.23 [expr {$H - 10.7}] w 20 l 20  ;# holds vb, matches nothing
    select cell XCVB
    sideways
    select clear
    hwire m3 21.9 [expr {$xc - 5}] [expr {$H - 2.3}] 0.6
    hwire m4 20.5 23.6 [expr {$yp + 3}] 0.4
    via3 23.6 [expr {$yp + 3}]
    via2 23.6 [expr {$yp + 3}]

    # Place the pseudo-resistors
    foreach s {-1 1} a {XMPRPA XMPRNA} b {XMPRPB XMPRNB} {
        frame $xc $yr $s
        device $a pfet_01v8 3.7 0 w 0.42 l 4 nf 1    ;# gate half, own well, mirrors its twin about the axis
        device $b pfet_01v8 10.96 0 w 0.42 l 4 nf 1  ;# vb half, own well, mirrors its twin

        # Tie gate, source and well
        foreach x {1.555 13.105} {
            rect m1 [expr {$x - 0.18}] -0.21 [expr {$x + 0.18}] 1.16
            mcon $x 1.045
        }
        hwire m1 5.845 8.815 0 0.23
        vwire m1 13.35 0.2 -7.2
        via1 13.35 -7.2
    }

    # Drop the gates to their tracks
    frame $xc $yr
    vwire m1 -1.555 -0.2 -2.5
    vwire m1 1.555 -0.2 -1.8
    via1 1.555 -1.8

    # Place the input pair and the replica
    frame $xc $yp
    foreach k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17} type {D A B B A A B B A A B B A A B B A D} {
        set x [expr {($k - 8.5) * 2.68}]
        device XP$k pfet_01v8_lvt $x 0 w 12 l 1.25 nf 1  ;# pair finger, ABBA four times, a tail dummy at each end
        finger $x [expr {$k < 9 ? -1 : 1}] $type
    }
    foreach k {0 1 2 3} x {-30.0 -27.32 27.32 30.0} type {D R R D} {
        device XR$k pfet_01v8_lvt $x 0 w 12 l 1.25 nf 1  ;# replica finger, pair's row and orientation, own wells
        finger $x [expr {$x < 0 ? -1 : 1}] $type
    }

    # Join the row
    rail -24.02 24.02 -6.475
    rail -31.24 -26.08 -6.475
    rail 26.08 31.24 -6.475
    hwire m2 -20.1 20.1 7.7
    hwire m2 -17.42 17.42 8.4
    hwire m2 [expr {23.6 - $xc}] [expr {86.5 - $xc}] 3
    hwire m2 -19.33 19.33 0.5
    hwire m2 -16.65 16.65 -0.5
    hwire m2 -24.0 24.0 -6.475
    foreach x {-21 -15 -9 -3 3 9 15 21} {
        via1 $x -6.475
    }
    probe tail -8.5 -6.635 -7.5 -6.315
    probe d_p 10.0 0.34 11.0 0.66
    probe d_n 10.0 -0.66 11.0 -0.34

    # Join the replica wells below, and to the head resistor
    foreach x {-28.66 28.66} {
        via1 $x -6.475
        vwire m2 $x -7.4 -6.475
    }
    hwire m2 [expr {23.435 - $xc}] 28.66 -7.4
    probe replica 15.0 -7.56 16.0 -7.24

    # Place the tail and output sources
    frame $xc $ya
    rect nwell -29.2 -9.55 29.2 3.6
    foreach {name x y} {XMP2PA -22.92 0 XMTA -11.46 0 XMTB 11.46 0 XMP2NA 22.92 0
            XMP2PB -22.92 -6.31 XMTC -11.46 -6.31 XMTD 11.46 -6.31 XMP2NB 22.92 -6.31} {
        device $name pfet_01v8 $x $y w 5 l 1 nf 8  ;# XMP2P and XMP2N mirrored, halved; XMT in quarters about the axis
        straps $x $y 5 1 8
        drains $x $y 1 8
        hwire m2 [sx $x 1 8 1] [sx $x 1 8 7] $y
        via1 $x [expr {$y + 2.82}]
    }
    device XMPB0 pfet_01v8 0 0 w 5 l 1 nf 4  ;# vbp master on the axis, between the tail quarters it feeds
    straps 0 0 5 1 4
    foreach k {1 3} {
        vwire m1 [sx 0 1 4 $k] 2.4 2.8 0.23
    }
    via1 0 2.82
    # Leave out the vbn mirror's top ring contacts: they would partly
    # overlap the vbp master's in the shared ring, which Magic refuses.
    device XMPB2 pfet_01v8 -2.1 -6.31 w 5 l 1 nf 4 gtc 0  ;# vbn mirror under the vbp master
    straps -2.1 -6.31 5 1 4
    via1 -2.1 -3.49
    drains -2.1 -7.31 1 4
    hwire m2 [sx -2.1 1 4 1] [sx -2.1 1 4 3] -7.31
    vwire m2 [sx -2.1 1 4 1] -7.31 [expr {$yf + 0.8 - $ya}]
    foreach y {2.82 -3.49} {
        hwire m2 -22.92 [expr {84.8 - $xc}] $y
    }
    probe vbp 29.5 2.66 30.5 2.98

    # Place the PMOS reset switch
    device XMRP pfet_01v8_lvt 2.4 -6.31 w 1 l 0.35 nf 1  ;# reset switch, PMOS half, beside the vbn mirror
    straps 2.4 -6.31 1 0.35 1 -1
    rail 2.08 2.72 -7.285
    vwire m1 2.4 -7.285 -9.285
    hwire m1 2.4 0.48 -9.285
    via1 2.08 -6.06 0.26
    via1 2.72 -6.56 0.26
    hwire m2 1.0 2.08 -6.06
    hwire m2 -1.0 2.72 -6.56
    via1 2.4 -5.49

    # Place the fixed loads
    foreach s {-1 1} name {XMLFN XMLFP} {
        frame $xc $yf $s
        device $name nfet_01v8 14.31 0 w 1 l 4.29 nf 6  ;# XMLFN and XMLFP mirrored, their rings shared on the axis
        straps 14.31 0 1 4.29 6
        drains 14.31 0 4.29 6
        hwire m2 1.0 [sx 14.31 4.29 6 5] 0
        via1 12.02 0.8
    }
    frame $xc $yf
    hwire m2 -12.02 [expr {78.5 - $xc}] 0.8

    # Place the loads and the second stage
    foreach s {-1 1} sink {XM2P XM2N} lc {XMLCN XMLCP} {
        frame $xc $y1 $s
        device $sink nfet_01v8 14.9 -3.02 w 10 l 1 nf 2  ;# XM2P and XM2N mirrored
        straps 14.9 -3.02 10 1 2
        via1 14.9 0
        hwire m2 14.9 18.3 0
        via2 18.3 0
        via1 14.9 2.3
        hwire m2 14.9 1.0 2.3
        device $lc nfet_01v8 5.94 0 w 1 l 4.29 nf 2  ;# XMLCN and XMLCP mirrored, as wide as four fingers of L=2
        straps 5.94 0 1 4.29 2
        via1 5.94 0.82
        set y [expr {-$s * 0.27}]
        drains 5.94 $y 4.29 2
        hwire m2 5.94 0.22 $y
        via1 0.22 $y 0.26  ;# narrow, between the reset switch's close strips
    }
    frame $xc $y1
    device XMRN nfet_01v8_lvt 0 0 w 1 l 0.15 nf 1  ;# reset switch, NMOS half, on the axis
    vwire m1 0 0.8 1.6
    via1 0 1.6
    hwire m2 [expr {[dict get $px rst] - $xc}] 0 1.6
    hwire m2 -5.94 [expr {74.5 - $xc}] 0.82

    # Place the bias mirrors
    set xl 78.5
    set yl [expr {$y1 - 7.33}]
    frame 0 $yl
    foreach name {XMB0 XMB1 XMVB XMNCD XMNB} k {0 1 2 3 4} l {2 2 2 4.29 4.29} nf {4 4 4 2 2} {
        device $name nfet_01v8 $xl [expr {$k * 2.26}] w 1 l $l nf $nf  ;# bias mirror, one ladder of shared rings; XMNCD and XMNB as the loads
        straps $xl [expr {$k * 2.26}] 1 $l $nf
    }
    foreach x [list [sx $xl 2 4 1] [sx $xl 2 4 3]] {
        vwire m1 $x 0.4 0.75 0.23
    }
    foreach k {3 4} {
        vwire m1 $xl [expr {$k * 2.26 + 0.4}] [expr {$k * 2.26 + 0.75}] 0.23
    }

    # Join the ibias gates, and run vbp and vb out to their risers
    foreach y {0.82 3.08 5.34} {
        via1 75.0 $y
    }
    vwire m2 75.0 [expr {$y1 - 9.0 - $yl}] 5.34
    foreach y {2.26 4.52} x {84.8 86.5} {
        drains $xl $y 2 4
        hwire m2 [sx $xl 2 4 1] $x $y
        via2 $x $y
    }
    vwire m3 84.8 2.26 [expr {$ya + 2.82 - $yl}]
    foreach y [list $ya $yb] {
        via2 84.8 [expr {$y + 2.82 - $yl}]
    }
    vwire m3 86.5 4.52 [expr {$yp + 3 - $yl}]
    via2 86.5 [expr {$yp + 3 - $yl}]

    # Take vbn up to the fixed loads, and vcmfb to the controlled loads and down the right edge
    via1 $xl 9.86
    vwire m2 $xl 9.86 [expr {$yf + 0.8 - $yl}]
    via1 74.5 7.6
    vwire m2 74.5 7.6 [expr {$y1 + 0.82 - $yl}]
    via1 82.5 7.6
    hwire m2 82.5 85.7 7.6
    via2 85.7 7.6
    vwire m3 85.7 7.6 [expr {$ys + 13.6 - $yl}]
    stack 85.7 [expr {$ys + 13.6 - $yl}]

    # Place the replica head resistor
    set yh [expr {$yp - 18.73}]
    frame 0 $yh
    foreach k {0 1 2 3} {
        device XRHD$k res_high_po_0p69 [expr {17.975 + $k * 1.82}] 0 l 13  ;# a quarter of XRHD, four in series
    }
    hwire m1 17.975 19.795 -8.0
    hwire m1 19.795 21.615 7.6
    hwire m1 21.615 23.435 -8.0
    via1 17.975 8.3
    hwire m2 [dict get $px vdd] 17.975 8.3
    via2 [dict get $px vdd] 8.3
    stack 23.435 8.3
    vwire m3 23.435 8.3 [expr {$yp - 7.4 - $yh}]
    via2 23.435 [expr {$yp - 7.4 - $yh}]
    # Tie the resistor's ring to the fixed load's
    rect li 24.3 [expr {$yf - 0.4 - $yh}] 25.4 [expr {$yf + 0.4 - $yh}]

    # Place the Miller capacitors
    foreach s {-1 1} cap {XCCP XCCN} res {XRZP XRZN} {
        frame $xc $ym $s
        device $cap cap_mim_m3_1 14.43 0 w 26 l 30  ;# CCP and CCN mirrored, bottom-plate vias inside
        if {$s > 0} {
            select cell $cap
            sideways
            select clear
        }
        device $res res_high_po_1p41 30.035 5.0 l 14  ;# RZP and RZN mirrored, each beside its capacitor
        stack 30.035 -3.0
        hwire m3 30.035 28.2 -3.0
        stack 30.035 13.0
    }

    # Drop the first-stage outputs
    foreach s {-1 1} {
        frame $xc 0 $s
        set y [expr {$y1 - $s * 0.27}]
        set top [expr {$yp + $s * 0.5}]
        vwire m3 1.0 $top $y
        foreach yv [list $top [expr {$yb + $s * 0.25}] $yf [expr {$y1 + 2.3}] $y] {
            via2 1.0 $yv
        }
        via3 1.0 $y
        vwire m4 1.0 $y [expr {$ym + 15.9}] 0.4
        hwire m4 1.0 5 [expr {$ym + 15.9}] 0.4
        vwire m4 5 [expr {$ym + 15.9}] [expr {$ym + 14.0}] 0.4
    }

    # Drop the tail and the outputs
    foreach s {-1 1} y [list [expr {$yp - 8.8}] [expr {$yp - 8.1}]] {
        frame $xc 0 $s
        vwire m3 11.46 [expr {$yp - 6.475}] $yb
        foreach yv [list [expr {$yp - 6.475}] $ya $yb] {
            via2 11.46 $yv
        }
        vwire m3 22.92 $y [expr {$yf - 2.2}]
        foreach yv [list $y $ya $yb] {
            via2 22.92 $yv
        }
        hwire m3 22.92 18.3 [expr {$yf - 2.2}]
        vwire m3 18.3 [expr {$yf - 2.2}] [expr {$y1 - 9.5}]
        hwire m3 18.3 30.035 [expr {$y1 - 9.5}]
        vwire m3 30.035 [expr {$y1 - 9.5}] [expr {$ym + 13.0}]
    }
    frame 0 0
    hwire m2 [dict get $px out_p] [expr {$xc - 22.92}] [expr {$yp - 8.8}]
    hwire m2 [dict get $px out_n] [expr {$xc + 22.92}] [expr {$yp - 8.1}]

    # Drop the supplies, and tie the sink, bias and resistor rings
    foreach s {-1 1} {
        frame $xc $y1 $s
        vwire m3 5 [expr {$H - 2.3 - $y1}] -10.1 0.6
        foreach y [list [expr {$yf - 0.975 - $y1}] -0.975 -8.495] {
            stack 5 $y
        }
        hwire m1 5 31.42 -8.495
        vrail 31.305 [expr {$ym - 3.5 - $y1}] [expr {$ym + 13.5 - $y1}]
        vwire m1 31.305 [expr {$ym + 13.5 - $y1}] -8.495
    }
    frame $xc $y1
    hwire m3 -5 5 -10.1 0.6
    frame 0 0
    # Tie every ring between the rows: the vbp master's gaps split the shared ring
    hwire m2 [dict get $px vdd] [expr {$xc - [sx -22.92 1 8 0]}] [expr {$ya - 2.975}]
    foreach x {-22.92 -11.46 0 11.46 22.92} {
        via1 [expr {$xc + $x}] [expr {$ya - 2.975}]
    }
    hwire m2 [dict get $px vdd] [expr {$xc + [sx -22.92 1 8 0]}] [expr {$yb - 2.975}]
    via1 [expr {$xc + [sx -22.92 1 8 0]}] [expr {$yb - 2.975}]
    foreach y [list [expr {$ya - 2.975}] [expr {$yb - 2.975}]] {
        via2 [dict get $px vdd] $y
    }
    hwire m2 [dict get $px ibias] 75.0 [expr {$y1 - 9.0}]
    via2 [dict get $px ibias] [expr {$y1 - 9.0}]

    # Take vss and ibias down between the Miller capacitors
    frame $xc 0
    via2 0.3 [expr {$y1 - 10.1}]
    vwire m2 0.3 [expr {$y1 - 10.1}] [expr {$ys + 13.0}]
    hwire m2 0.3 6.1 [expr {$ys + 13.0}]
    vwire m2 -0.3 [expr {$y1 - 9.0}] [expr {$ys + 13.0}]
    hwire m2 -0.3 -6.1 [expr {$ys + 13.0}]
    vwire m2 6.1 [expr {$ys + 13.0}] [expr {$ys - 11.73}]
    vwire m2 -6.1 [expr {$ys + 13.0}] [expr {$ys - 12.06}]

    # Place the common-mode sense capacitors, top plates inside
    foreach s {-1 1} cs {XCSP XCSN} cr {XCRP XCRN} {
        frame $xc $ys $s
        device $cs cap_mim_m3_1 19.43 0 w 24 l 24  ;# CSP and CSN mirrored
        if {$s < 0} {
            select cell $cs
            sideways
            select clear
        }
        frame $xc $yq $s
        device $cr cap_mim_m3_1 14.93 0 w 15 l 15  ;# CRP and CRN mirrored
        if {$s < 0} {
            select cell $cr
            sideways
            select clear
        }
    }
    frame $xc 0
    hwire m4 -8.0 8.0 [expr {$ys + 6.0}] 0.4
    hwire m4 -8.0 8.0 [expr {$yq + 3.0}] 0.4

    # Place the common-mode loads
    frame $xc [expr {$ys + 9.8}]
    rect nwell -4.8 -2.1 4.8 2.5
    foreach {name x nf first} {XMPCS -3.075 1 0 XMPCM 0 2 0 XMPCR 3.075 1 1} {
        device $name pfet_01v8_lvt $x 0 w 2 l 1 nf $nf  ;# CMFB load, XMPCS and XMPCR mirrored, rings shared
        straps $x 0 2 1 $nf $first
    }
    foreach x {-2.43 2.43} {
        vwire m1 $x 0.9 1.25 0.4
    }
    rect m1 1.1 1.16 2.62 1.435
    vrail -4.29 -1.2 2.0
    vwire m1 -4.29 2.0 3.8
    via1 0 0
    vwire m2 0 0 2.6
    via1 0 2.6
    vwire m1 0 2.6 3.8
    frame 0 [expr {$ys + 13.6}]
    hwire m1 [dict get $px vdd] [expr {$xc - 4.29}] 0
    stack [dict get $px vdd] 0
    hwire m1 $xc 85.7 0

    # Place the sense pairs and their tails
    foreach s {-1 1} a {XMCA1 XMCA2} b {XMCB1 XMCB2} ta {XMCTA1 XMCTA2} tb {XMCTB1 XMCTB2} {
        frame $xc $ys $s
        device $a nfet_01v8_lvt 2.715 2.7 w 6 l 4 nf 1     ;# XMCA1 and XMCA2 mirrored, rings shared
        device $b nfet_01v8_lvt 2.715 -4.56 w 6 l 4 nf 1   ;# XMCB1 and XMCB2 mirrored
        device $ta nfet_01v8 1.715 -10.6 w 1 l 2 nf 1      ;# XMCTA1 and XMCTA2 mirrored
        device $tb nfet_01v8 1.715 -12.86 w 1 l 2 nf 1     ;# XMCTB1 and XMCTB2 mirrored
        foreach y {2.7 -4.56} {
            straps 2.715 $y 6 4 1 -1
            via1 2.715 [expr {$y + 3.3}]
            via1 4.86 $y
        }
        foreach y {-10.6 -12.86} {
            straps 1.715 $y 1 2 1 1
        }

        # Take the drains up to the loads, and join the gates
        vwire m2 4.86 -4.56 9.8
        hwire m2 4.86 2.43 9.8
        via1 2.43 9.8
        vwire m2 2.715 -1.26 6.0
    }

    # Join the sources and tails across the axis
    frame $xc $ys
    foreach y {2.7 -4.56 -10.6 -12.86} {
        rect m1 -0.685 [expr {$y - 0.2}] 0.685 [expr {$y + 0.2}]
    }
    foreach y {-10.6 -12.86} {
        rect m1 -0.735 [expr {$y + 0.66}] 0.735 [expr {$y + 0.935}]
        via1 -2.2 [expr {$y + 0.8}]
        hwire m2 -6.1 -2.2 [expr {$y + 0.8}]
    }
    via1 -0.35 2.7
    vwire m2 -0.35 2.7 -10.6
    via1 -0.35 -10.6
    stack 0.35 -4.56
    vwire m3 0.35 -4.56 -12.86
    stack 0.35 -12.86

    # Tie the sense rings to vss
    vrail 5.43 -7.5 5.5
    via1 5.43 0.0
    hwire m2 5.43 6.1 0.0
    vrail 3.43 -13.5 -10.0
    via1 3.43 -11.73
    hwire m2 3.43 6.1 -11.73

    # Join vcms: both sense gates, both top plates and its switch
    via2 -2.715 6.0
    via3 -2.715 6.0
    via2 -2.715 -1.26
    vwire m3 -2.715 -1.26 [expr {$yw + 1.4 - $ys}]
    probe vcms -2.875 2.0 -2.555 3.0
    frame $xc $yw
    via2 -2.715 1.4
    vwire m2 2.715 [expr {$ys - 1.26 - $yw}] 2.6

    # Place the switches of the shared plate
    foreach name {XMSBP XMRBP XMSBN XMRBN} type {pfet_01v8_lvt pfet_01v8_lvt nfet_01v8_lvt nfet_01v8_lvt} \
            x {-2.985 -1.205 1.505 3.085} l {0.35 0.35 0.15 0.15} on {ph1b ph2b ph1 ph2} {
        device $name $type $x 0 w 1 l $l nf 1 topc 0  ;# MSB and MRB on the axis, gates down to their phases
        set gate($on) $x
    }
    foreach {x y} {-3.305 1.4 1.285 1.4 -2.665 2.0 -1.525 2.0 1.725 2.0 2.865 2.0 -0.885 2.6 3.305 2.6} {
        lift $x $y
    }
    hwire m2 -3.305 1.285 1.4
    hwire m2 -2.665 2.865 2.0
    vwire m4 0.2 [expr {$yq + 3.0 - $yw}] 2.0 0.4
    via3 0.2 2.0
    via2 0.2 2.0
    rail -2.4 -1.79 -1.285
    stack -2.095 -1.285
    vwire m3 -2.095 -1.285 -2.6

    # Place each side's switches and run their plates out to the capacitors' outer edges
    foreach s {-1 1} names {{XMSAPN XMRAPN XMSAPP XMRAPP} {XMSANN XMRANN XMSANP XMRANP}} {
        frame $xc $yw $s
        foreach name $names type {nfet_01v8_lvt nfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt} \
                u {9.0 10.58 13.29 15.07} l {0.15 0.15 0.35 0.35} on {ph1 ph2 ph1b ph2b} {
            device $name $type $u 0 w 1 l $l nf 1 topc 0  ;# XMSAP and XMSAN, XMRAP and XMRAN mirrored
            lappend gate($on) [expr {$s * $u}]
        }
        foreach {u y} {8.78 1.4 12.97 1.4 9.22 2.0 10.36 2.0 13.61 2.0 14.75 2.0 10.8 2.6 15.39 2.6} {
            lift $u $y
        }
        hwire m2 8.78 32.4 1.4
        via2 32.4 1.4
        vwire m3 32.4 1.4 [expr {$ys - $yw}]
        hwire m2 9.22 23.0 2.0
        via2 23.0 2.0
        vwire m3 23.0 2.0 [expr {$yq - 7.5 - $yw}]
        rail 13.87 14.49 -1.285
        stack 14.18 -1.285
        vwire m3 14.18 -1.285 -2.6
    }

    # Run vref, the phases and the supplies along the bottom
    frame 0 $yw
    hwire m2 [dict get $px vref] [expr {$xc + 15.39}] 2.6
    hwire m2 [dict get $px fb_p] [expr {$xc - 8.78}] 1.4
    foreach {net y} {ph1 -2.2 ph1b -3.0 ph2 -3.8 ph2b -4.6} {
        set x [dict get $px $net]
        hwire m2 $x [expr {$xc + [tcl::mathfunc::max {*}$gate($net)]}] $y
        via2 $x $y
        foreach g $gate($net) {
            vwire m1 [expr {$xc + $g}] -0.8 $y 0.23
            via1 [expr {$xc + $g}] $y
        }
    }
    hwire m3 [dict get $px vdd] [expr {$xc + 14.18}] -2.6
    hwire m3 [dict get $px fb_n] [expr {$xc + 32.4}] -4.2
    vwire m3 [expr {$xc + 32.4}] -4.2 1.4

    # Run the left-zone columns down from under the vb capacitor
    frame 0 0
    set yv [expr {$H - 22.4}]
    set ends [dict create ph1b [expr {$yw - 3.0}] ph1 [expr {$yw - 2.2}] ph2b [expr {$yw - 4.6}] ph2 [expr {$yw - 3.8}] \
            ibias [expr {$y1 - 9.0}] vref [expr {$yw + 2.6}] fb_p [expr {$yw + 1.4}] fb_n [expr {$yw - 4.2}] \
            vdd [expr {$yw - 2.6}] out_p [expr {$yp - 8.8}] out_n [expr {$yp - 8.1}] \
            rstb [expr {$yb + 0.82}] rst [expr {$y1 + 1.6}]]
    dict for {net x} $px {
        if {$net eq "vdd"} {
            pin vdd $x 3 [expr {$yv - 0.2}]
            foreach dx {-0.5 0 0.5} {
                via2 [expr {$x + $dx}] $yv
            }
            rect m3 [expr {$x - 0.75}] [dict get $ends vdd] [expr {$x + 0.75}] [expr {$yv + 0.2}]
        } else {
            pin $net $x 0.8 [expr {$yv - 0.2}]
            via2 $x $yv
            vwire m3 $x $yv [dict get $ends $net]
            if {$net ni {fb_n}} {
                via2 $x [dict get $ends $net]
            }
        }
    }
    hwire m2 [dict get $px rstb] [expr {$xc + 2.4}] [expr {$yb + 0.82}]

    # Place the centre pins
    frame $xc 0
    set top [expr {$H - 2.3}]
    pin vss -5 3 [expr {$H - 2.5}]
    pin vss.2 5 3 [expr {$H - 2.5}]
    via2 -5 $top
    via2 5 $top
    foreach net {sum_p sum_n vb} x {-1.555 1.555 13.105} {
        pin $net $x 0.8 [expr {$yr + 0.34}]
        via1 $x [expr {$yr + 0.5}]
    }

    # Write the abutment box with the snap in internal units, as Magic reads it
    set snap [snap]
    snap internal
    box 0um 0um ${W}um ${H}um
    property FIXED_BBOX [box values]
    snap $snap
}

}

proc draw_opamp {} {
    opamp::draw
}
