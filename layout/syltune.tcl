# Syltune drawn cells

namespace path ::tcl::mathop
set out build/layout

# Assign a bit to each unit place of each bank, top row first (d is a dummy)
set plan(syltune_gsbank) {
    {d d d d d d d}
    {d 3 3 2 3 3 d}
    {d 2 1 0 1 2 d}
    {d 3 3 2 3 3 d}
    {d d d d d d d}
}
set plan(syltune_dbank) {
    {d d d d d d d}
    {d 3 3 2 3 3 d}
    {d 2 1 0 1 2 d}
    {d 3 3 2 3 3 d}
    {d d d d d d d}
}

set spent {}

# Paint on the 5 nm grid, coordinates in um
proc um {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Paint relative to the switch being drawn
proc at {layer x1 y1 x2 y2} {
    global ox oy
    rect $layer [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
}

# Label a net on metal already drawn
proc tag {name layer x1 y1 x2 y2 {port 1}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    if {$port} { port make }
}

# Draw a kit device and move its bounding box to x y
# Each new device starts far off, because Magic refuses a copy on top of an identical one.
proc device {generator name x y args} {
    box values -900um -900um -900um -900um
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    move to [um $x] [um $y]
    select clear
}

# Strap the switch fingers, gate and ring taps
# The geometry is that of four fingers, and shift widens it by 0.24 um a side
# for every finger more. A pfet's ring sits 0.045 um further out (ring).
proc switch_wires {{ring 0}} {
    global shift
    set s $shift
    at m1 [- -0.385 $s] 2.66 [+ 1.6 $s] 2.89
    at m1 [- -0.865 $s] -2.89 [+ 1.6 $s] -2.66
    at via1 [+ 1.32 $s] 2.645 [+ 1.58 $s] 2.905
    at via1 [+ 1.32 $s] -2.905 [+ 1.58 $s] -2.645
    at m1 [+ 1.29 $s] 2.615 [+ 1.61 $s] 2.935
    at m1 [+ 1.29 $s] -2.935 [+ 1.61 $s] -2.615
    at m2 [+ 1.3 $s] -2.935 [+ 1.6 $s] 2.935
    for {set x [expr {0.48 - 0.96 - $s}]} {$x < 1 + $s} {set x [expr {$x + 0.96}]} {
        at via1 [expr {$x - 0.13}] 0.6 [expr {$x + 0.13}] 2.1
    }
    at m2 [- -3.5 $s] 0.5 [+ 0.65 $s] 2.2
    at via2 [- -3.4 $s] 0.6 [- -2.2 $s] 2.1
    for {set x [expr {-0.96 - $s}]} {$x < 1.5 + $s} {set x [expr {$x + 0.96}]} {
        at via1 [expr {$x - 0.13}] -2.1 [expr {$x + 0.13}] -0.6
    }
    at m2 [- -1.15 $s] -2.2 [+ 1.15 $s] -0.5
    foreach side {1 -1} {
        at m1 [- -1.615 $s] [expr {$side * (3.13 + $ring)}] [+ 1.615 $s] [expr {$side * (3.44 + $ring)}]
        at mcon [- -1.0 $s] [expr {$side * (3.2 + $ring)}] [+ 1.0 $s] [expr {$side * (3.37 + $ring)}]
    }
}

# Draw a deep n-well stripe with its n-well ring, tapped on metal1 along the top
proc well_stripe {x1 y1 x2 y2} {
    rect dnwell $x1 $y1 $x2 $y2
    foreach {a b c d} [list $x1 $y1 $x2 [+ $y1 1] $x1 [- $y2 1] $x2 $y2 $x1 $y1 [+ $x1 1] $y2 [- $x2 1] $y1 $x2 $y2] {
        rect nwell [- $a 0.5] [- $b 0.5] [+ $c 0.5] [+ $d 0.5]
    }
    foreach {a b c d} [list $x1 $y1 $x2 [+ $y1 1.2] $x1 [- $y2 1.2] $x2 $y2 $x1 $y1 [+ $x1 1.2] $y2 [- $x2 1.2] $y1 $x2 $y2] {
        rect nsd [+ $a 0.2] [+ $b 0.2] [- $c 0.2] [- $d 0.2]
        rect li [+ $a 0.2] [+ $b 0.2] [- $c 0.2] [- $d 0.2]
    }
    rect nsc [+ $x1 0.43] [- $y2 0.97] [- $x2 0.43] [- $y2 0.43]
    rect mcon [+ $x1 0.43] [- $y2 0.97] [- $x2 0.43] [- $y2 0.43]
    rect m1 [+ $x1 0.2] [- $y2 1.0] [- $x2 0.2] [- $y2 0.2]
}

# Draw a substrate tap ring around a box and name it
proc substrate_ring {x1 y1 x2 y2 name} {
    foreach {a b c d} [list $x1 $y1 $x2 [+ $y1 0.8] $x1 [- $y2 0.8] $x2 $y2 $x1 $y1 [+ $x1 0.8] $y2 [- $x2 0.8] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect li $a $b $c $d
        rect m1 $a $b $c $d
        rect psc [+ $a 0.23] [+ $b 0.23] [- $c 0.23] [- $d 0.23]
        rect mcon [+ $a 0.23] [+ $b 0.23] [- $c 0.23] [- $d 0.23]
    }
    tag $name m1 $x1 $y1 $x2 [+ $y1 0.8]
}

proc bank {cell size top source fixed ground fingers feed} {
    global plan out ox oy spent shift
    puts "Drawing $cell"
    load $cell

    # Drop the cells of the bank written before, because Magic loses the
    # resistor implant (rpm) when it writes a cell a second time.
    foreach old $spent { cellname delete $old }

    set shift [expr {($fingers - 4) * 0.24}]
    set wm [expr {$size + 1.86}]
    set hm [expr {$size + 0.4}]
    set wf [expr {$fixed + 1.86}]
    set px [expr {$wm + 6.2 + 2 * $shift}]
    set py [expr {$hm + 6.0}]
    set ya [expr {4 * $py + $hm}]
    set xa 5.5
    set xr [expr {$xa + 7 * $px}]

    # Feed the source tracks from trunks at both ends of the array
    set tx(SL) 1
    set tx(SR) [expr {$xr + 0.5}]
    set tw(SL) 3
    set tw(SR) 3
    set nets {N0 N1 N2 N3 G0 G1 G2 G3}
    foreach net $nets {
        set tx($net) [expr {$xr + 4 + [lsearch $nets $net]}]
        set tw($net) 0.6
    }

    # Place units, straps and local wiring
    set stubs {}
    set spine [expr {$xa + 3 * $px - 0.65}]
    set strap -12.5
    for {set r 0} {$r < 5} {incr r} {
        set first {}
        set last {}
        for {set c 0} {$c < 7} {incr c} {
            set bit [lindex $plan($cell) [expr {4 - $r}] $c]
            set x [expr {$xa + $c * $px}]
            set y [expr {$r * $py}]
            set ox [expr {$x + $wm + 3.2 + $shift}]
            set oy [expr {$y + $hm / 2.0}]
            device sky130_fd_pr__cap_mim_m3_1 C${r}_$c $x $y w $size l $size
            device sky130_fd_pr__nfet_01v8 M${r}_$c [expr {$ox - 1.795 - $shift}] [expr {$oy - 3.55}] \
                w 5 l 0.15 nf $fingers guard 1
            switch_wires

            # Strap the switch drain to the bottom plate
            at m3 [- -3.5 $shift] 0.55 [- -2.1 $shift] 2.15

            if {$bit eq "d"} {
                # Tie every dummy terminal to the ring tap
                at m2 [- -0.7 $shift] -2.2 [+ 1.6 $shift] 2.2
                at m2 [+ 1.3 $shift] 2.9 [+ 1.6 $shift] 3.45
                at via1 [+ 1.32 $shift] 3.16 [+ 1.58 $shift] 3.42
                rect m4 [expr {$x + $size}] [expr {$oy - 1}] [expr {$x + $wm - 0.3}] [expr {$oy + 1}]
                continue
            }
            lappend stubs [list $r N$bit [expr {$ox - 2.7 - $shift}] [expr {$ox - 2.1 - $shift}] [expr {$oy + 0.55}]]
            lappend stubs [list [expr {$r - 1}] S [expr {$ox - 0.9}] [expr {$ox + 0.9}] [expr {$oy - 0.55}]]
            lappend stubs [list [expr {$r - 1}] G$bit [expr {$ox + 1.25 + $shift}] [expr {$ox + 1.65 + $shift}] [expr {$oy - 1.27}]]
            at via2 -0.85 -2.1 0.85 -0.6
            at via2 [+ 1.31 $shift] -1.6 [+ 1.59 $shift] -1.32

            # Keep via4 off the plate, where Magic cannot stack it on the MIM contact
            rect m4 [expr {$x - 1.3}] [expr {$oy - 1.5}] [expr {$x + 1}] [expr {$oy + 1.5}]
            rect via4 [expr {$x - 1.25}] [expr {$oy - 1.3}] [expr {$x - 0.05}] [expr {$oy + 1.3}]
            if {$first eq ""} { set first [expr {$x - 1.6}] }
            set last [expr {$x + 0.5}]
        }

        # Join the top plates of the row on metal5
        if {$last ne ""} {
            rect m5 $first [expr {$oy - 1.5}] $last [expr {$oy + 1.5}]
            set high [expr {$oy + 1.5}]
        }

        # Tie the ring taps of each column to the ground rails
        for {set c 0} {$c < 7} {incr c} {
            set xc [expr {$xa + $c * $px + $wm + 3.2 + $shift}]
            set ylow [expr {$r == 0 ? -0.5 : $oy - $py + 3.44}]
            rect m1 [expr {$xc - 0.3}] $ylow [expr {$xc + 0.3}] [expr {$oy - 3.13}]
            if {$r == 4} { rect m1 [expr {$xc - 0.3}] [expr {$oy + 3.44}] [expr {$xc + 0.3}] [expr {$ya + 0.5}] }
        }
    }

    # Run channel tracks on metal2 with metal3 stubs
    # The source track sits below the gate tracks, so no gate stub crosses it
    # and it can be doubled on metal3. The inner-node track beside it, 0.8 um
    # off, is that of the bit with the most units, whose track is shortest for
    # each unit it serves, so that the coupling adds about the same off
    # capacitance to every unit and the bits keep their binary weights.
    for {set k 0} {$k < 4} {incr k} {
        set cursor [expr {$k * $py + $hm + 0.1}]
        foreach net {N0 N1 N2 N3 S G3 G2 G1 G0} {
            set mine [lmap s $stubs { expr {[lindex $s 0] == $k && [lindex $s 1] eq $net ? $s : [continue]} }]
            if {$mine eq ""} continue
            set t1 $cursor

            # Keep the source track's metal3 1.2 um off the MIM bottom plates below
            if {$net eq "S"} { set t1 [expr {max($t1 + 0.4, $k * $py + $hm + 1.5)}] }
            set t2 [expr {$t1 + ($net eq "S" ? 1.2 : 0.4)}]
            set cursor [expr {$t2 + 0.4}]
            if {$net eq "S"} {
                rect m2 $tx(SL) $t1 [expr {$tx(SR) + $tw(SR)}] $t2
                rect m3 $tx(SL) $t1 [expr {$tx(SR) + $tw(SR)}] $t2
                rect via2 [expr {$tx(SL) + 0.06}] [expr {$t1 + 0.06}] [expr {$tx(SR) + $tw(SR) - 0.06}] [expr {$t2 - 0.06}]
                lappend span(SL) $t1 $t2
                lappend span(SR) $t1 $t2
            } else {
                set left [tcl::mathfunc::min $tx($net) {*}[lmap s $mine {lindex $s 2}]]
                set right [tcl::mathfunc::max [expr {$tx($net) + $tw($net)}] {*}[lmap s $mine {lindex $s 3}]]
                rect m2 $left $t1 $right $t2
                rect via2 [expr {$tx($net) + 0.06}] [expr {$t1 + 0.06}] [expr {$tx($net) + $tw($net) - 0.06}] [expr {$t2 - 0.06}]
                lappend span($net) $t1 $t2
            }
            foreach s $mine {
                lassign $s - - x1 x2 yend
                rect m3 $x1 [expr {min($yend, $t1)}] $x2 [expr {max($yend, $t2)}]
                rect via2 [expr {$x1 + 0.06}] [expr {$t1 + 0.06}] [expr {$x2 - 0.06}] [expr {$t2 - 0.06}]
            }
        }
    }

    # Draw the hold and gate-feed resistors, snaked
    # A snake's l includes its end contacts, so l is set for an extracted
    # length of 165 and 21 um.
    set rx [expr {$tx(G3) + 3}]
    set ry 6.3
    for {set i 0} {$i < 8} {incr i} {
        set net [lindex $nets $i]
        lassign [lindex {{RH 3.67 33.73 5} {RG 2.01 8.3 3}} [expr {$i / 4}]] kind width height folds

        # Wire a gate line straight to its code pin where the bank has no feed
        if {$i >= 4 && !$feed} {
            set xt $rx
            set yt [expr {$ry + $height}]
            rect m1 $rx $ry [expr {$rx + 0.35}] [expr {$yt + 0.9}]
        } else {
            device sky130_fd_pr__res_high_po_0p35 $kind[expr {$i % 4}] $rx $ry \
                l $height snake 1 nx $folds guard 0
            set xt [expr {$rx + $width - 0.35}]
            set yt [expr {$ry + $height}]
            rect mcon [expr {$rx + 0.08}] [expr {$ry + 0.15}] [expr {$rx + 0.27}] [expr {$ry + 2.01}]
            rect mcon [expr {$xt + 0.08}] [expr {$yt - 2.01}] [expr {$xt + 0.27}] [expr {$yt - 0.15}]
            rect m1 $xt [expr {$yt - 2.11}] [expr {$xt + 0.35}] [expr {$yt + 0.9}]
        }

        # Link the lower end to its trunk, one level per resistor
        set yl [expr {0.5 + (7 - $i) * 0.7}]
        rect m1 $rx $yl [expr {$rx + 0.35}] [expr {$ry + 2.11}]
        rect m1 $tx($net) $yl [expr {$rx + 0.35}] [expr {$yl + 0.35}]
        rect m2 [expr {$tx($net) + 0.1}] [expr {$yl - 0.03}] [expr {$tx($net) + 0.5}] [expr {$yl + 0.38}]
        foreach via {via1 via2} {
            rect $via [expr {$tx($net) + 0.15}] [expr {$yl + 0.025}] [expr {$tx($net) + 0.45}] [expr {$yl + 0.325}]
        }
        lappend span($net) [expr {$yl - 0.1}]

        if {$i == 0} { set hold $xt }
        if {$i == 3} {
            rect m1 $hold [expr {$yt + 0.5}] [expr {$xt + 0.35}] [expr {$yt + 0.9}]
            tag VHOLD m1 $hold [expr {$yt + 0.5}] [expr {$xt + 0.35}] [expr {$yt + 0.9}]
        }
        if {$i >= 4} { tag CODE[expr {$i - 4}] m1 $xt [expr {$yt + 0.3}] [expr {$xt + 0.35}] [expr {$yt + 0.9}] }
        set rx [expr {$rx + $width + 1.5}]
    }

    # Place the fixed MIM under the source strap, at the middle of the array,
    # where both of its plates reach the bank's ports in a few squares: the
    # bottom plate joins the strap on metal3 across its whole width, and the top
    # plate joins the spine on metal5 through via4 below it.
    set xf [expr {$spine - $wf / 2.0}]
    set yf [expr {$strap - 1.0 - ($fixed + 0.4)}]
    device sky130_fd_pr__cap_mim_m3_1 CF $xf $yf w $fixed l $fixed
    rect m3 [+ $xf 0.2] [expr {$yf + $fixed}] [expr {$xf + $wf - 0.2}] [+ $strap 0.5]
    rect m4 [+ $xf 1] [- $yf 2.5] [expr {$xf + $fixed - 1}] [+ $yf 1]
    rect via4 [+ $xf 1.2] [- $yf 2.3] [expr {$xf + $fixed - 1.2}] [- $yf 1.1]
    rect m5 [+ $xf 1] [- $yf 2.5] [expr {$xf + $fixed - 1}] [- $yf 0.5]

    # Join the rows on metal5 through a 10 um spine at the middle column, which
    # runs down over the strap to the fixed MIM, and name the top plates there
    rect m5 [- $spine 5] [- $yf 2.5] [+ $spine 5] $high
    tag $top m5 [- $spine 5] [- $yf 2.5] [+ $spine 5] [- $yf 0.5]

    # Run the ground rails and land a grounded source trunk on the lower one
    # A bank whose switch sources are its ground is named at the strap alone,
    # where its current leaves the cell.
    rect m1 $tx(SL) -1.5 $xr -0.5
    rect m1 [expr {$xa - 0.5}] [expr {$ya + 0.5}] $xr [expr {$ya + 1.5}]
    if {$source ne $ground} { tag $ground m1 [expr {$xa - 0.5}] -1.5 $xr -0.5 }
    if {$source eq $ground} {
        rect m2 $tx(SL) -1.5 [expr {$tx(SL) + $tw(SL)}] -0.5
        foreach via {via1 via2} { rect $via [expr {$tx(SL) + 0.2}] -1.4 [expr {$tx(SL) + $tw(SL) - 0.2}] -0.6 }
    }

    # Join both source trunks under the array on a 10 um strap of metal3 and
    # metal4, and name the source at its middle
    set xs2 [expr {$tx(SR) + $tw(SR)}]
    rect m3 $tx(SL) $strap $xs2 -2.5
    rect m4 $tx(SL) $strap $xs2 -2.5
    rect via3 [expr {$tx(SL) + 0.1}] [+ $strap 0.1] [expr {$xs2 - 0.1}] -2.6
    lappend span(SL) $strap
    lappend span(SR) $strap
    tag $source m3 [- $spine 1] $strap [+ $spine 1] -2.5

    # Draw the trunks on metal3, the left one doubled on metal2
    foreach net [concat $nets SL SR] {
        set y1 [tcl::mathfunc::min {*}$span($net)]
        set y2 [tcl::mathfunc::max {*}$span($net)]
        rect m3 $tx($net) $y1 [expr {$tx($net) + $tw($net)}] $y2
        if {$net ni {SL SR} && ($feed || ![string match G* $net])} {
            tag $net m3 $tx($net) $y1 [expr {$tx($net) + $tw($net)}] [expr {$y1 + 1}] 0
        }
    }
    rect m2 $tx(SL) [expr {-1.5 + 1.0}] [expr {$tx(SL) + $tw(SL)}] [tcl::mathfunc::max {*}$span(SL)]
    rect via2 [expr {$tx(SL) + 0.1}] [expr {-1.5 + 1.1}] [expr {$tx(SL) + $tw(SL) - 0.1}] [expr {[tcl::mathfunc::max {*}$span(SL)] - 0.1}]

    # Isolate the switches of a bank on its own ground
    # Each switch column sits in a deep n-well stripe tied to VDD, so that the
    # stripes' junction capacitance to the substrate stays small.
    if {$ground ne "VSS"} {
        set y1 -1.0
        set y2 [expr {$ya + 2.7}]
        set edge [expr {3.8 + $shift}]
        for {set c 0} {$c < 7} {incr c} {
            set xc [expr {$xa + $c * $px + $wm + 3.2 + $shift}]
            well_stripe [- $xc $edge] $y1 [+ $xc $edge] $y2
        }
        set xw [expr {$xa + $wm - 0.6}]
        rect m1 [+ $xw 0.2] [- $y2 1.0] [expr {$hold + 0.35}] [- $y2 0.2]
        tag VDD m1 [- $hold 2] [- $y2 1.0] [expr {$hold + 0.35}] [- $y2 0.2]

        # Decouple VDD to the bank's ground above the array
        # The drain tank's current that reaches VDD through RL then returns on
        # VSSD rather than through VSS.
        set yd [expr {$y2 + 4.0}]
        for {set k 0} {$k < 6} {incr k} {
            set xd [expr {$k * 33.5}]
            device sky130_fd_pr__cap_mim_m3_1 CD$k $xd $yd w 30 l 30
            rect m4 [+ $xd 10] [- $yd 2.0] [+ $xd 20] [+ $yd 1]
            if {$k > 0} { rect m3 [- $xd 2] [+ $yd 5] [+ $xd 0.5] [+ $yd 25] }
        }
        rect m4 10 [- $yd 3.0] [expr {5 * 33.5 + 20}] [- $yd 1.5]
        rect m3 [+ $xw 0.2] [- $y2 1.0] [+ $xw 1.4] [- $yd 1.5]
        rect via1 [+ $xw 0.35] [- $y2 0.9] [+ $xw 1.25] [- $y2 0.3]
        rect m2 [+ $xw 0.2] [- $y2 1.0] [+ $xw 1.4] [- $y2 0.2]
        rect via2 [+ $xw 0.35] [- $y2 0.9] [+ $xw 1.25] [- $y2 0.3]
        rect via3 [+ $xw 0.35] [- $yd 2.85] [+ $xw 1.25] [- $yd 1.65]
        rect m3 $tx(SL) [tcl::mathfunc::max {*}$span(SL)] [expr {$tx(SL) + $tw(SL)}] [+ $yd 3]
    }

    # Tap the substrate around a bank with its own ground
    if {$ground ne "VSS"} {
        select top cell
        lassign [lmap v [box values] {expr {$v / 200.0}}] x1 y1 x2 y2
        substrate_ring [- $x1 2] [- $y1 2] [+ $x2 2] [+ $y2 2] VSS
    }

    select top cell
    puts "$cell: [format %.2f [expr {[box width] / 200.0}]] x [format %.2f [expr {[box height] / 200.0}]] um"
    gds write $out/$cell.gds
    puts "wrote $out/$cell.gds"
    set spent [concat $cell [cellname list children $cell]]
}

# Draw both banks
bank syltune_gsbank 8.07 GATE SRC 18.4 VSS 6 1
bank syltune_dbank 8.98 OUT VSSD 5.4 VSSD 6 0
foreach old $spent { cellname delete $old }

# Draw a one-finger device centred at x y with its columns led out sideways
# on metal1 and its gate contacts extended past the ring; the ring is tied to
# the column on side tie (-1 left, 1 right)
proc single {generator name x y width tie} {
    set pfet [string match *pfet* $generator]
    set ring [expr {$width / 2.0 + 1.05 + 0.045 * $pfet}]
    set pad [expr {$width / 2.0 + 0.16 + 0.045 * $pfet}]
    device $generator $name [- $x 1.055] [- $y $ring] w $width l 0.15 nf 1 guard 1
    rect m1 [- $x 1.6] [- $y 0.15] [- $x 0.105] [+ $y 0.15]
    rect m1 [+ $x 0.105] [- $y 0.15] [+ $x 1.6] [+ $y 0.15]
    rect m1 [- $x 0.145] [+ $y $pad] [+ $x 0.145] [+ $y $ring 0.6]
    rect m1 [- $x 0.145] [- $y $ring 0.6] [+ $x 0.145] [- $y $pad]
    rect mcon [expr {$x + $tie * 0.79 - 0.085}] [- $y 0.085] [expr {$x + $tie * 0.79 + 0.085}] [+ $y 0.085]
}

# Drop a metal1 riser from x y to a rail at bottom and via it there
proc riser {x y bottom} {
    rect m1 $x $bottom [+ $x 0.3] $y
    rect via1 [+ $x 0.02] [+ $bottom 0.1] [+ $x 0.28] [+ $bottom 0.9]
}

# Draw a res_high_po_0p35 snake from its lower left corner, with metal1 on
# both end contacts; return the far end's x and the top of its contact
# An odd number of folds ends at the top right, an even one at the bottom right.
proc snake {name x y height folds} {
    device sky130_fd_pr__res_high_po_0p35 $name $x $y l $height snake 1 nx $folds guard 0
    set end [expr {$x + ($folds - 1) * 0.83}]
    set top [expr {$folds % 2 ? $y + $height : $y + 2.16}]
    rect mcon [+ $x 0.08] [+ $y 0.15] [+ $x 0.27] [+ $y 2.01]
    rect mcon [+ $end 0.08] [- $top 2.01] [+ $end 0.27] [- $top 0.15]
    rect m1 $x $y [+ $x 0.35] [+ $y 2.11]
    rect m1 $end [- $top 2.11] [+ $end 0.35] $top
    return [list $end $top]
}

# Draw the receive enable
puts "Drawing syltune_blank"
load syltune_blank
set shift 4.8
set bottom -47.0

# Place the blank unit and join its bottom plates on metal3 and its top
# plates on a metal4 bar along the top
set units 9
set last [expr {($units - 1) * 31.06}]
device sky130_fd_pr__cap_mim_m3_1 CB 0 0 w 28 l 28 nx $units
for {set k 0} {$k < $units} {incr k} {
    set x [expr {$k * 31.06}]
    if {$k > 0} { rect m3 [- $x 1.2] 0 $x 28.4 }
    rect m4 [+ $x 10] 27 [+ $x 18] 29.2
}
rect m4 10 29.2 [+ $last 18] 31.2
tag GATE m4 10 29.2 [+ $last 18] 31.2

# Place the blank switch beside the last unit, drain strapped to its plate
set ox [expr {$last + 29.86 + 3.2 + $shift}]
set oy 14.2
device sky130_fd_pr__nfet_01v8 SB [expr {$ox - 1.795 - $shift}] [expr {$oy - 3.55}] \
    w 5 l 0.15 nf 24 guard 1
switch_wires
at m3 [- -3.5 $shift] 0.55 [- -2.1 $shift] 2.15

# Run the source down to the VSS rail on wide metal3
at via2 [- -1.05 $shift] -2.1 [+ 1.05 $shift] -0.6
set source [list [expr {$ox - 1.15 - $shift}] [expr {$ox + 1.15 + $shift}]]
rect m3 [lindex $source 0] -45.5 [lindex $source 1] [- $oy 0.5]
rect via2 [+ [lindex $source 0] 0.15] -45.4 [- [lindex $source 1] 0.15] -44.6

# Feed the switch gate from the 21 kohm snake on its right
set feed [expr {$ox + 10.9}]
lassign [snake RGB $feed 6.9 8.3 3] end top
at m2 [+ 1.3 $shift] -0.3 [expr {$end + 0.35 - $ox}] 0.3
rect m1 $end [- $top 2.11] [+ $end 0.35] [+ $top 0.5]
rect via1 [+ $end 0.045] [- $oy 0.13] [+ $end 0.305] [+ $oy 0.13]
tag GB m2 [+ $ox 7] [- $oy 0.3] [+ $ox 8] [+ $oy 0.3] 0

# Hold NB to VSS through the 40 kohm snake below the last unit
set hold 150.0
lassign [snake RHB $hold -20.9 14.63 3] end top
rect m1 $end [- $top 2.11] [+ $end 0.35] [+ $top 0.5]
rect m1 [- $end 0.65] [+ $top 0.1] [+ $end 0.35] [+ $top 1.1]
foreach layer {via1 via2} { rect $layer [- $end 0.55] [+ $top 0.2] [+ $end 0.25] [+ $top 1.0] }
rect m3 [- $end 0.65] [+ $top 0.1] [+ $end 0.35] 0.5
tag NB m3 [- $end 0.65] -2.0 [+ $end 0.35] -1.0 0
rect m1 $hold -41.5 [+ $hold 0.35] -18.79
rect m2 [- $hold 0.05] -41.5 [+ [lindex $source 0] 1.4] -40.6
rect via1 [+ $hold 0.045] -41.4 [+ $hold 0.305] -40.7
rect via2 [+ [lindex $source 0] 0.15] -41.4 [+ [lindex $source 0] 1.25] -40.7

# Run the supply rails along the bottom, VDD above VSS
rect m2 0 -43.5 [+ $ox 7] -42.5
rect m2 0 -45.5 [+ $ox 7] -44.5
tag VDD m2 0 -43.5 2 -42.5
tag VSS m2 0 -45.5 2 -44.5

# Tie the switch's ring to VSS
riser [+ $ox 5.6] [- $oy 3.13] -45.5

# Place the hold decoupling and the hold divider
device sky130_fd_pr__cap_mim_m3_1 CH 0 -38.0 w 30 l 30
rect m3 5 -45.5 25 -37.5
rect via2 5.2 -45.4 24.8 -44.6
lassign [snake RHU 35.0 -38.0 15.335 2] end top
lassign [snake RHD 38.0 -38.0 28.335 2] end top
rect m1 35.83 -41.0 38.35 -37.84
riser 35.02 -37.84 -43.5
riser 38.85 -37.84 -45.5

# Join the divider to CH's top plate on metal4 below it
foreach layer {via1 via2 via3} { rect $layer 36.6 -40.8 37.6 -39.8 }
rect m2 36.4 -41.0 37.8 -39.6
rect m3 36.4 -41.0 37.8 -39.6
rect m4 10 -41.0 37.8 -39.6
rect m4 10 -41.0 18 -37.0
tag VHOLD m4 20 -41.0 22 -39.6

# Draw the RXEN inverter, RXB joining the drains
set y -20.0
single sky130_fd_pr__nfet_01v8 MIN 104.0 $y 1 -1
single sky130_fd_pr__pfet_01v8 MIP 108.0 $y 2 1
rect m1 104.105 [- $y 0.15] 107.895 [+ $y 0.15]
rect m1 105.8 [- $y 0.25] 106.2 [+ $y 0.25]
rect via1 105.87 [- $y 0.13] 106.13 [+ $y 0.13]
rect m2 105.8 -24.5 106.2 [+ $y 0.25]
riser 102.4 $y -45.5
riser 109.3 $y -43.5

# Join the inverter's gates and bring RXEN to the bottom edge on metal3
rect m1 103.855 -17.9 104.145 -16.1
rect m1 107.855 -17.4 108.145 -16.1
rect m1 102.9 -16.7 108.145 -16.1
rect m1 102.9 -16.7 103.7 -15.9
foreach layer {via1 via2} { rect $layer 103.0 -16.6 103.6 -16.0 }
rect m2 102.9 -16.7 103.7 -15.9
rect m3 102.9 $bottom 103.7 -15.9
tag RXEN m3 102.9 $bottom 103.7 [+ $bottom 1]

# Draw M2's gate switch, a pfet in its own ring tied to VDD
set ox 122.0
set oy -20.0
set shift 0
device sky130_fd_pr__pfet_01v8 MPC [- $ox 1.795] [- $oy 3.595] w 5 l 0.15 nf 4 guard 1
switch_wires 0.045
at via2 -0.85 -2.1 0.85 -0.6
at m3 -0.9 [- $bottom $oy] 0.9 -0.5
tag VCAS m3 [- $ox 0.9] $bottom [+ $ox 0.9] [+ $bottom 1]
at m3 -3.5 [- $bottom $oy] -2.1 2.15
tag VCAS2 m3 [- $ox 3.5] $bottom [- $ox 2.1] [+ $bottom 1]
riser [- $ox 1.6] [- $oy 3.175] -43.5

# Pull VCAS2 down with the small nfet left of the switch
single sky130_fd_pr__nfet_01v8 MNC [- $ox 8.0] [+ $oy 1.35] 1 -1
at m2 -6.9 0.5 -3.5 2.2
at m1 -6.8 1.1 -6.34 1.6
at via1 -6.7 1.22 -6.44 1.48
riser [- $ox 9.6] [+ $oy 1.35] -45.5

# Run RXB on metal2 under the devices to both gates and the gate feed
rect m2 105.8 -24.5 [+ $feed 0.35] -23.9
rect m1 [- $ox 8.145] -24.5 [- $ox 7.855] [+ $oy 0.69]
rect via1 [- $ox 8.13] -24.35 [- $ox 7.87] -24.05
at m2 1.3 -4.5 1.6 -2.9
rect m1 $feed -24.5 [+ $feed 0.35] 9.06
rect via1 [+ $feed 0.045] -24.35 [+ $feed 0.305] -24.05
tag RXB m2 110 -24.5 111 -23.9 0

select top cell
puts "syltune_blank: [format %.2f [expr {[box width] / 200.0}]] x [format %.2f [expr {[box height] / 200.0}]] um"
gds write $out/syltune_blank.gds
puts "wrote $out/syltune_blank.gds"
foreach old [cellname list children syltune_blank] { cellname delete $old }

# Draw the bias
puts "Drawing syltune_bias"
load syltune_bias

# Set the bias floorplan
set rail -2.8
set level 3.4
set replica 38.75
set mirror 43.425
set ladder 8.4
set right 46.0
set crown 30.4

# Place the bypass MIM, its bottom plate down to the VSS rail on metal3
device sky130_fd_pr__cap_mim_m3_1 CM 0 0 w 30 l 30
rect m2 0 $rail $right [+ $rail 1]
rect m3 2 $rail 24 0
rect via2 2.2 [+ $rail 0.1] 23.8 [+ $rail 0.9]
tag VSS m2 0 $rail 2 [+ $rail 1]

# Bring the top plate out to the left edge, and on metal4 under the bottom
# plate to a metal2 channel below the devices
# The via3 lands past the plate's corner, because other metal3 must keep
# 1.2 um from the bottom plate and 1.34 um from the MIM.
rect m4 0 14 1 16
tag IREF m4 0 14 1 16
rect m4 27 -1.35 29.6 1
rect m4 27 -1.35 35.2 -0.35
rect m3 33.2 -1.35 35.2 -0.35
rect via3 33.3 -1.25 34.0 -0.45
rect via2 34.4 -1.25 35.1 -0.45
rect m2 34.3 -1.35 [- $replica 0.09] -0.35

# Place the mirror, a dummy finger at each end, and the replica cascode left of it
device sky130_fd_pr__nfet_01v8 M3 [- $mirror 1.795] [- $level 3.55] w 5 l 0.15 nf 4 guard 1
device sky130_fd_pr__nfet_01v8 M4 [- $replica 1.055] [- $level 3.55] w 5 l 0.15 nf 1 guard 1

# Bar the mirror's two fingers together at both ends, as M1's are
set ox $mirror
set oy $level
at poly -0.405 2.61 0.315 2.94
at poly -0.315 -2.94 0.405 -2.61

# Tie each dummy's gate to its columns, and both source pairs to the ring
at m1 -1.09 -3.13 -0.35 -2.3
at m1 0.35 2.3 1.09 2.89
at m1 0.845 -3.13 1.075 -2.5
at m1 -1.615 -3.44 1.615 -3.13
at mcon -1.0 -3.37 1.0 -3.2
riser [- $mirror 0.15] [- $level 3.2] $rail

# Widen the lower gate contact, which the bars join to the upper one
at m1 -0.1 -2.89 0.385 -2.66

# Tie the replica's ring to VSS and widen its lower gate contact
rect m1 [- $replica 0.875] [- $level 3.44] [+ $replica 0.875] [- $level 3.13]
rect mcon [- $replica 0.6] [- $level 3.37] [+ $replica 0.6] [- $level 3.2]
riser [+ $replica 0.3] [- $level 3.2] $rail
rect m1 [- $replica 0.3] [- $level 2.89] [+ $replica 0.3] [- $level 2.66]

# Strap MD from the replica's source to the mirror's drain on metal2
rect via1 [+ $replica 0.09] [+ $level 0.3] [+ $replica 0.35] [+ $level 2.3]
rect via1 [- $mirror 0.13] [+ $level 0.3] [+ $mirror 0.13] [+ $level 2.3]
rect m2 [+ $replica 0.09] [+ $level 0.2] [+ $mirror 0.13] [+ $level 2.4]
tag MD m2 [+ $replica 1] [+ $level 0.2] [+ $replica 2] [+ $level 2.4] 0

# Join IREF: the replica's drain, the channel and the mirror's gate
rect via1 [- $replica 0.35] [- $level 2.3] [- $replica 0.09] [+ $level 2.3]
rect m2 [- $replica 0.35] -1.35 [- $replica 0.09] [+ $level 4.4]
rect m2 [- $replica 0.35] [+ $level 3.9] [- $mirror 0.095] [+ $level 4.4]
rect m1 [- $mirror 0.385] [+ $level 2.66] [- $mirror 0.095] [+ $ladder 1]
rect via1 [- $mirror 0.37] [+ $level 3.95] [- $mirror 0.11] [+ $level 4.35]

# Draw the divider and the gate feed as snakes above the devices
# A snake's l includes its end contacts, so l is set for an extracted length
# of 110, 30 and 24 um.
set start 33.5
lassign [snake RD $start $ladder 18.92 6] divider -
lassign [snake RV [+ $divider 1.85] $ladder 11.3 3] supply supply_top
lassign [snake RF [+ $supply 1.85] $ladder 9.3 3] feed feed_top
riser $start [+ $ladder 1] $rail

# Join VCAS at the foot of the divider, down to the replica's gate and out
# to the right edge
rect m1 $divider [+ $ladder 0.05] [+ $divider 2.2] [+ $ladder 0.55]
rect m1 [- $replica 0.145] [+ $level 2.66] [+ $replica 0.145] [+ $ladder 0.55]
rect via1 [- $replica 0.13] [+ $ladder 0.1] [+ $replica 0.13] [+ $ladder 0.5]
rect m2 [- $replica 0.2] $ladder $right [+ $ladder 0.6]
rect via2 [- $right 0.9] [+ $ladder 0.05] [- $right 0.1] [+ $ladder 0.55]
rect m3 [- $right 1] $ladder $right [+ $ladder 0.6]
tag VCAS m3 [- $right 1] $ladder $right [+ $ladder 0.6]

# Bring GATE from the top of the feed to the right edge
rect via1 [+ $feed 0.045] [- $feed_top 0.8] [+ $feed 0.305] [- $feed_top 0.1]
rect m2 $feed [- $feed_top 0.9] $right $feed_top
rect via2 [- $right 0.9] [- $feed_top 0.8] [- $right 0.1] [- $feed_top 0.1]
rect m3 [- $right 1] [- $feed_top 0.9] $right $feed_top
tag GATE m3 [- $right 1] [- $feed_top 0.9] $right $feed_top

# Run VDD from the top of the divider's upper leg to the top edge
rect m1 $supply $supply_top [+ $supply 0.35] $crown
rect via1 [+ $supply 0.045] [- $crown 0.9] [+ $supply 0.305] [- $crown 0.1]
rect m2 [- $supply 0.3] [- $crown 1] [+ $supply 0.65] $crown
tag VDD m2 [- $supply 0.3] [- $crown 1] [+ $supply 0.65] $crown

select top cell
puts "syltune_bias: [format %.2f [expr {[box width] / 200.0}]] x [format %.2f [expr {[box height] / 200.0}]] um"
gds write $out/syltune_bias.gds
puts "wrote $out/syltune_bias.gds"
foreach old [cellname list children syltune_bias] { cellname delete $old }

# Paint a rectangle and label it
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
}

# Place a generated device with its reference point at x y
proc place {name x y device args} {
    box position [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::$device $name {*}$args
    puts "placed $name ($device $args)"
}

# Find column k and finger k of a device with n real fingers and two dummies
proc col {cx n k} {expr {$cx + ($k - $n / 2 - 1) * 0.48}}
proc finger {cx n k} {+ [col $cx $n $k] 0.24}

# Wire the fingers of a device centred at cx cy
proc fingers {cx cy n oddlow} {
    set f1 [finger $cx $n 1]
    set f2 [finger $cx $n 2]
    set fl [finger $cx $n [- $n 1]]
    set fn [finger $cx $n $n]

    # Bar the poly at both ends
    # At l = 0.15 the generator contacts each finger at one end only, alternating,
    # so these bars give every real finger a contact row at both ends.
    rect poly [- $f1 0.165] [+ $cy 2.61] [+ $fn 0.075] [+ $cy 2.94]
    rect poly [- $f1 0.075] [- $cy 2.94] [+ $fn 0.165] [- $cy 2.61]

    # Strap the gate contacts on m1
    rect metal1 [- $f1 0.145] [+ $cy 2.66] [+ $fl 0.145] [+ $cy 3.7]
    rect via1 $f1 [+ $cy 2.75] $fl [+ $cy 3.61]
    rect metal1 [- $f2 0.145] [- $cy 3.7] [+ $fn 0.145] [- $cy 2.66]
    rect via1 $f2 [- $cy 3.61] $fn [- $cy 2.75]

    # Tie each dummy's gate to its two columns
    rect metal1 [- [col $cx $n 0] 0.13] [- $cy 2.89] [+ [col $cx $n 1] 0.13] [- $cy 2.3]
    rect metal1 [- [col $cx $n [+ $n 1]] 0.13] [+ $cy 2.3] [+ [col $cx $n [+ $n 2]] 0.13] [+ $cy 2.89]

    # Drop vias on the columns, odd ones to the lower strap if oddlow
    for {set k 1} {$k <= $n + 1} {incr k} {
        set x [col $cx $n $k]
        set y [expr {($k % 2 == 1) == $oddlow ? $cy - 2.3 : $cy + 0.3}]
        rect via1 [- $x 0.13] $y [+ $x 0.13] [+ $y 2.0]
    }
}

# Start the core
load syltune_core
box 0 0 0 0

# Set the core floorplan
set cy -85.0
set m1x -49.8
set m2x -26.1
set rlx -13.0
set rly -89.0

# Place the capacitor arrays
place cb 33.66 48.0 sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 4 ny 5
place cv 33.66 -114.4 sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 2 ny 1

# Place the transistors, sharing one guard-ring side
place m1 [- $m1x 15.45] [- $cy 3.285] sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 62
place m2 [- $m2x 8.25] [- $cy 3.285] sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 32 viagr 100

# Place the load
place rl [- $rlx 1.99] [- $rly 4.145] sky130_fd_pr__res_high_po_2p85 l 3 viagl 100 viagr 100

# Wire the fingers
fingers $m1x $cy 60 1
fingers $m2x $cy 30 0
puts "wired the fingers"

# Strap SRC, D1 and OUT
rect metal2 [- [col $m1x 60 1] 0.16] [- $cy 2.4] [+ [col $m1x 60 61] 0.16] [- $cy 0.2]
rect metal2 [- [col $m1x 60 2] 0.16] [+ $cy 0.2] [+ [col $m2x 30 31] 0.16] [+ $cy 2.4]
rect metal2 [- [col $m2x 30 2] 0.16] [- $cy 2.4] [+ $rlx 1.4] [- $cy 0.2]
rect via1 [- $rlx 1.2] [- $cy 2.3] [+ $rlx 1.2] [- $cy 0.6]

# Stack M1's gate bars up to m3, joined at both ends
set gl [- [col $m1x 60 0] 0.52]
set gr [+ [col $m1x 60 62] 0.12]
foreach y [list [+ $cy 2.66] [- $cy 3.7]] {
    rect metal2 $gl $y $gr [+ $y 1.04]
    rect via2 [+ $gl 0.1] [+ $y 0.09] [+ $gl 0.8] [+ $y 0.95]
    rect via2 [- $gr 0.8] [+ $y 0.09] [- $gr 0.1] [+ $y 0.95]
}
rect metal3 $gl [+ $cy 2.66] $gr [+ $cy 3.7]
rect metal3 $gl [- $cy 3.7] [+ $gl 0.9] [+ $cy 3.7]

# Join the right ends on metal4, which leaves metal3 free for D1 between M1 and M2
rect metal3 [- $gr 0.9] [- $cy 3.7] $gr [- $cy 2.66]
foreach y [list [- $cy 3.7] [+ $cy 2.66]] {
    rect via3 [- $gr 0.8] [+ $y 0.2] [- $gr 0.1] [+ $y 0.84]
}
rect metal4 [- $gr 0.9] [- $cy 3.7] $gr [+ $cy 3.7]
rect via2 [+ $gl 1.2] [+ $cy 2.75] [- $gr 1.2] [+ $cy 3.61]
rect via3 [+ $gl 1.2] [+ $cy 2.75] [- $gr 1.2] [+ $cy 3.61]

# Run GATE along the foot of CB and out to the left edge
pin GATE metal4 -65.52 -83.0 65.52 -80.0
for {set k 0} {$k < 4} {incr k} {
    rect metal4 [+ -34.18 [* 33.06 $k]] -80.0 [+ -33.66 [* 33.06 $k]] -79.0
}

# Run RFIN along the head of CB
pin RFIN metal4 -65.52 80.0 65.52 83.0
for {set k 0} {$k < 4} {incr k} {
    rect metal4 [+ -50.58 [* 33.06 $k]] 79.0 [+ -50.06 [* 33.06 $k]] 80.0
}

# Bring SRC to the bottom edge on wide m3
rect via2 [+ [col $m1x 60 4] 0.06] [- $cy 2.3] [- [col $m1x 60 58] 0.06] [- $cy 0.3]
rect metal3 [col $m1x 60 4] -92.0 [col $m1x 60 58] [- $cy 0.2]
pin SRC metal3 -56.0 -117.4 -43.6 -92.0

# Join M2's gate bars at the right end and bring VCAS2 to the bottom edge
foreach y [list [+ $cy 2.66] [- $cy 3.7]] {
    rect metal2 -33.3 $y -16.9 [+ $y 1.04]
    rect via2 -17.7 [+ $y 0.09] -17.0 [+ $y 0.95]
}
rect metal3 -17.8 -115.4 -16.9 [+ $cy 3.7]
pin VCAS2 metal3 -17.8 -117.4 -16.9 -115.4

# Run VCAS from the bottom edge to CV
pin VCAS metal4 -15.4 -117.4 63.6 -115.4
rect metal4 10.0 -115.4 20.0 -113.9
rect metal4 44.0 -115.4 54.0 -113.9

# Tie the guard rings and CV's bottom plates to VSS
rect metal1 -17.965 -87.8 -14.875 -86.8
rect metal1 -11.125 -92.0 -8.5 -90.0
rect via1 -9.8 -91.8 -8.7 -90.2
rect via2 -9.8 -91.8 -8.7 -90.2
rect metal3 -10.0 -92.0 1.6 -90.0
rect metal3 32.4 -110.0 33.7 -88.0
pin VSS metal3 -8.0 -117.4 -5.0 -90.0

# Bring VDD down from the load
rect via1 [- $rlx 1.2] [- $rly 3.3] [+ $rlx 1.2] [- $rly 1.7]
pin VDD metal2 [- $rlx 1.4] -117.4 [+ $rlx 1.4] [- $rly 1.5]

# Stitch metal3 over the D1 and OUT straps, which carry the whole drain current
# OUT's metal3 stops short of VCAS2, so the pin sits on it there.
set d1 [list [- [col $m1x 60 2] 0.16] [+ $cy 0.2] [+ [col $m2x 30 31] 0.16] [+ $cy 2.3]]
set ostrap [list [- [col $m2x 30 2] 0.16] [- $cy 2.3] -18.2 [- $cy 0.2]]
foreach strap [list $d1 $ostrap] {
    lassign $strap x1 y1 x2 y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [+ $x1 0.1] [+ $y1 0.1] [- $x2 0.1] [- $y2 0.1]
}

# Label the inner node and the output
pin D1 metal2 -30.0 [+ $cy 0.2] -28.0 [+ $cy 2.4]
pin OUT metal3 -20.2 [- $cy 2.3] -18.2 [- $cy 0.2]

# Write the core
select top cell
gds write $out/syltune_core.gds
puts "wrote $out/syltune_core.gds"

quit -noprompt
