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
    global switch_x switch_y
    rect $layer [expr {$switch_x + $x1}] [expr {$switch_y + $y1}] [expr {$switch_x + $x2}] [expr {$switch_y + $y2}]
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
    at m1 [- -0.385 $shift] 2.66 [+ 1.6 $shift] 2.89
    at m1 [- -0.865 $shift] -2.89 [+ 1.6 $shift] -2.66
    at via1 [+ 1.32 $shift] 2.645 [+ 1.58 $shift] 2.905
    at via1 [+ 1.32 $shift] -2.905 [+ 1.58 $shift] -2.645
    at m1 [+ 1.29 $shift] 2.615 [+ 1.61 $shift] 2.935
    at m1 [+ 1.29 $shift] -2.935 [+ 1.61 $shift] -2.615
    at m2 [+ 1.3 $shift] -2.935 [+ 1.6 $shift] 2.935
    for {set column_x [expr {0.48 - 0.96 - $shift}]} {$column_x < 1 + $shift} {set column_x [expr {$column_x + 0.96}]} {
        at via1 [expr {$column_x - 0.13}] 0.6 [expr {$column_x + 0.13}] 2.1
    }
    at m2 [- -3.5 $shift] 0.5 [+ 0.65 $shift] 2.2
    at via2 [- -3.4 $shift] 0.6 [- -2.2 $shift] 2.1
    for {set column_x [expr {-0.96 - $shift}]} {$column_x < 1.5 + $shift} {set column_x [expr {$column_x + 0.96}]} {
        at via1 [expr {$column_x - 0.13}] -2.1 [expr {$column_x + 0.13}] -0.6
    }
    at m2 [- -1.15 $shift] -2.2 [+ 1.15 $shift] -0.5
    foreach side {1 -1} {
        at m1 [- -1.615 $shift] [expr {$side * (3.13 + $ring)}] [+ 1.615 $shift] [expr {$side * (3.44 + $ring)}]
        at mcon [- -1.0 $shift] [expr {$side * (3.2 + $ring)}] [+ 1.0 $shift] [expr {$side * (3.37 + $ring)}]
    }
}

# Draw a deep n-well stripe with its n-well ring, tapped on metal1 along the top
proc well_stripe {x1 y1 x2 y2} {
    rect dnwell $x1 $y1 $x2 $y2
    foreach {left bottom right top} [list $x1 $y1 $x2 [+ $y1 1] $x1 [- $y2 1] $x2 $y2 $x1 $y1 [+ $x1 1] $y2 [- $x2 1] $y1 $x2 $y2] {
        rect nwell [- $left 0.5] [- $bottom 0.5] [+ $right 0.5] [+ $top 0.5]
    }
    foreach {left bottom right top} [list $x1 $y1 $x2 [+ $y1 1.2] $x1 [- $y2 1.2] $x2 $y2 $x1 $y1 [+ $x1 1.2] $y2 [- $x2 1.2] $y1 $x2 $y2] {
        rect nsd [+ $left 0.2] [+ $bottom 0.2] [- $right 0.2] [- $top 0.2]
        rect li [+ $left 0.2] [+ $bottom 0.2] [- $right 0.2] [- $top 0.2]
    }
    rect nsc [+ $x1 0.43] [- $y2 0.97] [- $x2 0.43] [- $y2 0.43]
    rect mcon [+ $x1 0.43] [- $y2 0.97] [- $x2 0.43] [- $y2 0.43]
    rect m1 [+ $x1 0.2] [- $y2 1.0] [- $x2 0.2] [- $y2 0.2]
}

# Draw a substrate tap ring around a box and name it
proc substrate_ring {x1 y1 x2 y2 name} {
    foreach {left bottom right top} [list $x1 $y1 $x2 [+ $y1 0.8] $x1 [- $y2 0.8] $x2 $y2 $x1 $y1 [+ $x1 0.8] $y2 [- $x2 0.8] $y1 $x2 $y2] {
        rect psd $left $bottom $right $top
        rect li $left $bottom $right $top
        rect m1 $left $bottom $right $top
        rect psc [+ $left 0.23] [+ $bottom 0.23] [- $right 0.23] [- $top 0.23]
        rect mcon [+ $left 0.23] [+ $bottom 0.23] [- $right 0.23] [- $top 0.23]
    }
    tag $name m1 $x1 $y1 $x2 [+ $y1 0.8]
}

proc bank {cell size top source fixed ground fingers feed} {
    global plan out switch_x switch_y spent shift
    puts "Drawing $cell"
    load $cell

    # Drop the cells of the bank written before, because Magic loses the
    # resistor implant (rpm) when it writes a cell a second time.
    foreach old $spent { cellname delete $old }

    set shift [expr {($fingers - 4) * 0.24}]
    set mim_width [expr {$size + 1.86}]
    set mim_height [expr {$size + 0.4}]
    set fixed_width [expr {$fixed + 1.86}]
    set unit_pitch_x [expr {$mim_width + 6.2 + 2 * $shift}]
    set unit_pitch_y [expr {$mim_height + 6.0}]
    set array_top [expr {4 * $unit_pitch_y + $mim_height}]
    set array_x 5.5
    set array_right [expr {$array_x + 7 * $unit_pitch_x}]

    # Feed the source tracks from trunks at both ends of the array
    set trunk_x(SL) 1
    set trunk_x(SR) [expr {$array_right + 0.5}]
    set trunk_width(SL) 3
    set trunk_width(SR) 3
    set nets {N0 N1 N2 N3 G0 G1 G2 G3}
    foreach net $nets {
        set trunk_x($net) [expr {$array_right + 4 + [lsearch $nets $net]}]
        set trunk_width($net) 0.6
    }

    # Place units, straps and local wiring
    set stubs {}
    set spine [expr {$array_x + 3 * $unit_pitch_x - 0.65}]
    set strap_bottom -12.5
    for {set r 0} {$r < 5} {incr r} {
        set first {}
        set last {}
        for {set c 0} {$c < 7} {incr c} {
            set bit [lindex $plan($cell) [expr {4 - $r}] $c]
            set unit_x [expr {$array_x + $c * $unit_pitch_x}]
            set unit_y [expr {$r * $unit_pitch_y}]
            set switch_x [expr {$unit_x + $mim_width + 3.2 + $shift}]
            set switch_y [expr {$unit_y + $mim_height / 2.0}]
            device sky130_fd_pr__cap_mim_m3_1 C${r}_$c $unit_x $unit_y w $size l $size
            device sky130_fd_pr__nfet_01v8 M${r}_$c [expr {$switch_x - 1.795 - $shift}] [expr {$switch_y - 3.55}] \
                w 5 l 0.15 nf $fingers guard 1
            switch_wires

            # Strap the switch drain to the bottom plate
            at m3 [- -3.5 $shift] 0.55 [- -2.1 $shift] 2.15

            if {$bit eq "d"} {
                # Tie every dummy terminal to the ring tap
                at m2 [- -0.7 $shift] -2.2 [+ 1.6 $shift] 2.2
                at m2 [+ 1.3 $shift] 2.9 [+ 1.6 $shift] 3.45
                at via1 [+ 1.32 $shift] 3.16 [+ 1.58 $shift] 3.42
                rect m4 [expr {$unit_x + $size}] [expr {$switch_y - 1}] [expr {$unit_x + $mim_width - 0.3}] [expr {$switch_y + 1}]
                continue
            }
            lappend stubs [list $r N$bit [expr {$switch_x - 2.7 - $shift}] [expr {$switch_x - 2.1 - $shift}] [expr {$switch_y + 0.55}]]
            lappend stubs [list [expr {$r - 1}] S [expr {$switch_x - 0.9}] [expr {$switch_x + 0.9}] [expr {$switch_y - 0.55}]]
            lappend stubs [list [expr {$r - 1}] G$bit [expr {$switch_x + 1.25 + $shift}] [expr {$switch_x + 1.65 + $shift}] [expr {$switch_y - 1.27}]]
            at via2 -0.85 -2.1 0.85 -0.6
            at via2 [+ 1.31 $shift] -1.6 [+ 1.59 $shift] -1.32

            # Keep via4 off the plate, where Magic cannot stack it on the MIM contact
            rect m4 [expr {$unit_x - 1.3}] [expr {$switch_y - 1.5}] [expr {$unit_x + 1}] [expr {$switch_y + 1.5}]
            rect via4 [expr {$unit_x - 1.25}] [expr {$switch_y - 1.3}] [expr {$unit_x - 0.05}] [expr {$switch_y + 1.3}]
            if {$first eq ""} { set first [expr {$unit_x - 1.6}] }
            set last [expr {$unit_x + 0.5}]
        }

        # Join the top plates of the row on metal5
        if {$last ne ""} {
            rect m5 $first [expr {$switch_y - 1.5}] $last [expr {$switch_y + 1.5}]
            set plate_top [expr {$switch_y + 1.5}]
        }

        # Tie the ring taps of each column to the ground rails
        for {set c 0} {$c < 7} {incr c} {
            set column_x [expr {$array_x + $c * $unit_pitch_x + $mim_width + 3.2 + $shift}]
            set tie_bottom [expr {$r == 0 ? -0.5 : $switch_y - $unit_pitch_y + 3.44}]
            rect m1 [expr {$column_x - 0.3}] $tie_bottom [expr {$column_x + 0.3}] [expr {$switch_y - 3.13}]
            if {$r == 4} { rect m1 [expr {$column_x - 0.3}] [expr {$switch_y + 3.44}] [expr {$column_x + 0.3}] [expr {$array_top + 0.5}] }
        }
    }

    # Run channel tracks on metal2 with metal3 stubs
    # The source track sits below the gate tracks, so no gate stub crosses it
    # and it can be doubled on metal3. The inner-node track beside it, 0.8 um
    # off, is that of the bit with the most units, whose track is shortest for
    # each unit it serves, so that the coupling adds about the same off
    # capacitance to every unit and the bits keep their binary weights.
    for {set k 0} {$k < 4} {incr k} {
        set cursor [expr {$k * $unit_pitch_y + $mim_height + 0.1}]
        foreach net {N0 N1 N2 N3 S G3 G2 G1 G0} {
            set mine [lmap stub $stubs { expr {[lindex $stub 0] == $k && [lindex $stub 1] eq $net ? $stub : [continue]} }]
            if {$mine eq ""} continue
            set track_bottom $cursor

            # Keep the source track's metal3 1.2 um off the MIM bottom plates below
            if {$net eq "S"} { set track_bottom [expr {max($track_bottom + 0.4, $k * $unit_pitch_y + $mim_height + 1.5)}] }
            set track_top [expr {$track_bottom + ($net eq "S" ? 1.2 : 0.4)}]
            set cursor [expr {$track_top + 0.4}]
            if {$net eq "S"} {
                rect m2 $trunk_x(SL) $track_bottom [expr {$trunk_x(SR) + $trunk_width(SR)}] $track_top
                rect m3 $trunk_x(SL) $track_bottom [expr {$trunk_x(SR) + $trunk_width(SR)}] $track_top
                rect via2 [expr {$trunk_x(SL) + 0.06}] [expr {$track_bottom + 0.06}] [expr {$trunk_x(SR) + $trunk_width(SR) - 0.06}] [expr {$track_top - 0.06}]
                lappend span(SL) $track_bottom $track_top
                lappend span(SR) $track_bottom $track_top
            } else {
                set left [tcl::mathfunc::min $trunk_x($net) {*}[lmap stub $mine {lindex $stub 2}]]
                set right [tcl::mathfunc::max [expr {$trunk_x($net) + $trunk_width($net)}] {*}[lmap stub $mine {lindex $stub 3}]]
                rect m2 $left $track_bottom $right $track_top
                rect via2 [expr {$trunk_x($net) + 0.06}] [expr {$track_bottom + 0.06}] [expr {$trunk_x($net) + $trunk_width($net) - 0.06}] [expr {$track_top - 0.06}]
                lappend span($net) $track_bottom $track_top
            }
            foreach stub $mine {
                lassign $stub - - x1 x2 stub_end
                rect m3 $x1 [expr {min($stub_end, $track_bottom)}] $x2 [expr {max($stub_end, $track_top)}]
                rect via2 [expr {$x1 + 0.06}] [expr {$track_bottom + 0.06}] [expr {$x2 - 0.06}] [expr {$track_top - 0.06}]
            }
        }
    }

    # Draw the hold and gate-feed resistors, snaked
    # A snake's l includes its end contacts, so l is set for an extracted
    # length of 165 and 21 um.
    set resistor_x [expr {$trunk_x(G3) + 3}]
    set resistor_y 6.3
    for {set i 0} {$i < 8} {incr i} {
        set net [lindex $nets $i]
        lassign [lindex {{RH 3.67 33.73 5} {RG 2.01 8.3 3}} [expr {$i / 4}]] kind width height folds

        # Wire a gate line straight to its code pin where the bank has no feed
        if {$i >= 4 && !$feed} {
            set end_x $resistor_x
            set end_y [expr {$resistor_y + $height}]
            rect m1 $resistor_x $resistor_y [expr {$resistor_x + 0.35}] [expr {$end_y + 0.9}]
        } else {
            device sky130_fd_pr__res_high_po_0p35 $kind[expr {$i % 4}] $resistor_x $resistor_y \
                l $height snake 1 nx $folds guard 0
            set end_x [expr {$resistor_x + $width - 0.35}]
            set end_y [expr {$resistor_y + $height}]
            rect mcon [expr {$resistor_x + 0.08}] [expr {$resistor_y + 0.15}] [expr {$resistor_x + 0.27}] [expr {$resistor_y + 2.01}]
            rect mcon [expr {$end_x + 0.08}] [expr {$end_y - 2.01}] [expr {$end_x + 0.27}] [expr {$end_y - 0.15}]
            rect m1 $end_x [expr {$end_y - 2.11}] [expr {$end_x + 0.35}] [expr {$end_y + 0.9}]
        }

        # Link the lower end to its trunk, one level per resistor
        set link_y [expr {0.5 + (7 - $i) * 0.7}]
        rect m1 $resistor_x $link_y [expr {$resistor_x + 0.35}] [expr {$resistor_y + 2.11}]
        rect m1 $trunk_x($net) $link_y [expr {$resistor_x + 0.35}] [expr {$link_y + 0.35}]
        rect m2 [expr {$trunk_x($net) + 0.1}] [expr {$link_y - 0.03}] [expr {$trunk_x($net) + 0.5}] [expr {$link_y + 0.38}]
        foreach via {via1 via2} {
            rect $via [expr {$trunk_x($net) + 0.15}] [expr {$link_y + 0.025}] [expr {$trunk_x($net) + 0.45}] [expr {$link_y + 0.325}]
        }
        lappend span($net) [expr {$link_y - 0.1}]

        if {$i == 0} { set hold $end_x }
        if {$i == 3} {
            rect m1 $hold [expr {$end_y + 0.5}] [expr {$end_x + 0.35}] [expr {$end_y + 0.9}]
            tag VHOLD m1 $hold [expr {$end_y + 0.5}] [expr {$end_x + 0.35}] [expr {$end_y + 0.9}]
        }
        if {$i >= 4} { tag CODE[expr {$i - 4}] m1 $end_x [expr {$end_y + 0.3}] [expr {$end_x + 0.35}] [expr {$end_y + 0.9}] }
        set resistor_x [expr {$resistor_x + $width + 1.5}]
    }

    # Place the fixed MIM under the source strap, at the middle of the array,
    # where both of its plates reach the bank's ports in a few squares: the
    # bottom plate joins the strap on metal3 across its whole width, and the top
    # plate joins the spine on metal5 through via4 below it.
    set fixed_x [expr {$spine - $fixed_width / 2.0}]
    set fixed_y [expr {$strap_bottom - 1.0 - ($fixed + 0.4)}]
    device sky130_fd_pr__cap_mim_m3_1 CF $fixed_x $fixed_y w $fixed l $fixed
    rect m3 [+ $fixed_x 0.2] [expr {$fixed_y + $fixed}] [expr {$fixed_x + $fixed_width - 0.2}] [+ $strap_bottom 0.5]
    rect m4 [+ $fixed_x 1] [- $fixed_y 2.5] [expr {$fixed_x + $fixed - 1}] [+ $fixed_y 1]
    rect via4 [+ $fixed_x 1.2] [- $fixed_y 2.3] [expr {$fixed_x + $fixed - 1.2}] [- $fixed_y 1.1]
    rect m5 [+ $fixed_x 1] [- $fixed_y 2.5] [expr {$fixed_x + $fixed - 1}] [- $fixed_y 0.5]

    # Join the rows on metal5 through a 10 um spine at the middle column, which
    # runs down over the strap to the fixed MIM, and name the top plates there
    rect m5 [- $spine 5] [- $fixed_y 2.5] [+ $spine 5] $plate_top
    tag $top m5 [- $spine 5] [- $fixed_y 2.5] [+ $spine 5] [- $fixed_y 0.5]

    # Run the ground rails and land a grounded source trunk on the lower one
    # A bank whose switch sources are its ground is named at the strap alone,
    # where its current leaves the cell.
    rect m1 $trunk_x(SL) -1.5 $array_right -0.5
    rect m1 [expr {$array_x - 0.5}] [expr {$array_top + 0.5}] $array_right [expr {$array_top + 1.5}]
    if {$source ne $ground} { tag $ground m1 [expr {$array_x - 0.5}] -1.5 $array_right -0.5 }
    if {$source eq $ground} {
        rect m2 $trunk_x(SL) -1.5 [expr {$trunk_x(SL) + $trunk_width(SL)}] -0.5
        foreach via {via1 via2} { rect $via [expr {$trunk_x(SL) + 0.2}] -1.4 [expr {$trunk_x(SL) + $trunk_width(SL) - 0.2}] -0.6 }
    }

    # Join both source trunks under the array on a 10 um strap of metal3 and
    # metal4, and name the source at its middle
    set strap_right [expr {$trunk_x(SR) + $trunk_width(SR)}]
    rect m3 $trunk_x(SL) $strap_bottom $strap_right -2.5
    rect m4 $trunk_x(SL) $strap_bottom $strap_right -2.5
    rect via3 [expr {$trunk_x(SL) + 0.1}] [+ $strap_bottom 0.1] [expr {$strap_right - 0.1}] -2.6
    lappend span(SL) $strap_bottom
    lappend span(SR) $strap_bottom
    tag $source m3 [- $spine 1] $strap_bottom [+ $spine 1] -2.5

    # Draw the trunks on metal3, the left one doubled on metal2
    foreach net [concat $nets SL SR] {
        set trunk_bottom [tcl::mathfunc::min {*}$span($net)]
        set trunk_top [tcl::mathfunc::max {*}$span($net)]
        rect m3 $trunk_x($net) $trunk_bottom [expr {$trunk_x($net) + $trunk_width($net)}] $trunk_top
        if {$net ni {SL SR} && ($feed || ![string match G* $net])} {
            tag $net m3 $trunk_x($net) $trunk_bottom [expr {$trunk_x($net) + $trunk_width($net)}] [expr {$trunk_bottom + 1}] 0
        }
    }
    rect m2 $trunk_x(SL) [expr {-1.5 + 1.0}] [expr {$trunk_x(SL) + $trunk_width(SL)}] [tcl::mathfunc::max {*}$span(SL)]
    rect via2 [expr {$trunk_x(SL) + 0.1}] [expr {-1.5 + 1.1}] [expr {$trunk_x(SL) + $trunk_width(SL) - 0.1}] [expr {[tcl::mathfunc::max {*}$span(SL)] - 0.1}]

    # Isolate the switches of a bank on its own ground
    # Each switch column sits in a deep n-well stripe tied to VDD, so that the
    # stripes' junction capacitance to the substrate stays small.
    if {$ground ne "VSS"} {
        set well_bottom -1.0
        set well_top [expr {$array_top + 2.7}]
        set edge [expr {3.8 + $shift}]
        for {set c 0} {$c < 7} {incr c} {
            set column_x [expr {$array_x + $c * $unit_pitch_x + $mim_width + 3.2 + $shift}]
            well_stripe [- $column_x $edge] $well_bottom [+ $column_x $edge] $well_top
        }
        set well_left [expr {$array_x + $mim_width - 0.6}]
        rect m1 [+ $well_left 0.2] [- $well_top 1.0] [expr {$hold + 0.35}] [- $well_top 0.2]
        tag VDD m1 [- $hold 2] [- $well_top 1.0] [expr {$hold + 0.35}] [- $well_top 0.2]

        # Decouple VDD to the bank's ground above the array
        # The drain tank's current that reaches VDD through RL then returns on
        # VSSD rather than through VSS.
        set decap_y [expr {$well_top + 4.0}]
        for {set k 0} {$k < 6} {incr k} {
            set decap_x [expr {$k * 33.5}]
            device sky130_fd_pr__cap_mim_m3_1 CD$k $decap_x $decap_y w 30 l 30
            rect m4 [+ $decap_x 10] [- $decap_y 2.0] [+ $decap_x 20] [+ $decap_y 1]
            if {$k > 0} { rect m3 [- $decap_x 2] [+ $decap_y 5] [+ $decap_x 0.5] [+ $decap_y 25] }
        }
        rect m4 10 [- $decap_y 3.0] [expr {5 * 33.5 + 20}] [- $decap_y 1.5]
        rect m3 [+ $well_left 0.2] [- $well_top 1.0] [+ $well_left 1.4] [- $decap_y 1.5]
        rect via1 [+ $well_left 0.35] [- $well_top 0.9] [+ $well_left 1.25] [- $well_top 0.3]
        rect m2 [+ $well_left 0.2] [- $well_top 1.0] [+ $well_left 1.4] [- $well_top 0.2]
        rect via2 [+ $well_left 0.35] [- $well_top 0.9] [+ $well_left 1.25] [- $well_top 0.3]
        rect via3 [+ $well_left 0.35] [- $decap_y 2.85] [+ $well_left 1.25] [- $decap_y 1.65]
        rect m3 $trunk_x(SL) [tcl::mathfunc::max {*}$span(SL)] [expr {$trunk_x(SL) + $trunk_width(SL)}] [+ $decap_y 3]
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
bank syltune_gsbank 8.07 GATE SRC 17.4 VSS 6 1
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
set switch_x [expr {$last + 29.86 + 3.2 + $shift}]
set switch_y 14.2
device sky130_fd_pr__nfet_01v8 SB [expr {$switch_x - 1.795 - $shift}] [expr {$switch_y - 3.55}] \
    w 5 l 0.15 nf 24 guard 1
switch_wires
at m3 [- -3.5 $shift] 0.55 [- -2.1 $shift] 2.15

# Run the source down to the VSS rail on wide metal3
at via2 [- -1.05 $shift] -2.1 [+ 1.05 $shift] -0.6
set source [list [expr {$switch_x - 1.15 - $shift}] [expr {$switch_x + 1.15 + $shift}]]
rect m3 [lindex $source 0] -45.5 [lindex $source 1] [- $switch_y 0.5]
rect via2 [+ [lindex $source 0] 0.15] -45.4 [- [lindex $source 1] 0.15] -44.6

# Feed the switch gate from the 21 kohm snake on its right
set feed [expr {$switch_x + 10.9}]
lassign [snake RGB $feed 6.9 8.3 3] end top
at m2 [+ 1.3 $shift] -0.3 [expr {$end + 0.35 - $switch_x}] 0.3
rect m1 $end [- $top 2.11] [+ $end 0.35] [+ $top 0.5]
rect via1 [+ $end 0.045] [- $switch_y 0.13] [+ $end 0.305] [+ $switch_y 0.13]
tag GB m2 [+ $switch_x 7] [- $switch_y 0.3] [+ $switch_x 8] [+ $switch_y 0.3] 0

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
rect m2 0 -43.5 [+ $switch_x 7] -42.5
rect m2 0 -45.5 [+ $switch_x 7] -44.5
tag VDD m2 0 -43.5 2 -42.5
tag VSS m2 0 -45.5 2 -44.5

# Tie the switch's ring to VSS
riser [+ $switch_x 5.6] [- $switch_y 3.13] -45.5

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
set inverter_y -20.0
single sky130_fd_pr__nfet_01v8 MIN 104.0 $inverter_y 1 -1
single sky130_fd_pr__pfet_01v8 MIP 108.0 $inverter_y 2 1
rect m1 104.105 [- $inverter_y 0.15] 107.895 [+ $inverter_y 0.15]
rect m1 105.8 [- $inverter_y 0.25] 106.2 [+ $inverter_y 0.25]
rect via1 105.87 [- $inverter_y 0.13] 106.13 [+ $inverter_y 0.13]
rect m2 105.8 -24.5 106.2 [+ $inverter_y 0.25]
riser 102.4 $inverter_y -45.5
riser 109.3 $inverter_y -43.5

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
set switch_x 122.0
set switch_y -20.0
set shift 0
device sky130_fd_pr__pfet_01v8 MPC [- $switch_x 1.795] [- $switch_y 3.595] w 5 l 0.15 nf 4 guard 1
switch_wires 0.045
at via2 -0.85 -2.1 0.85 -0.6
at m3 -0.9 [- $bottom $switch_y] 0.9 -0.5
tag VCAS m3 [- $switch_x 0.9] $bottom [+ $switch_x 0.9] [+ $bottom 1]
at m3 -3.5 [- $bottom $switch_y] -2.1 2.15
tag VCAS2 m3 [- $switch_x 3.5] $bottom [- $switch_x 2.1] [+ $bottom 1]
riser [- $switch_x 1.6] [- $switch_y 3.175] -43.5

# Pull VCAS2 down with the small nfet left of the switch
single sky130_fd_pr__nfet_01v8 MNC [- $switch_x 8.0] [+ $switch_y 1.35] 1 -1
at m2 -6.9 0.5 -3.5 2.2
at m1 -6.8 1.1 -6.34 1.6
at via1 -6.7 1.22 -6.44 1.48
riser [- $switch_x 9.6] [+ $switch_y 1.35] -45.5

# Run RXB on metal2 under the devices to both gates and the gate feed
rect m2 105.8 -24.5 [+ $feed 0.35] -23.9
rect m1 [- $switch_x 8.145] -24.5 [- $switch_x 7.855] [+ $switch_y 0.69]
rect via1 [- $switch_x 8.13] -24.35 [- $switch_x 7.87] -24.05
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
set switch_x $mirror
set switch_y $level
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

# Find column k and finger k of a device with count real fingers and two dummies
proc column {center_x count k} {expr {$center_x + ($k - $count / 2 - 1) * 0.48}}
proc finger {center_x count k} {+ [column $center_x $count $k] 0.24}

# Wire the fingers of a device centred at center_x center_y
proc fingers {center_x center_y count odd_low} {
    set first [finger $center_x $count 1]
    set second [finger $center_x $count 2]
    set before_last [finger $center_x $count [- $count 1]]
    set last [finger $center_x $count $count]

    # Bar the poly at both ends
    # At l = 0.15 the generator contacts each finger at one end only, alternating,
    # so these bars give every real finger a contact row at both ends.
    rect poly [- $first 0.165] [+ $center_y 2.61] [+ $last 0.075] [+ $center_y 2.94]
    rect poly [- $first 0.075] [- $center_y 2.94] [+ $last 0.165] [- $center_y 2.61]

    # Strap the gate contacts on m1
    rect m1 [- $first 0.145] [+ $center_y 2.66] [+ $before_last 0.145] [+ $center_y 3.7]
    rect via1 $first [+ $center_y 2.75] $before_last [+ $center_y 3.61]
    rect m1 [- $second 0.145] [- $center_y 3.7] [+ $last 0.145] [- $center_y 2.66]
    rect via1 $second [- $center_y 3.61] $last [- $center_y 2.75]

    # Tie each dummy's gate to its two columns
    rect m1 [- [column $center_x $count 0] 0.13] [- $center_y 2.89] [+ [column $center_x $count 1] 0.13] [- $center_y 2.3]
    rect m1 [- [column $center_x $count [+ $count 1]] 0.13] [+ $center_y 2.3] [+ [column $center_x $count [+ $count 2]] 0.13] [+ $center_y 2.89]

    # Drop vias on the columns, odd ones to the lower strap if odd_low
    for {set k 1} {$k <= $count + 1} {incr k} {
        set x [column $center_x $count $k]
        set y [expr {($k % 2 == 1) == $odd_low ? $center_y - 2.3 : $center_y + 0.3}]
        rect via1 [- $x 0.13] $y [+ $x 0.13] [+ $y 2.0]
    }
}

# Start the core
puts "Drawing syltune_core"
load syltune_core

# Set the core floorplan, the centres of M1, M2 and RL
set row_y -85.0
set input_x -49.8
set cascode_x -26.1
set load_x -13.0
set load_y -89.0

# Place the capacitor arrays
device sky130_fd_pr__cap_mim_m3_1 cb -65.52 -79.0 w 30 l 30 nx 4 ny 5
device sky130_fd_pr__cap_mim_m3_1 cv 0.6 -114.4 w 30 l 30 nx 2 ny 1

# Place the transistors, sharing one guard-ring side
device sky130_fd_pr__nfet_01v8 m1 [- $input_x 15.715] [- $row_y 3.55] w 5 l 0.15 nf 62
device sky130_fd_pr__nfet_01v8 m2 [- $cascode_x 8.515] [- $row_y 3.55] w 5 l 0.15 nf 32 viagr 100

# Place the load
device sky130_fd_pr__res_high_po_2p85 rl [- $load_x 2.255] [- $load_y 4.41] l 3 viagl 100 viagr 100

# Wire the fingers
fingers $input_x $row_y 60 1
fingers $cascode_x $row_y 30 0
puts "wired the fingers"

# Strap SRC, D1 and OUT
rect m2 [- [column $input_x 60 1] 0.16] [- $row_y 2.4] [+ [column $input_x 60 61] 0.16] [- $row_y 0.2]
rect m2 [- [column $input_x 60 2] 0.16] [+ $row_y 0.2] [+ [column $cascode_x 30 31] 0.16] [+ $row_y 2.4]
rect m2 [- [column $cascode_x 30 2] 0.16] [- $row_y 2.4] [+ $load_x 1.4] [- $row_y 0.2]
rect via1 [- $load_x 1.2] [- $row_y 2.3] [+ $load_x 1.2] [- $row_y 0.6]

# Stack M1's gate bars up to m3, joined at both ends
set gate_left [- [column $input_x 60 0] 0.52]
set gate_right [+ [column $input_x 60 62] 0.12]
foreach y [list [+ $row_y 2.66] [- $row_y 3.7]] {
    rect m2 $gate_left $y $gate_right [+ $y 1.04]
    rect via2 [+ $gate_left 0.1] [+ $y 0.09] [+ $gate_left 0.8] [+ $y 0.95]
    rect via2 [- $gate_right 0.8] [+ $y 0.09] [- $gate_right 0.1] [+ $y 0.95]
}
rect m3 $gate_left [+ $row_y 2.66] $gate_right [+ $row_y 3.7]
rect m3 $gate_left [- $row_y 3.7] [+ $gate_left 0.9] [+ $row_y 3.7]

# Join the right ends on metal4, which leaves metal3 free for D1 between M1 and M2
rect m3 [- $gate_right 0.9] [- $row_y 3.7] $gate_right [- $row_y 2.66]
foreach y [list [- $row_y 3.7] [+ $row_y 2.66]] {
    rect via3 [- $gate_right 0.8] [+ $y 0.2] [- $gate_right 0.1] [+ $y 0.84]
}
rect m4 [- $gate_right 0.9] [- $row_y 3.7] $gate_right [+ $row_y 3.7]
rect via2 [+ $gate_left 1.2] [+ $row_y 2.75] [- $gate_right 1.2] [+ $row_y 3.61]
rect via3 [+ $gate_left 1.2] [+ $row_y 2.75] [- $gate_right 1.2] [+ $row_y 3.61]

# Run GATE along the foot of CB and out to the left edge
rect m4 -65.52 -83.0 65.52 -80.0
tag GATE m4 -65.52 -83.0 65.52 -80.0
for {set k 0} {$k < 4} {incr k} {
    rect m4 [+ -34.18 [* 33.06 $k]] -80.0 [+ -33.66 [* 33.06 $k]] -79.0
}

# Run RFIN along the head of CB
rect m4 -65.52 80.0 65.52 83.0
tag RFIN m4 -65.52 80.0 65.52 83.0
for {set k 0} {$k < 4} {incr k} {
    rect m4 [+ -50.58 [* 33.06 $k]] 79.0 [+ -50.06 [* 33.06 $k]] 80.0
}

# Bring SRC to the bottom edge on wide m3
rect via2 [+ [column $input_x 60 4] 0.06] [- $row_y 2.3] [- [column $input_x 60 58] 0.06] [- $row_y 0.3]
rect m3 [column $input_x 60 4] -92.0 [column $input_x 60 58] [- $row_y 0.2]
rect m3 -56.0 -117.4 -43.6 -92.0
tag SRC m3 -56.0 -117.4 -43.6 -92.0

# Join M2's gate bars at the right end and bring VCAS2 to the bottom edge
foreach y [list [+ $row_y 2.66] [- $row_y 3.7]] {
    rect m2 -33.3 $y -16.9 [+ $y 1.04]
    rect via2 -17.7 [+ $y 0.09] -17.0 [+ $y 0.95]
}
rect m3 -17.8 -115.4 -16.9 [+ $row_y 3.7]
rect m3 -17.8 -117.4 -16.9 -115.4
tag VCAS2 m3 -17.8 -117.4 -16.9 -115.4

# Run VCAS from the bottom edge to CV
rect m4 -15.4 -117.4 63.6 -115.4
tag VCAS m4 -15.4 -117.4 63.6 -115.4
rect m4 10.0 -115.4 20.0 -113.9
rect m4 44.0 -115.4 54.0 -113.9

# Tie the guard rings and CV's bottom plates to VSS
rect m1 -17.965 -87.8 -14.875 -86.8
rect m1 -11.125 -92.0 -8.5 -90.0
rect via1 -9.8 -91.8 -8.7 -90.2
rect via2 -9.8 -91.8 -8.7 -90.2
rect m3 -10.0 -92.0 1.6 -90.0
rect m3 32.4 -110.0 33.7 -88.0
rect m3 -8.0 -117.4 -5.0 -90.0
tag VSS m3 -8.0 -117.4 -5.0 -90.0

# Bring VDD down from the load
rect via1 [- $load_x 1.2] [- $load_y 3.3] [+ $load_x 1.2] [- $load_y 1.7]
rect m2 [- $load_x 1.4] -117.4 [+ $load_x 1.4] [- $load_y 1.5]
tag VDD m2 [- $load_x 1.4] -117.4 [+ $load_x 1.4] [- $load_y 1.5]

# Stitch metal3 over the D1 and OUT straps, which carry the whole drain current
# OUT's metal3 stops short of VCAS2, so the pin sits on it there.
set inner_strap [list [- [column $input_x 60 2] 0.16] [+ $row_y 0.2] [+ [column $cascode_x 30 31] 0.16] [+ $row_y 2.3]]
set out_strap [list [- [column $cascode_x 30 2] 0.16] [- $row_y 2.3] -18.2 [- $row_y 0.2]]
foreach strap [list $inner_strap $out_strap] {
    lassign $strap x1 y1 x2 y2
    rect m3 $x1 $y1 $x2 $y2
    rect via2 [+ $x1 0.1] [+ $y1 0.1] [- $x2 0.1] [- $y2 0.1]
}

# Label the inner node and the output
# D1 is an inner node that the benches probe, so it stays a plain label and no pin.
rect m2 -30.0 [+ $row_y 0.2] -28.0 [+ $row_y 2.4]
tag D1 m2 -30.0 [+ $row_y 0.2] -28.0 [+ $row_y 2.4] 0
rect m3 -20.2 [- $row_y 2.3] -18.2 [- $row_y 0.2]
tag OUT m3 -20.2 [- $row_y 2.3] -18.2 [- $row_y 0.2]

# Number the ports in the order of the schematic's subckt line
# Magic numbers ports in the order they are made, which here is the drawing order.
set index 1
foreach name {RFIN GATE SRC OUT VCAS VCAS2 VDD VSS} {
    port $name index $index
    incr index
}

# Write the core
select top cell
gds write $out/syltune_core.gds
puts "wrote $out/syltune_core.gds"

# Draw the macro
# Start from the written leaves, so that the macro holds exactly what each
# leaf's own checks saw.
puts "Drawing syltune_lna"
foreach old [cellname list allcells] { if {$old ne "(UNNAMED)"} { catch {cellname delete $old} } }
foreach cell {syltune_core syltune_gsbank syltune_dbank syltune_bias syltune_blank} { gds read $out/$cell.gds }
foreach cell {syltune_core syltune_gsbank syltune_dbank syltune_bias syltune_blank} {
    load $cell
    select top cell
    set frame($cell) [lmap v [box values] {expr {$v / 200.0}}]
}
load syltune_lna
box values 0 0 0 0

# Place a leaf with its bounding box's lower left at x y
# The orientations: N as drawn, S turned half round, FN mirrored left to
# right, W turned a quarter counter-clockwise, T mirrored about the diagonal.
proc leaf {cell name x y orient} {
    global frame placed
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    switch $orient {
        S { clockwise 180 }
        FN { sideways }
        W { clockwise 270 }
        T { clockwise 90; upsidedown }
    }
    select cell $name
    move to [um $x] [um $y]
    select clear
    set placed($name) [list $cell $x $y $orient]
}

# Map a point of a leaf's own drawing to the macro
proc spot {name fx fy} {
    global frame placed
    lassign $placed($name) cell x y orient
    lassign $frame($cell) x1 y1 x2 y2
    switch $orient {
        N { list [expr {$x + $fx - $x1}] [expr {$y + $fy - $y1}] }
        S { list [expr {$x + $x2 - $fx}] [expr {$y + $y2 - $fy}] }
        FN { list [expr {$x + $x2 - $fx}] [expr {$y + $fy - $y1}] }
        W { list [expr {$x + $y2 - $fy}] [expr {$y + $fx - $x1}] }
        T { list [expr {$x + $fy - $y1}] [expr {$y + $fx - $x1}] }
    }
}

# Place the leaves
# The blank block runs along the bottom with its GATE bar on the macro's
# lower edge and its pins facing the row above; the gate-source bank sits
# left of the core with its source strap and gate spine facing it, and the
# drain bank right of the core with its top-plate spine facing the core's
# output.
set gap 14.0
leaf syltune_blank blank 0 0 S
set row [expr {78.2 + $gap}]
leaf syltune_gsbank gsbank 0 $row W
set core_x [expr {102.65 + 6.0}]
leaf syltune_core core $core_x $row N
set drain_x [expr {$core_x + 131.04 + 6.0}]
leaf syltune_dbank dbank $drain_x $row T
leaf syltune_bias bias 330.0 36.0 FN
set right [expr {$drain_x + 134.06 + 4.0}]
set top [expr {$row + 203.62 + 11.0}]
puts "syltune_lna outline [format %.2f $right] x [format %.2f $top] um"

# Lay the channel's tracks under the core row, each net at its own height
set track(cascode) 78.6
set track(enable) 80.0
set track(ground) 81.6
set track(vcas) 83.2
set track(supply) 85.0
set track(hold) 90.6

# Run the source from the core's pad along the channel under the core row to
# the bank's strap and out to the left edge, on metal3 and metal4 together
lassign [spot core -56.0 -117.4] source_left
lassign [spot core -43.6 -117.4] source_right
set source_bottom [- $row 7.0]
foreach layer {m3 m4} { rect $layer 70.35 $source_bottom $source_right [- $row 1.0] }
rect via3 70.55 [+ $source_bottom 0.2] [- $source_right 0.2] [- $row 1.2]
rect m4 0 [- $row 4.0] 70.35 [- $row 1.0]
rect m3 $source_left $source_bottom $source_right [+ $row 0.5]
rect m3 70.35 $source_bottom 80.35 [+ $row 0.5]
rect m4 70.35 $source_bottom 80.35 [+ $row 0.5]
tag SRC m4 0 [- $row 4.0] 2 [- $row 1.0]

# Join GATE on metal5: the core's bar, the bank's spine and the blank bar
lassign [spot core -65.52 -83.0] gate_x gate_bottom
lassign [spot gsbank 51.12 -32.8] spine_right spine_bottom
lassign [spot gsbank 61.12 -34.8] - spine_top
set gate_right [+ $gate_x 10.0]
rect m5 $gate_x 0 [+ $gate_x 5.0] $spine_top
rect m5 $gate_x $row $gate_right $spine_top
rect m5 [- $spine_right 2.0] $spine_bottom $gate_right $spine_top
rect via4 [+ $gate_x 0.5] [+ $gate_bottom 0.3] [- $gate_right 0.5] [+ $gate_bottom 2.7]
rect via4 [+ $gate_x 0.5] 0.3 [+ $gate_x 4.5] 1.7

# Take OUT down from the core's strap on metal5, along under the core's
# cascode decoupling, up the gap to the drain bank's spine and through it to
# the right edge
# The route keeps 2.5 um of width and 10 um of distance from the core's GATE
# bar, which it would otherwise couple to OUT.
lassign [spot core -20.2 -87.3] out_x out_y
set out_bottom [- $out_y 8.5]
set out_top [+ $out_bottom 2.5]
rect via3 $out_x $out_y [+ $out_x 2.0] [+ $out_y 2.1]
rect m4 $out_x $out_bottom [+ $out_x 2.0] [+ $out_y 2.1]
rect via4 [+ $out_x 0.4] [+ $out_bottom 0.4] [+ $out_x 1.6] [- $out_top 0.4]
set gap_x [- $drain_x 2.7]
rect m5 $out_x $out_bottom [+ $gap_x 2.5] $out_top
lassign [spot dbank 53.85 -23.93] - spine_low
set out_pin [+ $spine_low 3.75]
rect m5 $gap_x $out_bottom [+ $gap_x 2.5] [+ $spine_low 10.0]
rect m5 $gap_x $spine_low [+ $drain_x 3.0] [+ $spine_low 10.0]
lassign [spot dbank 0 50.0] spine_end
rect m5 [- $spine_end 1.0] $out_pin $right [+ $out_pin 2.5]
tag OUT m5 [- $right 2.0] $out_pin $right [+ $out_pin 2.5]

# Bring VSSD from the drain bank's strap to the top edge on metal5
lassign [spot dbank 120 -12.5] vssd_x vssd_y
rect via4 [+ $vssd_x 0.5] [+ $vssd_y 0.5] [+ $vssd_x 9.5] [+ $vssd_y 9.5]
rect m5 $vssd_x $vssd_y [+ $vssd_x 10.0] $top
tag VSSD m5 $vssd_x [- $top 2.0] [+ $vssd_x 10.0] $top

# Run RFIN from the core's top bar to the left edge
lassign [spot core -65.52 80.0] rfin_x rfin_y
rect m4 0 [- $rfin_y 2.0] [- $rfin_x 0.3] [+ $rfin_y 3.0]
rect m4 [- $rfin_x 0.5] $rfin_y [+ $rfin_x 1.0] [+ $rfin_y 3.0]
tag RFIN m4 0 [- $rfin_y 2.0] 2.0 [+ $rfin_y 3.0]

# Run VHOLD and the code lines along the top edge
# VHOLD sits lowest on metal4, so that the code pins rise past no other track.
set hold_track [+ $row 203.62 0.7]
rect m4 0.5 $hold_track [- $right 1.25] [+ $hold_track 1.2]
set track_bottom [+ $hold_track 2.0]
for {set k 0} {$k < 4} {incr k} {
    set y [expr {$track_bottom + 1.6 * $k}]
    set pin_x [expr {10.0 + 8.0 * $k}]

    # Gate-source bank: from the stub's free end leftwards, then up
    lassign [spot gsbank [expr {161.47 + 3.51 * $k}] 15.5] stub_x stub_y
    set gs_x [expr {46.0 - 1.4 * $k}]
    rect m1 $gs_x [- $stub_y 0.075] [+ $stub_x 0.5] [+ $stub_y 0.425]
    rect via1 $gs_x [- $stub_y 0.075] [+ $gs_x 0.5] [+ $stub_y 0.425]
    rect m2 $gs_x [- $stub_y 0.075] [+ $gs_x 0.5] [+ $y 0.8]
    rect via2 $gs_x $y [+ $gs_x 0.5] [+ $y 0.8]

    # Drain bank: from the stub's end rightwards, then up
    lassign [spot dbank [expr {166.18 + 3.51 * $k}] 15.5] stub_x stub_y
    set drain_code_x [expr {287.0 + 1.4 * $k}]
    rect m1 [- $stub_x 0.5] [- $stub_y 0.075] [+ $drain_code_x 0.5] [+ $stub_y 0.425]
    rect via1 $drain_code_x [- $stub_y 0.075] [+ $drain_code_x 0.5] [+ $stub_y 0.425]
    rect m2 $drain_code_x [- $stub_y 0.075] [+ $drain_code_x 0.5] [+ $y 0.8]
    rect via2 $drain_code_x $y [+ $drain_code_x 0.5] [+ $y 0.8]

    # Track and pin
    rect m3 $pin_x $y [+ $drain_code_x 0.5] [+ $y 0.8]
    rect via3 $pin_x $y [+ $pin_x 1.0] [+ $y 0.8]
    rect m4 $pin_x $y [+ $pin_x 1.0] $top
    tag CODE$k m4 $pin_x [- $top 1.0] [+ $pin_x 1.0] $top
}

# Tap the gate-source bank's VHOLD on the left edge
lassign [spot gsbank 150.0 40.93] hold_x hold_y
rect m1 0.5 $hold_y [+ $hold_x 0.4] [+ $hold_y 0.5]
rect via1 0.5 $hold_y 1.5 [+ $hold_y 0.5]
rect m2 0.5 $hold_y 1.5 [+ $hold_track 1.2]
rect via2 0.5 $hold_track 1.5 [+ $hold_track 1.2]
rect m3 0.5 $hold_track 1.5 [+ $hold_track 1.2]
rect via3 0.5 $hold_track 1.5 [+ $hold_track 1.2]

# Tap the drain bank's VHOLD and run it down the right edge to the blank block
lassign [spot dbank 155.6 40.53] hold_x hold_y
set edge_x [- $right 2.25]
rect via1 $hold_x $hold_y [+ $hold_x 0.4] [+ $hold_y 0.5]
rect m2 $hold_x $hold_y [+ $edge_x 1.0] [+ $hold_y 0.5]
rect m2 $edge_x $track(hold) [+ $edge_x 1.0] [+ $hold_track 1.2]
foreach layer {via2 m3 via3} { rect $layer $edge_x $hold_track [+ $edge_x 1.0] [+ $hold_track 1.2] }
rect via2 [+ $edge_x 0.1] [+ $track(hold) 0.2] [+ $edge_x 0.9] [+ $track(hold) 1.0]
lassign [spot blank 35.25 -41.0] blank_hold_x blank_hold_y
rect via3 $blank_hold_x [- $blank_hold_y 1.4] [+ $blank_hold_x 2.0] $blank_hold_y
rect m3 $blank_hold_x [- $blank_hold_y 1.4] [+ $blank_hold_x 2.0] [+ $track(hold) 1.2]
rect m3 $blank_hold_x $track(hold) [+ $edge_x 1.0] [+ $track(hold) 1.2]

# Join every VSS: the gate-source bank's rail, the core's pad, the blank
# block's rail, the drain bank's substrate ring and the pin
lassign [spot gsbank 1 -0.5] rail_x
lassign [spot core -8.0 -117.4] vss_x
rect m1 $rail_x $track(ground) [+ $rail_x 1.0] [+ $row 0.3]
rect m1 $rail_x $track(ground) [+ $drain_x 1.5] [+ $track(ground) 1.0]
rect m3 $vss_x 75.7 [+ $vss_x 3.0] [+ $row 1.2]
rect via2 $vss_x [+ $row 0.2] [+ $vss_x 3.0] [+ $row 1.2]
rect via2 $vss_x 75.7 [+ $vss_x 3.0] 76.7
foreach layer {via1 m2 via2} { rect $layer $vss_x $track(ground) [+ $vss_x 3.0] [+ $track(ground) 1.0] }
foreach layer {via1 m2} { rect $layer $drain_x $track(ground) [+ $drain_x 1.5] [+ $track(ground) 1.0] }
rect m2 $drain_x $track(ground) [+ $drain_x 1.5] [+ $row 0.8]
rect via1 $drain_x [+ $row 0.05] [+ $drain_x 1.5] [+ $row 0.75]
set ground_x 303.0
rect via2 297.8 75.8 299.0 76.6
rect m3 297.8 75.7 [+ $ground_x 6.0] 76.7
rect m3 $ground_x 0 [+ $ground_x 6.0] 76.7
tag VSS m3 $ground_x 0 [+ $ground_x 6.0] 1.0

# Take the core's VDD down onto a metal4 strap along the channel, with the
# blank block's rail, the drain bank's supply and the pin
lassign [spot core -14.4 -117.4] vdd_x
set supply_top [+ $track(supply) 5.0]
rect m3 $vdd_x $track(supply) [+ $vdd_x 2.8] [+ $row 1.2]
rect via2 $vdd_x [+ $row 0.2] [+ $vdd_x 2.8] [+ $row 1.2]
rect via3 $vdd_x $track(supply) [+ $vdd_x 2.8] $supply_top
rect m4 $vdd_x $track(supply) 344.0 $supply_top
foreach layer {via2 m3} { rect $layer 230.0 73.7 234.0 74.7 }
rect m3 230.0 73.7 234.0 $supply_top
rect via3 230.0 $track(supply) 234.0 $supply_top
set supply_x 312.0
rect m4 $supply_x 0 [+ $supply_x 6.0] $supply_top
tag VDD m4 $supply_x 0 [+ $supply_x 6.0] 1.0
lassign [spot dbank 15.94 72.6] drain_vdd_x drain_vdd_y
rect m2 $drain_vdd_x $track(supply) [+ $drain_vdd_x 0.8] [+ $drain_vdd_y 1.2]
foreach layer {via2 m3 via3} { rect $layer $drain_vdd_x $track(supply) [+ $drain_vdd_x 0.8] $supply_top }

# Feed VCAS2 to the core on metal1
lassign [spot core -17.8 -117.4] cascode_x
lassign [spot blank 119.9 -47.0] blank_cascode_x
set cascode_top [+ $track(cascode) 0.8]
rect m3 $cascode_x $track(cascode) [+ $cascode_x 0.9] [+ $row 0.5]
rect m3 $blank_cascode_x 77.2 [+ $blank_cascode_x 1.4] $cascode_top
foreach layer {via2 m2 via1} {
    rect $layer $cascode_x $track(cascode) [+ $cascode_x 0.9] $cascode_top
    rect $layer $blank_cascode_x $track(cascode) [+ $blank_cascode_x 1.4] $cascode_top
}
rect m1 $cascode_x $track(cascode) [+ $blank_cascode_x 1.4] $cascode_top

# Feed VCAS from the blank block's pin straight up into the core's bar
lassign [spot blank 122.9 -47.0] vcas_x
rect m3 $vcas_x 77.2 [+ $vcas_x 1.8] [+ $row 1.8]
rect via3 $vcas_x [+ $row 0.2] [+ $vcas_x 1.8] [+ $row 1.8]

# Bring RXEN to the bottom edge right of the blank block
lassign [spot blank 103.7 -47.0] rxen_x
set rxen_pin 300.0
set enable_top [+ $track(enable) 1.0]
rect via2 $rxen_x 77.2 [+ $rxen_x 0.8] 78.2
rect m2 $rxen_x 77.2 [+ $rxen_x 0.8] $enable_top
rect m2 $rxen_x $track(enable) [+ $rxen_pin 1.0] $enable_top
rect m2 $rxen_pin 0 [+ $rxen_pin 1.0] $enable_top
tag RXEN m2 $rxen_pin 0 [+ $rxen_pin 1.0] 1.0

# Join the bias block: VCAS along its own track into the core's bar, GATE on
# metal5 to the blank block's bar, its rails and the IREF pin
lassign [spot bias 46.0 9.0] bias_vcas_x bias_vcas_y
set vcas_top [+ $track(vcas) 1.0]
set vcas_leg 236.0
rect m3 [- $bias_vcas_x 2.0] [- $bias_vcas_y 0.6] $bias_vcas_x $bias_vcas_y
foreach layer {via2 m2 via1} { rect $layer [- $bias_vcas_x 2.0] [- $bias_vcas_y 0.6] [- $bias_vcas_x 1.0] $bias_vcas_y }
rect m1 [- $bias_vcas_x 2.0] [- $bias_vcas_y 0.6] [- $bias_vcas_x 1.0] $vcas_top
rect m1 $vcas_leg $track(vcas) [- $bias_vcas_x 1.0] $vcas_top
rect m1 $vcas_leg $track(vcas) [+ $vcas_leg 1.5] [+ $row 1.7]
foreach layer {m2 m3} { rect $layer $vcas_leg [+ $row 0.05] [+ $vcas_leg 1.5] [+ $row 1.7] }
foreach layer {via1 via2 via3} { rect $layer [+ $vcas_leg 0.15] [+ $row 0.25] [+ $vcas_leg 1.35] [+ $row 1.5] }

lassign [spot bias 46.0 17.7] bias_gate_x bias_gate_y
set gate_leg 299.3
rect m3 [- $bias_gate_x 3.0] [- $bias_gate_y 0.9] $bias_gate_x $bias_gate_y
foreach layer {via3 m4 via4} { rect $layer [- $bias_gate_x 3.0] [- $bias_gate_y 2.0] [- $bias_gate_x 1.0] $bias_gate_y }
rect m3 [- $bias_gate_x 3.0] [- $bias_gate_y 2.0] [- $bias_gate_x 1.0] $bias_gate_y
rect m5 $gate_leg [- $bias_gate_y 2.0] [- $bias_gate_x 0.5] [+ $bias_gate_y 0.5]
rect m5 $gate_leg 0 [+ $gate_leg 2.0] [+ $bias_gate_y 0.5]
lassign [spot blank 10.0 31.2] bar_end
rect m4 [- $bar_end 1.0] 0 [+ $gate_leg 2.0] 2.0
rect via4 [+ $gate_leg 0.4] 0.3 [+ $gate_leg 1.6] 1.7

lassign [spot bias 41.81 30.4] bias_vdd_x bias_vdd_y
rect m2 $bias_vdd_x [- $bias_vdd_y 1.0] [+ $bias_vdd_x 0.95] $supply_top
foreach layer {via2 m3 via3} { rect $layer $bias_vdd_x $track(supply) [+ $bias_vdd_x 0.95] $supply_top }
lassign [spot bias 46.0 -2.8] bias_left bias_rail
rect m2 $ground_x $bias_rail $bias_left [+ $bias_rail 1.0]
rect via2 [+ $ground_x 0.2] [+ $bias_rail 0.1] [+ $ground_x 5.8] [+ $bias_rail 0.9]

lassign [spot bias 0.0 16.0] bias_right bias_iref_y
rect m4 [- $bias_right 1.0] [- $bias_iref_y 2.0] $right $bias_iref_y
tag IREF m4 [- $right 2.0] [- $bias_iref_y 2.0] $right $bias_iref_y

# Write the macro and its abstract
select top cell
puts "syltune_lna: [format %.2f [expr {[box width] / 200.0}]] x [format %.2f [expr {[box height] / 200.0}]] um"
gds write $out/syltune_lna.gds
lef write $out/syltune_lna.lef -hide
puts "wrote $out/syltune_lna.gds and $out/syltune_lna.lef"

# Check the macro's antennas
# The sign-off does not check antennas, so a violation or a missing count
# stops the build here.
extract do local
extract all
antennacheck
set count [feedback count]
if {![string is integer -strict $count] || $count != 0} {
    puts stderr "syltune_lna: antenna check gave '$count' violations"
    exit 1
}
puts "syltune_lna: antenna check, 0 violations"

quit -noprompt
