source [file join [file dirname [info script]] helpers.tcl]

# FOLLOWER
# Tap strip along x (horizontal) or along y, with its contacts, li and a metal1 cover
proc follower_tap {tap contact x0 y0 x1 y1} {
    layout_paint $tap $x0 $y0 $x1 $y1
    if {$x1 - $x0 >= $y1 - $y0} {
        set yc [expr {($y0 + $y1)/2}]
        layout_paint li [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
        layout_paint $contact [expr {$x0 + 0.2}] [expr {$yc - 0.085}] [expr {$x1 - 0.2}] [expr {$yc + 0.085}]
        layout_paint mcon [expr {$x0 + 0.2}] [expr {$yc - 0.085}] [expr {$x1 - 0.2}] [expr {$yc + 0.085}]
        layout_paint m1 $x0 [expr {$yc - 0.3}] $x1 [expr {$yc + 0.3}]
    } else {
        set xc [expr {($x0 + $x1)/2}]
        layout_paint li [expr {$xc - 0.085}] [expr {$y0 + 0.12}] [expr {$xc + 0.085}] [expr {$y1 - 0.12}]
        layout_paint $contact [expr {$xc - 0.085}] [expr {$y0 + 0.2}] [expr {$xc + 0.085}] [expr {$y1 - 0.2}]
        layout_paint mcon [expr {$xc - 0.085}] [expr {$y0 + 0.2}] [expr {$xc + 0.085}] [expr {$y1 - 0.2}]
        layout_paint m1 [expr {$xc - 0.3}] $y0 [expr {$xc + 0.3}] $y1
    }
}

# Via1 down a vertical metal1 strip at x, from y0 to y1
proc follower_via_column {x y0 y1} {
    layout_paint via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Via1 along a horizontal metal1 strip at y, from x0 to x1
proc follower_via_row {y x0 x1} {
    layout_paint via1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
}

proc draw_follower {} {
    # SIZES
    # M3 in 8 fingers of 7.5 um at L = 0.15 um, contacted at both ends, in its tap ring, which
    # has metal1 on its right side only; M4 in 62 fingers of 5 um at L = 0.5 um, whose OUT
    # strips carry metal1 over their top 30 % only, to keep OUT's wiring small; MSW in 24
    # fingers of 20 um at L = 0.25 um, turned on its side, its ring's metal1 on top and bottom.
    set m3 {w 7.5 l 0.15 nf 8 guard 1 topc 1 botc 1 min_allc 0 min_effl 0.25 viagl 0 viagr 100 viagt 0 viagb 0}
    set m4 {w 5 l 0.5 nf 62 guard 0 topc 1 botc 0 viasrc -30}
    set msw {w 20 l 0.25 nf 24 guard 1 topc 1 botc 0 min_allc 0 viagl 100 viagr 100 viagt 0 viagb 0}
    set pitch3 0.54
    set pitch4 0.79
    set pitchw 0.54

    set width 52.6
    set height 22.0

    cellname create follower
    load follower

    # SINK M4
    # One row along the bottom over the VSS strap. Even strips are VSS and run down into
    # the strap, odd strips are OUT and rise to the OUT bus; the gates meet in the VB bar
    # above the row.
    set diff4 1.2                           ;# left edge of M4's diffusion
    set y4 3.61                             ;# origin: the diffusion runs from 0.955 to 5.955
    set fingers4 [dict get $m4 nf]
    set x4 [expr {$diff4 + ($fingers4*$pitch4 + 0.29)/2}]
    layout_place follower follower_m4 sky130_fd_pr__nfet_01v8 $m4 $x4 $y4
    set bottom4 [expr {$y4 - 2.655}]
    set top4 [expr {$y4 + 2.345}]
    follower_tap psd psc 0.5 0.245 [expr {$width - 0.5}] 0.655
    layout_paint m1 0 0 $width 0.8
    for {set k 0} {$k <= $fingers4} {incr k} {
        set x [expr {$diff4 + 0.145 + $k*$pitch4}]
        if {$k % 2 == 0} {
            layout_paint m1 [expr {$x - 0.115}] 0.7 [expr {$x + 0.115}] [expr {$bottom4 + 0.2}]
        } else {
            follower_via_column $x 4.3 5.3
            lappend out4 $x
        }
    }
    # OUT bus over the odd strips, 1.2 um of metal2 under metal3 out to the right edge: about
    # 1 ohm from M3 to the edge, against M3's 1/gm of 45 ohm
    set out0 [expr {[lindex $out4 0] - 0.18}]
    set out1 [expr {[lindex $out4 end] + 0.18}]
    layout_paint m2 $out0 4.2 $out1 5.4
    layout_paint m3 $out0 4.2 $width 5.4
    layout_paint via2 [expr {$out0 + 0.1}] 4.3 [expr {$out1 - 0.1}] 5.3

    # VB bar over the gate contacts, and down the left edge to the bottom on metal2
    set vb0 [expr {$top4 + 0.16}]
    set vb1 [expr {$vb0 + 0.385}]
    set last_gate [expr {$diff4 + 0.54 + ($fingers4 - 1)*$pitch4}]
    layout_paint m1 0.3 $vb0 [expr {$last_gate + 0.23}] $vb1
    layout_paint m2 0.3 0 0.7 $vb1
    layout_paint via1 0.37 [expr {$vb0 + 0.06}] 0.63 [expr {$vb1 - 0.06}]

    # ISOLATED WELL
    # M3 stands in its own p-well, the hole of an n-well ring over a deep n-well. The ring
    # reaches 0.4 um outside the deep n-well and 1.03 um inside it, and its right side
    # merges with MSW's n-well. Its taps on the left, bottom and top sides are on VDD.
    set yc 14.0                             ;# centre line of M3 and MSW
    set fingers3 [dict get $m3 nf]
    set dx3 [expr {($fingers3*$pitch3 + 0.29)/2}]  ;# half of M3's diffusion, across and along the fingers
    set dy3 [expr {[dict get $m3 w]/2.0}]
    set h0 1.93                             ;# the p-well: M3's tap ring 0.3 um inside it
    set x3 [expr {$h0 + 0.3 + $dx3 + 0.51}]
    set h1 [expr {$yc - $dy3 - 1.17}]
    set h2 [expr {$x3 + $dx3 + 0.81}]
    set h3 [expr {$yc + $dy3 + 1.17}]
    set d0 [expr {$h0 - 1.03}]
    set d1 [expr {$h1 - 1.03}]
    set d2 [expr {$h2 + 1.03}]
    set d3 [expr {$h3 + 1.03}]
    layout_paint dnwell $d0 $d1 $d2 $d3
    set xw [expr {$d2 + 0.49 + 10.74}]      ;# MSW's centre: its tap ring starts 0.49 um past the deep n-well
    set well_right [expr {$xw + 10.92}]
    layout_paint nwell [expr {$d0 - 0.4}] [expr {$yc - 7.315}] $well_right [expr {$yc + 7.315}]
    layout_box $h0 $h1 $h2 $h3
    erase nwell
    follower_tap nsd nsc 0.95 [expr {$yc - 6.6}] 1.36 [expr {$yc + 6.96}]
    follower_tap nsd nsc 0.95 [expr {$yc - 6.6}] [expr {$h2 + 0.9}] [expr {$yc - 6.19}]
    follower_tap nsd nsc 0.95 [expr {$yc + 6.55}] [expr {$h2 + 0.9}] [expr {$yc + 6.96}]

    # FOLLOWER M3
    # Even strips are OUT, odd strips the drain VD. OUT leaves on metal2 over the lower half,
    # with the tap ring's right side, VD over the upper half towards MSW.
    layout_place follower follower_m3 sky130_fd_pr__nfet_01v8 $m3 $x3 $yc
    set strip0 [expr {$x3 - $dx3 + 0.145}]
    for {set k 0} {$k <= $fingers3} {incr k} {
        set x [expr {$strip0 + $k*$pitch3}]
        if {$k % 2 == 0} {
            follower_via_column $x [expr {$yc - 3.4}] [expr {$yc - 1.0}]
        } else {
            follower_via_column $x [expr {$yc + 1.0}] [expr {$yc + 3.4}]
        }
    }
    set ring_x [expr {$x3 + $dx3 + 0.425}]
    set om0 [expr {$ring_x + 0.3}]          ;# OUT's metal3 between the ring and MSW's VD bus
    set om1 [expr {$xw - 9.64}]
    follower_via_column $ring_x [expr {$yc - 3.4}] [expr {$yc - 1.0}]
    layout_paint m2 [expr {$strip0 - 0.13}] [expr {$yc - 3.6}] $om1 [expr {$yc - 0.9}]
    layout_paint m2 [expr {$strip0 + $pitch3 - 0.13}] [expr {$yc + 0.9}] [expr {$xw - 6.54}] [expr {$yc + 3.6}]

    # IN
    # Gate bars at both ends, each to a metal3 spine on the left side over the tap ring,
    # and the spine out to the left edge
    set last3 [expr {$x3 + $dx3 - 0.25}]
    foreach s {1 -1} {
        set y [expr {$yc + $s*($dy3 + 0.275)}]
        layout_paint m1 1.85 [expr {$y - 0.115}] $last3 [expr {$y + 0.115}]
        layout_stack 1 2 1.95 [expr {$y - 0.15}] 2.45 [expr {$y + 0.15}]
    }
    layout_paint m3 1.75 [expr {$yc - $dy3 - 0.525}] 2.65 [expr {$yc + $dy3 + 0.525}]
    layout_paint m3 0 [expr {$yc - 1.5}] 2.65 [expr {$yc + 1.5}]

    # OUT
    # Metal3 from M3's OUT bus down to the sink's
    layout_paint m3 $om0 4.2 $om1 [expr {$yc - 0.9}]
    layout_paint via2 [expr {$om0 + 0.1}] [expr {$yc - 3.5}] [expr {$om1 - 0.1}] [expr {$yc - 1.0}]

    # DRAIN SWITCH MSW
    # Turned so that its strips run along x with the gate contacts on the right. Odd strips
    # are VD and meet M3's drain bus on the left, even strips are VDD and rise on the
    # right to the VDD strap.
    layout_place follower follower_msw sky130_fd_pr__pfet_01v8 $msw $xw $yc 90
    set stripw0 [expr {$yc - 6.48}]
    for {set k 0} {$k <= 24} {incr k} {
        set y [expr {$stripw0 + $k*$pitchw}]
        if {$k % 2} {
            follower_via_row $y [expr {$xw - 9.24}] [expr {$xw - 6.64}]
        } else {
            follower_via_row $y [expr {$xw + 6.26}] [expr {$xw + 8.86}]
        }
    }
    layout_paint m2 [expr {$xw - 9.34}] [expr {$stripw0 - 0.2}] [expr {$xw - 6.54}] [expr {$stripw0 + 24*$pitchw + 0.2}]
    layout_paint m2 [expr {$xw + 6.16}] [expr {$stripw0 - 0.2}] [expr {$xw + 8.96}] $height
    layout_paint via1 [expr {$xw + 6.26}] [expr {$yc + 6.9}] [expr {$xw + 8.86}] [expr {$yc + 7.7}]

    # ENB: the gate bar on the right, down below the well and along the gap between
    # the rows to the right edge, and down to the bottom
    set xg [expr {$xw + 10.14}]
    layout_paint m1 [expr {$xg - 0.115}] [expr {$yc - 6.325}] [expr {$xg + 0.3}] [expr {$yc + 6.325}]
    layout_paint via1 [expr {$xg - 0.085}] [expr {$yc - 6.2}] [expr {$xg + 0.245}] [expr {$yc + 6.2}]
    layout_paint m2 [expr {$xg - 0.115}] [expr {$vb1 + 0.1}] [expr {$xg + 0.3}] [expr {$yc + 6.3}]
    layout_paint m2 [expr {$xg - 0.115}] [expr {$vb1 + 0.1}] [expr {$width - 0.4}] [expr {$vb1 + 0.5}]
    layout_paint m2 [expr {$width - 0.8}] 0 [expr {$width - 0.4}] [expr {$vb1 + 0.5}]

    # VDD strap along the top edge, over the ring's top taps and MSW's ring
    layout_paint m1 0 [expr {$yc + 6.5}] $width $height

    # PORTS
    set ports [list \
        IN m3 0 [expr {$yc - 1.4}] 0.5 [expr {$yc + 1.4}] \
        OUT m3 [expr {$width - 0.5}] 4.3 $width 5.3 \
        VB m2 0.3 0 0.7 0.4 \
        ENB m2 [expr {$width - 0.8}] 0 [expr {$width - 0.4}] 0.4 \
        VDD m1 20.0 [expr {$height - 0.4}] 21.0 $height \
        VSS m1 20.0 0 21.0 0.4]
    layout_ports $ports
}

layout_cell follower
