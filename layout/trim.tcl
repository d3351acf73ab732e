# Offset trim array

namespace eval trim {
    # Unit grid
    variable gridx 7.5
    variable gridy 2.5
    variable pitchx 5.0
    variable pitchy 3.6

    # Active rows bottom to top
    # Each side's rows are point-symmetric about the array centre, so every bit of both
    # sides has its centroid there; bit 0 pairs with a dummy (x) at the mirror site.
    variable sides {p n n p p n n p}
    variable rows {A A B B C C D D}
    variable pattern
    array set pattern {
        A {5 4 5 3 5 5 4 5 5 4 5 5 3 5 4 5}
        B {5 4 5 3 4 5 2 0 1 2 5 4 3 5 4 5}
        C {5 4 5 3 4 5 2 1 x 2 5 4 3 5 4 5}
        D {5 4 5 3 5 5 4 5 5 4 5 5 3 5 4 5}
    }

    # Block size
    variable width 134.0
    variable height 56.9
}

# Paint a box in um
proc trim::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Paint a centred square
proc trim::square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Stack vias between two metals
# A flat stack keeps its metal3 inside a 0.34 um track, so tracks can sit 0.74 um apart.
proc trim::via {x y from to {flat 0}} {
    set under {1 0.32 2 0.38 3 0.5 4 1.3}
    set over {2 0.32 3 0.5 4 0.5 5 1.6}
    set cuts {1 0.26 2 0.28 3 0.32 4 1.18}
    for {set level $from} {$level <= $to} {incr level} {
        set size 0.32
        if {$level < $to} {set size [expr {max($size, [dict get $under $level])}]}
        if {$level > $from} {set size [expr {max($size, [dict get $over $level])}]}
        if {$flat && $level == 3} {
            rect metal3 [expr {$x - 0.3}] [expr {$y - 0.17}] [expr {$x + 0.3}] [expr {$y + 0.17}]
        } else {
            square metal$level $x $y $size
        }
    }
    for {set level $from} {$level < $to} {incr level} {
        square via$level $x $y [dict get $cuts $level]
    }
}

# Place a device by its origin
# The generator puts the cell's fixed box corner on the box, so the cell is moved after.
proc trim::device {name x y generator args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator $name {*}$args
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] llx lly
    set scale [cif scale out]
    set dx [expr {$x + $llx * $scale}]
    set dy [expr {$y + $lly * $scale}]
    select cell $name
    move [expr {$dx > 0 ? "e" : "w"}] [format %.3fum [expr {abs($dx)}]]
    move [expr {$dy > 0 ? "n" : "s"}] [format %.3fum [expr {abs($dy)}]]
    select clear
}

# Place one MIM unit
# Its top-plate contact is cut to the west fifth (ccov +20), since a via4 may not stand
# on a MIM contact; the metal4 freed over the plate takes the via4.
proc trim::unit {name x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 2 l 2 ccov +20
    rect metal4 [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + 2.23}] [expr {$y + 2.005}]
}

# Draw the unit array
proc trim::units {} {
    variable gridx; variable gridy; variable pitchx; variable pitchy
    variable sides; variable rows; variable pattern

    # Lay the vss mesh
    # It fills every gap between the metal5 top-plate rows and the metal1 bit lines.
    set top [expr {$gridy + 10 * $pitchy}]
    set right [expr {$gridx + 18 * $pitchx}]
    for {set i 0} {$i <= 18} {incr i} {
        set x [expr {$gridx + $i * $pitchx}]
        rect metal4 [expr {$x - 0.86}] [expr {$gridy - 0.96}] [expr {$x + 0.095}] [expr {$top - 0.24}]
    }
    for {set j 0} {$j <= 10} {incr j} {
        set y [expr {$gridy + $j * $pitchy}]
        rect metal4 [expr {$gridx - 0.86}] [expr {$y - 0.96}] [expr {$right + 0.095}] [expr {$y - 0.24}]
    }

    # Place units and dummies
    set count [dict create]
    for {set j 0} {$j < 10} {incr j} {
        set y [expr {$gridy + $j * $pitchy}]
        for {set i 0} {$i < 18} {incr i} {
            set x [expr {$gridx + $i * $pitchx}]
            set bit x
            if {$j >= 1 && $j <= 8 && $i >= 1 && $i <= 16} {
                set side [lindex $sides [expr {$j - 1}]]
                set bit [lindex $pattern([lindex $rows [expr {$j - 1}]]) [expr {$i - 1}]]
            }
            if {$bit eq "x"} {
                unit CD${i}_$j $x $y ;# dummy, ring or spare site: both plates on the mesh
                rect metal4 [expr {$x + 2.0}] [expr {$y + 0.395}] [expr {$x + 4.14}] [expr {$y + 2.005}]
                continue
            }
            dict incr count $side$bit
            unit XC$side${bit}_[expr {[dict get $count $side$bit] - 1}] $x $y ;# bit unit, centroid shared by both sides

            # Join plates to row and line
            square via4 [expr {$x + 1.45}] [expr {$y + 1.2}] 1.18
            set yline [expr {$y + 0.2 + 0.4 * (5 - $bit)}]
            square metal2 [expr {$x + 3.0}] $yline 0.38
            square via1 [expr {$x + 3.0}] $yline 0.26
            square via2 [expr {$x + 3.0}] $yline 0.28
            lappend lines($j,$bit) $x
        }
    }

    # Run top-plate rows west
    for {set j 1} {$j <= 8} {incr j} {
        set y [expr {$gridy + $j * $pitchy}]
        set side [lindex $sides [expr {$j - 1}]]
        rect metal5 [expr {$side eq "p" ? 1.78 : 4.98}] [expr {$y + 0.4}] [expr {$gridx + 16 * $pitchx + 2.3}] [expr {$y + 2.0}]
        if {$side eq "n"} {
            square via4 5.69 [expr {$y + 1.2}] 1.18
        }
    }

    # Collect top_p and top_n
    rect metal5 1.78 [expr {$gridy + $pitchy + 0.4}] 3.38 41.46
    rect metal4 5.04 [expr {$gridy + 2 * $pitchy + 0.4}] 6.34 39.56

    # Run bit lines to risers
    foreach key [array names lines] {
        lassign [split $key ,] j bit
        set y [expr {$gridy + $j * $pitchy + 0.2 + 0.4 * (5 - $bit)}]
        set x [riser [lindex $sides [expr {$j - 1}]] $bit $y]
        set x1 [expr {[tcl::mathfunc::min {*}$lines($key)] + 2.84}]
        rect metal1 $x1 [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        square via1 $x $y 0.26
    }
}

# Draw the divider and decoupling
proc trim::divider {} {
    set xc 62.85
    set yc 46.91
    device XR $xc $yc sky130_fd_pr__res_high_po_1p41 l 11 nx 36 ;# divider row: 34 units, a dummy at each end
    set x0 [expr {$xc - 33.075}]
    set top [expr {$yc + 6.5}]
    set bottom [expr {$yc - 6.5}]

    # Chain vref, vt and vss
    for {set u 1} {$u < 35} {incr u} {
        set x [expr {$x0 + 1.89 * $u}]
        set y [expr {$u % 2 ? $bottom : $top}]
        rect metal1 [expr {$x + 0.5}] [expr {$y - 0.7}] [expr {$x + 1.39}] [expr {$y + 0.7}]
    }

    # Short dummies to the ring
    foreach {u edge} {0 -34.43 35 34.43} {
        set x [expr {$x0 + 1.89 * $u}]
        foreach y [list $top $bottom] {
            rect locali [expr {$xc + $edge}] [expr {$y - 0.5}] $x [expr {$y + 0.5}]
        }
    }

    # Cover the bodies with vss
    # One sheet over every body keeps the metal above the units alike; it is also the
    # bottom plate of the vt decoupling.
    rect metal3 28.3 41.7 97.4 52.1
    mesh_tie 28.6 41.7
    rect mcon 28.42 46.9 28.59 47.07
    via 28.505 46.985 1 3

    # Stack the vt decoupling
    for {set i 1} {$i <= 5} {incr i} {
        set x [expr {16.42 + 13.5 * $i}]
        box [format %.3fum $x] 41.7um [format %.3fum $x] 41.7um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCVT$i w 10 l 10 ;# vt decoupling, 1 pF in five units
        rect metal4 [expr {$x + 4.9}] 40.6 [expr {$x + 5.5}] 42.1
    }

    # Run vt to its trunk
    rect metal4 34.8 40.0 105.75 41.2
    via [expr {$x0 + 1.89 * 33.5}] 40.25 1 4
    via 105.5 40.9 2 4

    # Short unit one across its body
    # The chain then starts at unit two, so vt = vref/33 centres the trim step in its window,
    # while unit one stays in the row and keeps its neighbour's surroundings alike.
    rect metal1 [expr {$x0 + 1.59}] $bottom [expr {$x0 + 2.19}] $top

    # Land vref on unit one
    via [expr {$x0 + 1.89}] [expr {$top + 0.3}] 1 2
    strap vref [expr {$x0 + 1.89}] [expr {$top + 0.3}]
}

# Draw the top-plate gates
proc trim::gates {} {
    set yn 43.7
    set yp 49.0
    set track {ph2 45.15 ph1 45.89 ph2b 46.63 ph1b 47.37}

    # Carry top plates east
    rect metal5 1.78 39.86 17.53 41.46
    rect metal4 5.04 38.56 20.68 39.56

    # Shield phases with vss
    rect metal3 2.0 41.76 22.6 42.34
    mesh_tie 22.3 41.76
    rect nwell 6.645 [expr {$yp - 1.515}] 20.955 [expr {$yp + 1.515}]

    foreach {kind side c} {SUM p 7.8 SUM n 11.3 RST p 16.3 RST n 19.8} {
        device XMN$kind$side $c $yn sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.15 nf 1 ;# gate n half, p and n sides alike
        device XMP$kind$side $c $yp sky130_fd_pr__pfet_01v8_lvt w 0.84 l 0.35 nf 1 ;# gate p half, p and n sides alike
        set on [expr {$kind eq "SUM" ? "ph2" : "ph1"}]

        # Join pin-side terminals
        rect metal1 [expr {$c - 0.71}] [expr {$yn - 0.21}] [expr {$c - 0.105}] [expr {$yn + 0.21}]
        rect metal1 [expr {$c - 0.71}] [expr {$yp - 0.42}] [expr {$c - 0.205}] [expr {$yp + 0.42}]
        rect metal1 [expr {$c - 0.71}] [expr {$yn - 0.21}] [expr {$c - 0.45}] [expr {$yp + 1.7}]
        via [expr {$c - 0.58}] [expr {$yp + 1.55}] 1 [expr {$kind eq "SUM" ? 2 : 3}]

        # Drop top-plate terminals
        set y [expr {$side eq "p" ? 40.66 : 39.06}]
        rect metal1 [expr {$c + 0.105}] [expr {$yn - 0.21}] [expr {$c + 0.71}] [expr {$yn + 0.21}]
        rect metal1 [expr {$c + 0.205}] [expr {$yp - 0.42}] [expr {$c + 0.71}] [expr {$yp + 0.42}]
        rect metal1 [expr {$c + 0.45}] [expr {$y - 0.16}] [expr {$c + 0.71}] [expr {$yp + 0.42}]
        via [expr {$c + 0.58}] $y 1 [expr {$side eq "p" ? 5 : 4}]

        # Take gates to phases
        set y [dict get $track $on]
        rect metal1 [expr {$c - 0.145}] [expr {$yn + 0.37}] [expr {$c + 0.145}] [expr {$y + 0.16}]
        via $c $y 1 3 1
        set y [dict get $track ${on}b]
        rect metal1 [expr {$c - 0.155}] [expr {$y - 0.16}] [expr {$c + 0.155}] [expr {$yp - 0.625}]
        via $c $y 1 3 1

        # Tie rings to rails
        rect mcon [expr {$c - 0.235}] [expr {$yn - 1.08}] [expr {$c - 0.065}] [expr {$yn - 0.91}]
        via [expr {$c - 0.15}] [expr {$yn - 0.995}] 1 2
        rect metal2 [expr {$c - 0.31}] 42.05 [expr {$c + 0.01}] [expr {$yn - 0.995}]
        via [expr {$c - 0.15}] 42.05 2 3
        rect mcon [expr {$c + 0.115}] [expr {$yp + 1.165}] [expr {$c + 0.285}] [expr {$yp + 1.335}]
        via [expr {$c + 0.2}] [expr {$yp + 1.25}] 1 2
        rect metal2 [expr {$c + 0.04}] [expr {$yp + 1.25}] [expr {$c + 0.36}] 53.6
        via [expr {$c + 0.2}] 53.6 2 3

        # Widen spare gate pads
        rect metal1 [expr {$c - 0.2}] [expr {$yn - 0.6}] [expr {$c + 0.2}] [expr {$yn - 0.37}]
        rect metal1 [expr {$c - 0.2}] [expr {$yp + 0.625}] [expr {$c + 0.2}] [expr {$yp + 0.855}]
    }

    # Bridge resets to vb
    rect metal3 15.47 50.38 19.47 50.72

    # Bring phases in
    foreach {net x} {ph2 21.5 ph2b 23.5 ph1 25.5 ph1b 27.5} {
        set y [dict get $track $net]
        set c [expr {[string match ph2* $net] ? 7.8 : 16.3}]
        rect metal3 [expr {$c - 0.3}] [expr {$y - 0.17}] [expr {$x + 0.3}] [expr {$y + 0.17}]
        via $x $y 2 3 1
        strap $net $x $y
    }

    # Strap the pin group
    strap sum_p 7.22 50.55
    strap sum_n 10.72 50.55
    strap vb 17.5 50.55
    via 17.5 50.55 2 3
    strap vss 3.5 41.76 3.0
    via 3.5 42.05 2 3
    strap vss.2 14.0 41.76 3.0 1.0
    via 14.0 42.05 2 3
}

# Draw one bit slice
# Fifteen columns mirrored about the inverter in column 7: the p-side switches and
# their drivers west, the n-side ones east, so each bit's p and n gate lines match.
proc trim::slice {b} {
    set yn [expr {3.5 + 8.4 * $b}]
    set yp [expr {$yn + 5.0}]
    for {set i 0} {$i < 15} {incr i} {
        set c$i [expr {107.4 + 1.58 * $i}]
    }
    lassign [list [expr {$yn + 1.45}] [expr {$yn + 2.19}] [expr {$yn + 2.93}] [expr {$yn + 3.67}]] t1 t2 t3 t4
    lassign [list [expr {$yp - 0.6}] [expr {$yp + 0.14}] [expr {$yp + 0.88}]] u1 u2 u3

    # Place the n row
    set i 0
    foreach name {MGp MTp MNAGP MNBGP MNTP MNASP MNBSP MNI MNBSN MNASN MNTN MNBGN MNAGN MTn MGn} {
        device X$name$b [set c$i] $yn sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 ;# switch or pull-down, mirror of column 14 - i
        rect metal1 [expr {[set c$i] - 0.2}] [expr {$yn - 0.6}] [expr {[set c$i] + 0.2}] [expr {$yn - 0.37}]
        incr i
    }

    # Place the p row
    set i 2
    foreach name {MPAGP MPBGP MPTP MPASP MPBSP MPI MPBSN MPASN MPTN MPBGN MPAGN} {
        device X$name$b [set c$i] $yp sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 ;# pull-up, mirror of column 14 - i
        gate [set c$i] [expr {$yn + 0.37}] [expr {$yp - 0.625}]
        incr i
    }

    # Tie sources to rings
    foreach {c side} [list $c0 -1 $c3 1 $c4 1 $c6 1 $c7 1 $c8 -1 $c10 -1 $c11 -1 $c14 1] {
        tie $c $yn $side
    }
    foreach {c side} [list $c2 1 $c3 -1 $c4 1 $c5 1 $c6 -1 $c7 1 $c8 1 $c9 -1 $c10 -1 $c11 1 $c12 -1] {
        tie $c $yp $side
    }

    # Join outputs and stack nodes
    foreach {c side} [list $c2 -1 $c4 -1 $c5 -1 $c7 -1 $c9 1 $c10 1 $c12 1] {
        pad $c $yn $side 0.21
        pad $c $yp $side 0.42
        rect metal1 [expr {$c + 0.35 * $side}] [expr {$yn - 0.21}] [expr {$c + 0.61 * $side}] [expr {$yp + 0.42}]
    }
    foreach {c side t} [list $c3 1 $t1 $c6 1 $t3 $c8 -1 $t4 $c11 -1 $t1] {
        pad $c $yp $side 0.42
        rect metal1 [expr {$c + 0.35 * $side}] [expr {$t - 0.16}] [expr {$c + 0.61 * $side}] [expr {$yp + 0.42}]
    }
    foreach c [list $c2 $c5 $c8 $c11] {
        rect metal1 [expr {$c + 0.105}] [expr {$yn - 0.21}] [expr {$c + 1.475}] [expr {$yn + 0.21}]
    }

    # Route gate nets between rows
    foreach {x t} [list $c0 $t1 [expr {$c2 - 0.48}] $t1 [expr {$c3 + 0.48}] $t1 \
            $c14 $t1 [expr {$c12 + 0.48}] $t1 [expr {$c11 - 0.48}] $t1 \
            $c1 $t2 [expr {$c4 - 0.48}] $t2 $c6 $t2 [expr {$c7 - 0.48}] $t2 \
            $c13 $t2 [expr {$c10 + 0.48}] $t2 \
            $c4 $t3 $c11 $t3 [expr {$c5 - 0.48}] $t3 [expr {$c6 + 0.48}] $t3 \
            $c3 $t4 $c10 $t4 [expr {$c9 + 0.48}] $t4 [expr {$c8 - 0.48}] $t4] {
        via $x $t 1 3 1
    }
    foreach {c t} [list $c0 $t1 $c1 $t2 $c13 $t2 $c14 $t1] {
        gate $c [expr {$yn + 0.37}] [expr {$t + 0.16}]
    }
    track [expr {$c0 - 0.3}] [expr {$c3 + 0.78}] $t1 ;# gnd_p, mirror of gnd_n
    track [expr {$c11 - 0.78}] [expr {$c14 + 0.3}] $t1 ;# gnd_n
    track [expr {$c1 - 0.3}] [expr {$c4 - 0.18}] $t2 ;# vt_p, mirror of vt_n
    track [expr {$c6 - 0.3}] [expr {$c7 - 0.18}] $t2 ;# trimb
    track [expr {$c10 + 0.18}] [expr {$c13 + 0.3}] $t2 ;# vt_n
    track [expr {$c4 - 0.3}] [expr {$c11 + 0.3}] $t3 ;# selb_p
    track [expr {$c3 - 0.3}] [expr {$c10 + 0.3}] $t4 ;# selb_n

    # Bring code and phases in
    set code [expr {116.5 + 2 * (5 - $b)}]
    foreach {c u} [list $c2 $u1 $c12 $u1 $c5 $u2 $c9 $u2 $c7 $u3 $c8 $u3] {
        rect metal1 [expr {$c - 0.145}] [expr {$yp + 0.625}] [expr {$c + 0.145}] [expr {$yp + 0.97}]
        via $c [expr {$yp + 0.8}] 1 2
        rect metal2 [expr {$c - 0.16}] $u [expr {$c + 0.16}] [expr {$yp + 0.8}]
        via $c $u 2 3 1
    }
    foreach c [list $c3 $c4 $c6 $c10 $c11] {
        rect metal1 [expr {$c - 0.2}] [expr {$yp + 0.625}] [expr {$c + 0.2}] [expr {$yp + 0.855}]
    }
    track [expr {$c2 - 0.3}] [expr {$c12 + 0.3}] $u1
    track 112.2 [expr {$c9 + 0.3}] $u2
    track [expr {min($c7, $code) - 0.3}] [expr {max($c8, $code) + 0.3}] $u3
    foreach {x u} [list 114.5 $u1 112.5 $u2 $code $u3] {
        via $x $u 3 4 1
        rect metal4 [expr {$x - 0.2}] $u [expr {$x + 0.2}] 55.1
    }

    # Join switches to risers
    rect metal1 [expr {$c0 + 0.105}] [expr {$yn - 0.21}] [expr {$c1 - 0.105}] [expr {$yn + 0.21}]
    via [expr {$c0 + 0.79}] $yn 1 3 1
    set x [riser p $b $yn]
    track [expr {$x - 0.3}] [expr {$c0 + 1.09}] $yn
    via $x $yn 2 3 1
    rect metal1 [expr {$c13 + 0.105}] [expr {$yn - 0.21}] [expr {$c14 - 0.105}] [expr {$yn + 0.21}]
    via [expr {$c13 + 0.79}] $yn 1 2
    rect metal2 [expr {$c13 + 0.63}] [expr {$yn - 0.7}] [expr {$c13 + 0.95}] $yn
    via [expr {$c13 + 0.79}] [expr {$yn - 0.7}] 2 3 1
    set x [riser n $b [expr {$yn - 0.7}]]
    track [expr {$x - 0.3}] [expr {$c13 + 1.09}] [expr {$yn - 0.7}]
    via $x [expr {$yn - 0.7}] 2 3 1

    # Feed vt switches
    foreach {c side} [list $c1 1 $c13 -1] {
        set x [expr {$c + 0.48 * $side}]
        pad $c $yn $side 0.21
        via $x $yn 1 2
        rect metal2 [expr {$x - 0.16}] $yn [expr {$x + 0.16}] [expr {$yn + 0.7}]
        via $x [expr {$yn + 0.7}] 2 3 1
    }
    track 105.2 [expr {$c13 - 0.18}] [expr {$yn + 0.7}]
    via 105.5 [expr {$yn + 0.7}] 2 3 1

    # Rail rings to trunks
    rect mcon [expr {$c0 - 0.775}] [expr {$yn - 1.08}] [expr {$c14 + 0.775}] [expr {$yn - 0.91}]
    rect metal1 104.34 [expr {$yn - 1.11}] 131.16 [expr {$yn - 0.88}]
    via 104.5 [expr {$yn - 0.995}] 1 2
    via 131.0 [expr {$yn - 0.995}] 1 2
    rect mcon [expr {$c2 - 0.775}] [expr {$yp + 1.165}] [expr {$c12 + 0.775}] [expr {$yp + 1.335}]
    rect metal1 [expr {$c2 - 0.9}] [expr {$yp + 1.135}] 132.16 [expr {$yp + 1.365}]
    via 132.0 [expr {$yp + 1.25}] 1 2
}

# Tie a source to its ring
proc trim::tie {c y side} {
    rect locali [expr {$c + 0.135 * $side}] [expr {$y - 0.085}] [expr {$c + 0.875 * $side}] [expr {$y + 0.085}]
}

# Widen a pad to its join
proc trim::pad {c y side half} {
    rect metal1 [expr {$c + 0.105 * $side}] [expr {$y - $half}] [expr {$c + 0.61 * $side}] [expr {$y + $half}]
}

# Draw a gate line
proc trim::gate {c y1 y2} {
    rect metal1 [expr {$c - 0.145}] $y1 [expr {$c + 0.145}] $y2
}

# Draw a metal3 track
proc trim::track {x1 x2 y} {
    rect metal3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
}

# Draw a pin and its strap
proc trim::strap {net x y {wide 0.6} {strap ""}} {
    variable height
    if {$strap eq ""} {set strap $wide}
    set top [expr {$height - 2.0}]
    rect metal2 [expr {$x - $strap / 2.0}] $y [expr {$x + $strap / 2.0}] $top
    set x1 [expr {round(($x - $wide / 2.0) * 1000) / 1000.0}]
    set x2 [expr {round(($x + $wide / 2.0) * 1000) / 1000.0}]
    rect metal2 $x1 $top $x2 $height
    label [lindex [split $net .] 0] c metal2
    port make
    set ::pin(trim,$net) [list $x1 $top $x2 $height]
}

# Tie a vss line to the mesh
# The drop stops 1.34 um above the top-row MIMs, as unrelated metal3 must.
proc trim::mesh_tie {x y} {
    rect metal3 [expr {$x - 0.3}] 38.44 [expr {$x + 0.3}] $y
    rect metal4 [expr {$x - 0.3}] 38.0 [expr {$x + 0.3}] 38.9
    square via3 $x 38.6 0.32
}

# Reach a bottom-plate riser
proc trim::riser {side bit y} {
    variable span
    set k [expr {2 * $bit + ($side eq "n")}]
    lappend span($k) $y
    return [expr {97.0 + 0.6 * $k}]
}

# Draw the rails, trunks and risers
proc trim::trunks {} {
    variable span

    # Draw the risers
    foreach k [array names span] {
        set x [expr {97.0 + 0.6 * $k}]
        set low [expr {[tcl::mathfunc::min {*}$span($k)] - 0.19}]
        set high [expr {[tcl::mathfunc::max {*}$span($k)] + 0.19}]
        rect metal2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    }

    # Run vdd top, vss bottom
    rect metal3 7.6 53.3 132.5 53.9
    rect metal4 97.0 1.54 131.4 2.26

    # Run vss trunks
    foreach x {104.5 131.0} {
        rect metal2 [expr {$x - 0.2}] 1.9 [expr {$x + 0.2}] 46.1
        via $x 1.9 2 4
    }

    # Run the vdd trunk
    rect metal2 131.8 9.75 132.2 53.6
    strap vdd 132.0 53.6 3.0 1.0
    via 132.0 53.6 2 3

    # Run the vt trunk
    rect metal2 105.3 4.2 105.7 55.4
    box 105.3um 54.4um 105.7um 55.4um
    label vt c metal2
    set ::pin(trim,vt) {105.3 54.4 105.7 55.4}

    # Pin code and phases
    foreach {net x} {ph2d 112.5 ph1db 114.5 trim5 116.5 trim4 118.5 trim3 120.5 trim2 122.5 trim1 124.5 trim0 126.5} {
        strap $net $x 55.1
        via $x 55.1 2 4
    }
    strap ph1d 108.5 54.9
    strap ph2db 110.5 54.9
}

proc draw_trim {} {
    load trim -silent
    array unset trim::span

    trim::units
    trim::gates
    trim::divider
    for {set b 0} {$b < 6} {incr b} {
        trim::slice $b
    }
    trim::trunks

    # Fix the cell box
    # FIXED_BBOX is kept in internal units, and Magic reads it so only while its units are internal.
    box 0um 0um [format %.3fum $trim::width] [format %.3fum $trim::height]
    set units [units]
    units internal
    property FIXED_BBOX [box values]
    units {*}$units
    set ::size(trim) [list $trim::width $trim::height]
    select clear
}
