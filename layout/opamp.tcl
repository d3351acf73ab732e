# Op-amp region

set ::size(opamp) {87.0 94.6}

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
# device gets no bottom gate contact, so that its strips can drop to the
# ring; the generator then centres the ring, not the diffusion, so the
# cell sits a little higher.
proc device {name type x y args} {
    variable fx
    variable fy
    variable fs
    set lift 0
    if {[string match *fet* $type]} {
        lappend args botc 0
        set lift [expr {[string match nfet* $type] ? 0.155 : 0.18}]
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

proc draw {} {
    variable H
    lassign $::size(opamp) W H
    set xc 60.5
    load opamp -silent
    edit

    # Pins left of the sensitive group, at a 2 um pitch with vdd 3 um wide
    set px [dict create d_n -10.5 d_p -12.5 tail -14.5 replica -16.5 vbp -18.5 out_n -20.5 out_p -22.5 \
            vdd -25.0 fb_n -27.5 fb_p -29.5 vref -31.5 ibias -33.5 rstb -35.5 rst -37.5]

    # Rows of the core, top down
    set yr [expr {$H - 5.2}]
    set yp [expr {$yr - 10.2}]
    set ya [expr {$yp - 12.8}]
    set yb [expr {$ya - 6.31}]
    set y1 [expr {$yb - 7.0}]
    set y2 [expr {$y1 - 4.3}]
    set y3 [expr {$y2 - 3.2}]
    set y4 [expr {$y3 - 2.4}]
    set y5 [expr {$y4 - 2.6}]
    # Keep the capacitors 1.34 um clear of the supply columns' metal3 (capm.11)
    set yc [expr {$y5 - 10.8}]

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
    foreach k {0 1 2 3 4 5 6 7 8 9} type {D A B B A A B B A D} {
        set x [expr {($k - 4.5) * 2.68}]
        device XP$k pfet_01v8_lvt $x 0 w 12 l 1.25 nf 1  ;# pair finger, ABBA ABBA, a tail dummy at each end
        finger $x [expr {$k < 5 ? -1 : 1}] $type
    }
    foreach k {0 1 2 3 4 5} x {-21.96 -19.28 -16.6 16.6 19.28 21.96} type {D R R R R D} {
        device XR$k pfet_01v8_lvt $x 0 w 12 l 1.25 nf 1  ;# replica finger, pair's row and orientation, own wells
        finger $x [expr {$x < 0 ? -1 : 1}] $type
    }

    # Join the row
    rail -13.3 13.3 -6.475
    rail -23.2 -15.36 -6.475
    rail 15.36 23.2 -6.475
    hwire m2 -9.38 9.38 7.7
    hwire m2 -6.7 6.7 8.4
    hwire m2 -18.51 18.51 3
    hwire m2 [dict get $px d_p] 8.61 0.5
    hwire m2 -10.5 5.93 -0.5
    hwire m2 -15.5 13.3 -6.475
    foreach x {-12 -6 0 6 12} {
        via1 $x -6.475
    }

    # Join the replica wells below
    hwire m2 [expr {8.46 - $xc}] 16.5 -7.4
    foreach x {-16.5 16.5} {
        vwire m2 $x -7.4 -6.475
        via1 $x -6.475
    }

    # Place the tail and output sources
    frame $xc $ya
    rect nwell -17.5 -9.55 17.5 3.6
    foreach {name x y} {XMP2PA -11.46 0 XMT 0 0 XMP2NA 11.46 0 XMP2PB -11.46 -6.31 XMP2NB 11.46 -6.31} {
        device $name pfet_01v8 $x $y w 5 l 1 nf 8  ;# XMP2P and XMP2N mirrored, halved; XMT on the axis
        straps $x $y 5 1 8
        drains $x $y 1 8
        hwire m2 [sx $x 1 8 1] [sx $x 1 8 7] $y
        via1 $x [expr {$y + 2.82}]
    }
    # Leave out the vbp master's top ring contacts: they would partly
    # overlap the tail source's in the shared ring, which Magic refuses.
    device XMPB0 pfet_01v8 -2.1 -6.31 w 5 l 1 nf 4 gtc 0  ;# vbp master beside the devices it feeds
    straps -2.1 -6.31 5 1 4
    foreach k {1 3} {
        vwire m1 [sx -2.1 1 4 $k] -3.91 -3.51 0.23
    }
    via1 -2.1 -3.49
    hwire m2 [dict get $px vbp] 16 2.82
    hwire m2 [dict get $px vbp] 16 -3.49

    # Place the PMOS reset switch
    device XMRP pfet_01v8_lvt 2.4 -6.31 w 1 l 0.35 nf 1  ;# reset switch, PMOS half, beside the vbp master
    straps 2.4 -6.31 1 0.35 1 -1
    rail 2.08 2.72 -7.285
    vwire m1 2.4 -7.285 -9.285
    hwire m1 2.4 0.48 -9.285
    via1 2.08 -6.06 0.26
    via1 2.72 -6.56 0.26
    hwire m2 1.0 2.08 -6.06
    hwire m2 -1.0 2.72 -6.56
    via1 2.4 -5.49

    # Place the loads and the second stage
    foreach s {-1 1} sink {XM2P XM2N} lc {XMLCN XMLCP} {
        frame $xc $y1 $s
        device $sink nfet_01v8 14.9 -3.02 w 10 l 1 nf 2  ;# XM2P and XM2N mirrored
        straps 14.9 -3.02 10 1 2
        via1 14.9 0
        hwire m2 14.9 11.46 0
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
    hwire m2 -20 0 1.6
    hwire m2 [expr {7.095 - $xc}] 5.94 0.82

    # Place the sense pairs
    foreach s {-1 1} b {XMCB1 XMCB2} a {XMCA1 XMCA2} tb {XMCTB1 XMCTB2} ta {XMCTA1 XMCTA2} {
        frame $xc $y1 $s
        device $b nfet_01v8_lvt 3.1 -4.3 w 2 l 4 nf 1     ;# XMCB1 and XMCB2 mirrored
        device $a nfet_01v8_lvt 8.53 -4.3 w 2 l 4 nf 1    ;# XMCA1 and XMCA2 mirrored
        device $tb nfet_01v8 2.1 -12.5 w 1 l 2 nf 1       ;# XMCTB1 and XMCTB2 mirrored
        device $ta nfet_01v8 9.855 -12.5 w 1 l 2 nf 1     ;# XMCTA1 and XMCTA2 mirrored
        straps 3.1 -4.3 2 4 1 -1
        straps 8.53 -4.3 2 4 1 -1
        straps 2.1 -12.5 1 2 1 1
        straps 9.855 -12.5 1 2 1 0
        rail 1.5 10.3 -5.775
        hwire m1 3.245 8.71 -13.475 0.23

        # Tie the gates
        via1 8.53 -2.98
        via1 2.1 -11.68
        via1 9.855 -11.68
        set y [expr {$s < 0 ? -2.3 : -1.7}]
        vwire m1 3.1 -2.98 $y
        via1 3.1 $y

        # Join the tails
        vwire m1 0.82 -4.3 -12.5 0.28
        via1 0.82 -7.5
        via1 10.675 -4.9
        via1 11.0 -12.5
        foreach {x y} {10.675 -4.9 11.0 -12.5} {
            hwire m2 $x 11.2 $y
            via2 11.2 $y
        }
        vwire m3 11.2 -4.9 -12.5
        via2 11.2 -9.9

        # Tie the drains
        set y [expr {$s < 0 ? -4.3 : -3.7}]
        via1 5.245 $y
        via1 6.385 $y
    }
    frame $xc $y1
    via1 3.1 -2.98
    hwire m2 3.1 8.53 -2.98
    hwire m2 -0.82 0.82 -7.5
    hwire m2 -11.2 11.2 -9.9
    hwire m2 -20 -5.245 -4.3
    hwire m2 -20 6.385 -3.7
    hwire m2 -20 -8.53 -2.98
    hwire m2 -20 -3.1 -2.3
    hwire m2 -20 3.1 -1.7

    # Take the averaged outputs to both sense gates
    vwire m2 -20 -2.98 -2.3
    hwire m2 -25 -20 -2.98
    via2 -25 -2.98
    vwire m3 -25 -2.98 [expr {16.8 - $y1}]

    # Place the Miller capacitors
    foreach s {-1 1} cap {XCCP XCCN} res {XRZP XRZN} {
        frame $xc $yc $s
        device $cap cap_mim_m3_1 10.3 -7.0 w 16 l 30  ;# CCP and CCN mirrored, bottom-plate vias inside, top edge level with the resistors' 
        if {$s > 0} {
            select cell $cap
            sideways
            select clear
        }
        device ${res}1 res_high_po_1p41 20.9 1.97 l 7   ;# RZP and RZN mirrored, each two halves in series
        device ${res}2 res_high_po_1p41 23.44 1.97 l 7  ;# outer half
        hwire m1 20.9 23.44 -2.53
        stack 20.9 6.47
        hwire m3 20.9 19.0 6.47
        stack 23.44 6.47
        via3 23.44 6.47
        vwire m4 23.44 6.47 23.3 0.4
        hwire m4 23.44 11.46 23.3 0.4
        via3 11.46 23.3
        vrail 22.17 -1.03 4.97
        vwire m1 22.17 4.97 14.805
        via1 22.17 14.805
        hwire m2 22.17 5 14.805
        via1 14.9 14.805
    }

    # Drop the first-stage outputs
    foreach s {-1 1} {
        frame $xc $y1 $s
        set y [expr {-$s * 0.27}]
        set top [expr {$yp - $y1 + $s * 0.5}]
        vwire m3 1.0 $top $y
        foreach yv [list $top [expr {7.0 + $s * 0.25}] 2.3 $y] {
            via2 1.0 $yv
        }
        via3 1.0 $y
        vwire m4 1.0 $y -14.55 0.4
        hwire m4 1.0 5 -14.55 0.4
        vwire m4 5 -14.55 -15.8 0.4
    }

    # Drop the tail and the outputs
    frame $xc $ya
    vwire m3 3.0 0 [expr {$yp - 6.475 - $ya}]
    via2 3.0 0
    via2 3.0 [expr {$yp - 6.475 - $ya}]
    foreach s {-1 1} y {4.0 4.7} {
        frame $xc $ya $s
        vwire m3 11.46 $y -13.31
        foreach yv [list $y 0 -6.31 -13.31] {
            via2 11.46 $yv
        }
    }
    frame $xc $ya
    hwire m2 [dict get $px out_p] -11.46 4.0
    hwire m2 [dict get $px out_n] 11.46 4.7

    # Drop the supplies
    foreach s {-1 1} {
        frame $xc $y1 $s
        vwire m3 5 [expr {$H - 2.3 - $y1}] -13.475 0.6
        foreach y {-0.975 -5.775 -13.475} {
            stack 5 $y
        }

        # Tie the second-stage sink's ring, which no longer shares a ring with a grounded device
        hwire m1 5 14.0 -8.495
        stack 5 -8.495
    }

    # Place the bias mirrors
    frame 0 $y5
    foreach name {XMB0 XMB1 XMVB XMNCD} k {0 1 2 3} l {2 2 2 4.29} nf {4 4 4 2} {
        device $name nfet_01v8 12 [expr {$k * 2.26}] w 1 l $l nf $nf  ;# bias mirror, one ladder of shared rings; XMNCD as the loads
        straps 12 [expr {$k * 2.26}] 1 $l $nf
    }
    foreach x [list [sx 12 2 4 1] [sx 12 2 4 3]] {
        vwire m1 $x 0.4 0.75 0.23
    }
    vwire m1 12 7.18 7.53 0.23
    foreach y {0.82 3.08 5.34} {
        via1 15.5 $y
    }
    vwire m2 15.5 0.82 5.34
    hwire m2 15.5 [expr {$xc + 9.855}] 0.82
    foreach y {2.26 4.52} x {3.0 4.0} {
        drains 12 $y 2 4
        hwire m2 14.29 $x $y
        via2 $x $y
    }
    via1 12 7.6
    hwire m2 12 7.095 7.6

    # Place the common-mode loads
    frame 0 [expr {$y5 + 11.3}]
    rect nwell 4.9 -1.8 14.2 2.1
    foreach {name x nf first} {XMPCM 7.095 2 0 XMPCR 10.17 1 0 XMPCS 12.6 1 1} {
        device $name pfet_01v8_lvt $x 0 w 2 l 1 nf $nf  ;# CMFB load, XMPCS and XMPCR mirrored, rings shared
        straps $x 0 2 1 $nf $first
    }
    foreach x {10.815 11.955} {
        vwire m1 $x 0.9 1.25 0.4
    }
    rect m1 8.2 1.16 9.71 1.435
    hwire m1 1.84 14.0 -1.475 0.23
    stack 2.0 -1.475
    via1 7.095 0
    vwire m2 7.095 -3.7 [expr {$y1 - $y5 - 10.48}]
    set y [expr {$y2 - $y5 - 11.3}]
    foreach x {21.0 20.0} y [list $y [expr {$y + 0.6}]] yd {0 -0.6} xd {11.955 10.815} {
        hwire m2 $x [expr {$xc - 20}] $y
        via2 $x $y
        vwire m3 $x $y $yd
        via2 $x $yd
        hwire m2 $x $xd $yd
        via1 $xd $yd
    }

    # Place the replica head resistor
    frame 0 [expr {$yp + 1.9}]
    foreach k {0 1 2 3} {
        device XRHD$k res_high_po_0p69 [expr {3.0 + $k * 1.82}] 0 l 13  ;# a quarter of XRHD, four in series
    }
    hwire m1 3.0 4.82 8.0
    hwire m1 4.82 6.64 -7.6
    hwire m1 6.64 8.46 8.0
    via2 8.46 -9.3
    vwire m3 8.46 -9.3 -7.0
    stack 8.46 -7.0
    via1 3.0 -8.3
    vrail 2.09 -6 6
    vwire m1 2.09 6 [expr {$H - 3.5 - $yp - 1.9}]
    via1 2.09 [expr {$H - 3.5 - $yp - 1.9}]

    # Place the vb capacitor
    frame 0 $y5
    device XCVB cap_mim_m3_1 12.93 [expr {$yc - 2.0 - $y5}] w 20 l 20  ;# holds vb, matches nothing
    vwire m3 14.0 [expr {$yc + 8.0 - $y5}] -0.975
    stack 14.0 -0.975
    hwire m2 14.0 [expr {$xc - 5}] -0.975

    # Place the output averaging network below the vb capacitor
    frame 0 0
    foreach name {XRCN XRCP} x {8.23 23.69} {
        device $name res_xhigh_po_0p35 $x 8.1 l 10.94 nx 16 snake 1  ;# RCN and RCP side by side, 16 segments each
        select cell $name
        upsidedown
        select clear
    }
    foreach name {XCCMN XCCMP} y {12.6 5.6} {
        device $name cap_mim_m3_1 36.0 $y w 5 l 5  ;# CCMN over CCMP, beside the resistors they bypass
    }

    # Tie the resistor rings to the vb capacitor's grounded plate
    rail 1.73 14.73 0.725
    rail 17.19 30.19 0.725
    hwire m1 1.73 30.19 0.725 0.23
    stack 12.0 0.725
    vwire m3 12.0 0.725 18.0

    # Join the averaging node
    foreach x {2.005 14.455 17.465 29.915} {
        mcon $x 13.0
    }
    hwire m1 14.455 17.465 13.0
    via1 16.0 13.0
    vwire m2 16.0 13.0 16.8
    hwire m2 16.0 35.5 16.8
    via2 35.5 16.8
    via3 35.5 16.8
    hwire m4 35.5 39.17 16.8 0.4
    vwire m4 39.17 16.8 4.0 0.4

    # Join each output to its resistor and capacitor
    hwire m1 29.915 31.0 13.0
    stack 31.0 13.0
    via3 31.0 5.6
    hwire m4 31.0 33.5 5.6 0.4
    via1 2.005 13.0
    vwire m2 2.005 13.0 17.6
    hwire m2 2.005 33.0 17.6
    via3 33.0 17.6
    vwire m4 33.0 17.6 14.0 0.4

    # Run the left-side columns
    frame 0 0
    vwire m3 2.0 [expr {$y5 + 8.825}] [expr {$yp - 6.4}]
    via2 2.0 [expr {$yp - 6.4}]
    hwire m2 2.0 [expr {$xc + [dict get $px vdd]}] [expr {$yp - 6.4}]
    vwire m3 3.0 [expr {$y5 + 2.26}] [expr {$ya + 2.82}]
    via2 3.0 [expr {$ya + 2.82}]
    hwire m2 3.0 [expr {$xc + [dict get $px vbp]}] [expr {$ya + 2.82}]
    vwire m3 4.0 [expr {$y5 - 1.0}] [expr {$yp + 3}]
    via2 4.0 [expr {$yp + 3}]
    hwire m2 4.0 [expr {$xc - 18.51}] [expr {$yp + 3}]
    via3 4.0 [expr {$y5 - 1.0}]
    vwire m4 4.0 [expr {$y5 - 1.0}] [expr {$yc + 6.0}] 0.4
    foreach y [list [expr {$ya - 2.975}] [expr {$yb - 2.975}]] {
        hwire m2 [expr {$xc + [dict get $px vdd]}] [expr {$xc - 16.62}] $y
        via1 [expr {$xc - 16.62}] $y
    }
    hwire m2 1.93 [expr {$xc - 5}] [expr {$H - 3.5}]

    # Place the pins
    frame $xc 0
    set top [expr {$H - 2.3}]
    pin vss -5 3 [expr {$H - 2.5}]
    pin vss.2 5 3 [expr {$H - 2.5}]
    via2 -5 $top
    via2 5 $top
    via2 -5 [expr {$H - 3.5}]
    foreach net {sum_p sum_n vb} x {-1.555 1.555 13.105} {
        pin $net $x 0.8 [expr {$yr + 0.34}]
        via1 $x [expr {$yr + 0.5}]
    }
    foreach {net y} [list \
            d_n [expr {$yp - 0.5}] \
            d_p [expr {$yp + 0.5}] \
            tail [expr {$yp - 6.475}] \
            replica [expr {$yp - 6.475}] \
            vbp [expr {$yb + 2.82}] \
            out_n [expr {$yp - 8.1}] \
            out_p [expr {$yp - 8.8}] \
            vdd [expr {$yb - 2.975}] \
            fb_n 17.6 \
            fb_p 5.6 \
            vref [expr {$y2 + 2.6}] \
            ibias [expr {$y5 + 0.82}] \
            rstb [expr {$yb + 0.82}] \
            rst [expr {$y1 + 1.6}]] {
        set x [dict get $px $net]
        set w [expr {$net eq "vdd" ? 3 : 0.8}]
        pin $net $x $w [expr {$H - 2.5}] [expr {$net ni {d_n d_p tail replica vbp}}]
        via2 $x $top
        vwire m3 $x $top $y
        via2 $x $y
    }
    set x [dict get $px vdd]
    via2 [dict get $px vbp] [expr {$ya + 2.82}]
    via2 $x [expr {$yp - 6.4}]
    via2 $x [expr {$ya - 2.975}]
    foreach net {vref rst} dy {2.6 5.9} {
        set y [expr {$y2 + $dy}]
        hwire m2 [expr {[lindex $::pin(opamp,$net) 0] - $xc}] -20 $y
    }
    hwire m2 [dict get $px rstb] 2.4 [expr {$yb + 0.82}]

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
