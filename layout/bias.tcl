source [file join [file dirname [info script]] helpers.tcl]

# BIAS
proc bias_via1 {x y} {
    layout_paint m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    layout_paint m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    layout_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc bias_gate {x y} {
    layout_paint m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    layout_paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc bias_column {x y0 y1 {half 0.115}} {
    layout_paint m1 [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# Tap strip under a supply strap
proc bias_band {tap contact x0 x1 y} {
    layout_paint $tap $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    layout_paint li [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    layout_paint $contact [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    layout_paint mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    layout_paint m1 $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
}

# One unit's wiring. s is 1 when the unit's track band lies above it and -1 when below.
# Each terminal goes to the supply strap or to the track at the given height, and a unit
# with its gate on the strap is a dummy, tied whole to the strap.
proc bias_wire {x y s shape source drain gate} {
    lassign $shape offset top bottom contact
    set strap [expr {$y + $s*($bottom - 0.195)}]
    set outer [expr {$y + $s*($bottom + 0.05)}]
    set inner [expr {$y + $s*($top - 0.05)}]
    set gate_y [expr {$y + $s*$contact}]
    bias_gate $x $gate_y
    if {$gate eq "strap"} {
        layout_paint m1 [expr {$x - $offset - 0.115}] [expr {min($strap, $gate_y + $s*0.115)}] \
            [expr {$x + $offset + 0.115}] [expr {max($strap, $gate_y + $s*0.115)}]
        return
    }
    bias_column $x [expr {$gate_y - $s*0.115}] [expr {$gate + $s*0.16}] 0.145
    bias_via1 $x $gate
    foreach column [list [expr {$x - $s*$offset}] [expr {$x + $s*$offset}]] end [list $source $drain] {
        if {$end eq "strap"} {
            bias_column $column $outer $strap
        } else {
            bias_column $column $inner $end
            bias_via1 $column $end
        }
    }
}

# Metal2 track to metal4 through a hole in the VSS plane
proc bias_riser {x y} {
    layout_box [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    erase m3
    layout_paint m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    layout_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    layout_paint m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    layout_paint via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc bias_ground {x y} {
    layout_stack 1 2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc draw_bias {} {
    set width 131.0
    set height 66.0

    # POWER-DOWN SIZES
    # Type, W and L of each switch. Placement and wiring follow from these values. MEN is
    # 6 um wide because its source sits at REF, which leaves its gate 0.9 V of drive at ss
    # and -40 C. MHOLDP is one gate along the row, without fingers, and MINVP, one finger and
    # the tallest device, sets the top of the well.
    set switch_sizes {
        men      nfet 6    0.15
        mrefoff  nfet 1    0.15
        msumoff  pfet 1    0.5
        msrefoff pfet 1    0.5
        mvcasoff nfet 1    0.15
        mvb4off  nfet 1    0.15
        mrepoff  nfet 2    0.15
        mholdp   pfet 0.42 8
        mholdn   nfet 0.42 1
        minvp    pfet 4    0.25
        minvn    nfet 2    0.15
    }
    if {[llength $switch_sizes] % 4} {
        error "the switch table does not hold four words a device"
    }
    foreach {name type w l} $switch_sizes {
        set size($name) [list $type $w $l]
    }

    cellname create bias
    load bias

    # DAC ARRAY
    # One row of 275 units would be 1.3 mm long, so the units sit in 11 rows, and every branch
    # is point-symmetric about the centre unit, which MD0 takes. Rows alternate upright (gate
    # up) and turned by 180 degrees, so that row pairs share a track band or a VSS strap.
    # Letters give the branch (R MREF, B MBASE, 0 to 3 MD0 to MD3, S MSR, d dummy), top row first.
    set dac_rows {
        ddddddddddddddddddddddddd
        dB3BRSRB1R3BRBR2RSBR3BRBd
        ddBR2BR3RBRBSR3BRRB2RBRdd
        dRBR3RB2RBRS3RBR1BRBR3SRd
        dRB3RBSRBR2R0B3RBR1RBSR3d
        dBSR3BR2RBRB0BRBR2RB3RSBd
        d3RSBR1RBR3B0R2RBRSBR3BRd
        dRS3RBRB1RBR3SRBR2BR3RBRd
        ddRBR2BRRB3RSBRBR3RB2RBdd
        dBRB3RBSR2RBRB3R1BRSRB3Bd
        ddddddddddddddddddddddddd
    }
    set dac_drain {R REF B SUM 0 N0 1 N1 2 N2 3 N3 S SREF}
    set dac_tracks {SUM N0 N1 REF N2 N3 SREF}
    set gate [lsearch $dac_tracks REF]
    set pitch 4.85
    set x_first 3.0
    set nshape {2.145 0.345 -0.655 0.62}
    set right [expr {$x_first + 24*$pitch + 2.29}]
    for {set row 0} {$row < 11} {incr row} {
        set y($row) [expr {1.2 + 7.5*($row/2) + 2.3*($row % 2)}]
    }
    set spine_nets {SUM SREF REF N0 N1 N2 N3}
    foreach net $spine_nets {
        set spine($net) [expr {122.6 + 0.8*[lsearch $spine_nets $net]}]
    }

    layout_place bias bias_nunit sky130_fd_pr__nfet_01v8 {w 1 l 4 guard 0 topc 1 botc 0 viagate 0} $x_first $y(0) 180
    set rows [lreverse $dac_rows]
    for {set row 0} {$row < 11} {incr row} {
        set s [expr {$row % 2 ? 1 : -1}]
        set lowest [expr {$s > 0 ? $y($row) + 1.1 : $y($row) - 4.1}]
        for {set column 0} {$column < 25} {incr column} {
            set x [expr {$x_first + $column*$pitch}]
            if {$row || $column} {
                layout_instance bias bias_nunit $x $y($row) [expr {$s > 0 ? 0 : 180}]
            }
            set branch [string index [lindex $rows $row] $column]
            if {$branch eq "d"} {
                bias_wire $x $y($row) $s $nshape strap strap strap
                continue
            }
            set drain [lsearch $dac_tracks [dict get $dac_drain $branch]]
            bias_wire $x $y($row) $s $nshape strap [expr {$lowest + 0.5*$drain}] [expr {$lowest + 0.5*$gate}]
        }
    }
    for {set row 0} {$row < 11} {incr row 2} {
        bias_band psd psc 0.3 $right [expr {$y($row) + 1.15}]
    }

    # DAC tracks and spines
    for {set row 1} {$row < 11} {incr row 2} {
        foreach net $dac_tracks {
            set level [expr {$y($row) + 1.1 + 0.5*[lsearch $dac_tracks $net]}]
            layout_paint m2 [expr {$x_first + $pitch - 2.45}] [expr {$level - 0.15}] [expr {$spine($net) + 0.16}] [expr {$level + 0.15}]
            bias_via1 $spine($net) $level
        }
    }
    set dac_low [expr {$y(1) + 1.1}]
    set dac_high [expr {$y(9) + 1.1}]
    foreach net {N0 N1 N2 N3} {
        set offset [expr {0.5*[lsearch $dac_tracks $net]}]
        bias_column $spine($net) [expr {$dac_low + $offset - 0.16}] [expr {$dac_high + $offset + 0.16}] 0.16
    }

    # BIT SWITCHES
    # Right of the spines, one between each pair of track bands
    set x_switch 129.0
    for {set bit 0} {$bit < 4} {incr bit} {
        set ys [expr {$y([expr {2*$bit + 1}]) + 6.0}]
        set switch_y($bit) $ys
        if {$bit == 0} {
            layout_place bias bias_switch sky130_fd_pr__nfet_01v8 {w 1 l 0.15 guard 0 topc 1 botc 0} $x_switch $ys
        } else {
            layout_instance bias bias_switch $x_switch $ys 0
        }
        layout_paint m2 [expr {$spine(N$bit) - 0.16}] [expr {$ys - 0.55}] [expr {$x_switch - 0.06}] [expr {$ys - 0.25}]
        bias_via1 $spine(N$bit) [expr {$ys - 0.4}]
        bias_via1 [expr {$x_switch - 0.22}] [expr {$ys - 0.4}]
        layout_paint m2 [expr {$spine(SUM) - 0.16}] [expr {$ys - 0.05}] [expr {$x_switch + 0.38}] [expr {$ys + 0.25}]
        bias_via1 $spine(SUM) [expr {$ys + 0.1}]
        bias_via1 [expr {$x_switch + 0.22}] [expr {$ys + 0.1}]
        bias_column $x_switch [expr {$ys + 0.5}] [expr {$ys + 1.06}] 0.145
        bias_via1 $x_switch [expr {$ys + 0.9}]
        layout_paint m2 [expr {$x_switch - 0.16}] [expr {$ys + 0.75}] $width [expr {$ys + 1.05}]
    }

    # PMOS MIRROR
    # The SUM mirror in two rows, point-symmetric like the DAC, and the SREF mirror in a
    # segment of both rows about its own centre.
    # Letters give the device (R MPR, D MPD, V MPV, 4 MP4, S MPS, d dummy), top row first.
    set mirror_rows {
        dRRRRRRRDRRRRRVVRRRRRDRRRRRRRd444d444d
        dRRRRRRRDRRRRRVVRRRRRDRRRRRRRd444S444d
    }
    set mirror_drain {R REP D SUM V VCAS 4 VB4 S SREF}
    set mirror_gate {R SUM D SUM V SUM 4 SREF S SREF}
    set mirror_tracks {REP VCAS SUM SREF VB4 NX}
    set ppitch 1.85
    set px_first 2.6
    set pshape {0.645 3.82 -4.18 4.14}
    set ya 47.0
    set yb [expr {$ya + 11.74}]
    set pband [expr {$ya + 4.62}]
    foreach net $mirror_tracks {
        set track($net) [expr {$pband + 0.5*[lsearch $mirror_tracks $net]}]
    }

    layout_place bias bias_punit sky130_fd_pr__pfet_01v8 {w 8 l 1 guard 0 topc 1 botc 0 viagate 0} $px_first $ya
    foreach pattern [lreverse $mirror_rows] yrow [list $ya $yb] s {1 -1} {
        for {set column 0} {$column < [string length $pattern]} {incr column} {
            set x [expr {$px_first + $column*$ppitch}]
            if {$s < 0 || $column} {
                layout_instance bias bias_punit $x $yrow [expr {$s > 0 ? 0 : 180}]
            }
            set part [string index $pattern $column]
            if {$part eq "d"} {
                bias_wire $x $yrow $s $pshape strap strap strap
                continue
            }
            bias_wire $x $yrow $s $pshape strap $track([dict get $mirror_drain $part]) $track([dict get $mirror_gate $part])
        }
    }
    set pright [expr {$px_first + 37*$ppitch + 0.79}]

    # VDD straps and spine
    foreach yband [list [expr {$ya - 4.675}] [expr {$yb + 4.675}]] {
        bias_band nsd nsc [expr {$px_first - 0.79}] $pright $yband
        layout_paint m1 0.3 [expr {$yband - 0.3}] [expr {$px_first - 0.79}] [expr {$yband + 0.3}]
    }
    layout_paint m1 0.3 [expr {$ya - 4.975}] 0.9 [expr {$yb + 4.975}]
    layout_paint nwell 1.0 [expr {$ya - 5.4}] [expr {$pright + 0.56}] [expr {$yb + 5.45}]

    # VCAS STACK AND SINK DIODE
    # Right of the well, under the mirror's tracks. NX has a track of its own over the stack.
    set ys [expr {$ya + 3.5}]
    set x 74.51
    set stack {}
    foreach {name length count} {mca 6 4 mcb 2 4 m4d 0.5 1} {
        for {set index 0} {$index < $count} {incr index} {
            set x [expr {$x + $length/2 + 0.29}]
            if {$name eq "m4d"} {
                layout_place bias bias_m4d sky130_fd_pr__nfet_01v8 {w 5 l 0.5 guard 0 topc 1 botc 0 viagate 0} $x [expr {$ys + 2.0}]
            } elseif {$index == 0} {
                layout_place bias bias_$name sky130_fd_pr__nfet_01v8 [list w 1 l $length guard 0 topc 1 botc 0 viagate 0] $x $ys
            } else {
                layout_instance bias bias_$name $x $ys 0
            }
            lappend stack $name $x $length
            set x [expr {$x + $length/2 + 0.29 + 0.27}]
        }
    }
    foreach {name x length} $stack {
        set shape [list [expr {$length/2 + 0.145}] 0.345 -0.655 0.62]
        switch $name {
            mca {
                bias_wire $x $ys 1 $shape strap $track(NX) $track(VCAS)
            }
            mcb {
                bias_wire $x $ys 1 $shape $track(NX) $track(VCAS) $track(VCAS)
                set mcb_last $x
            }
            m4d {
                # Drawn 5 um wide from the stack's diffusion line, so it rises through the
                # track band. Drain and gate join above the diffusion, and the drain strip
                # takes VB4 where it crosses the track.
                set top [expr {$ys + 4.345}]
                bias_column [expr {$x - 0.395}] [expr {$ys - 0.605}] [expr {$ys - 0.85}]
                bias_column [expr {$x + 0.395}] [expr {$top - 0.05}] [expr {$top + 0.39}]
                bias_via1 [expr {$x + 0.395}] $track(VB4)
                bias_gate $x [expr {$top + 0.275}]
                layout_paint m1 [expr {$x - 0.145}] [expr {$top + 0.16}] [expr {$x + 0.51}] [expr {$top + 0.39}]
                set m4d_x $x
            }
        }
    }
    set mca_first [lindex $stack 1]
    bias_band psd psc [expr {$mca_first - 3.59}] [expr {$m4d_x + 0.84}] [expr {$ys - 1.15}]

    # Mirror tracks
    # REP, VCAS and VB4 run on past the stack to their drops to the power-down row.
    set start [expr {$px_first + $ppitch - 0.9}]
    array set drop {REP 115.3 VCAS 115.9 VB4 116.5}
    set ends [list REP [expr {$drop(REP) + 0.16}] VCAS [expr {$drop(VCAS) + 0.16}] SUM [expr {$spine(SUM) + 0.16}] \
                  SREF [expr {$spine(SREF) + 0.16}] VB4 [expr {$drop(VB4) + 0.16}]]
    foreach {net end} $ends {
        layout_paint m2 $start [expr {$track($net) - 0.15}] $end [expr {$track($net) + 0.15}]
    }
    layout_paint m2 [expr {$mca_first + 2.945}] [expr {$track(NX) - 0.15}] [expr {$mcb_last - 0.945}] [expr {$track(NX) + 0.15}]
    bias_via1 $spine(SUM) $track(SUM)
    bias_via1 $spine(SREF) $track(SREF)
    bias_column $spine(SUM) [expr {$dac_low - 0.16}] [expr {$track(SUM) + 0.16}] 0.16
    bias_column $spine(SREF) [expr {$dac_low + 2.84}] [expr {$track(SREF) + 0.16}] 0.16

    # POWER-DOWN ROW
    # Right of the mirror and under the Vcas stack. The PMOS sit in a well that continues the
    # mirror's along its lower VDD strap, the NMOS on the DAC's top VSS strap. Each source runs
    # down to its strap, and drain and gate rise to the row's tracks.
    set switch_row {
        mholdp   HOLD VCAS
        msumoff  SUM  EN
        msrefoff SREF EN
        minvp    ENB  EN
        minvn    ENB  EN
        mholdn   HOLD VCAS
        mrepoff  REP  HOLD
        mvcasoff VCAS ENB
        mvb4off  VB4  ENB
        mrefoff  REF  ENB
    }
    set switch_tracks {HOLD VCAS VB4 REP SUM SREF REF EN ENB}
    foreach net $switch_tracks {
        set lane($net) [expr {44.5 + 0.5*[lsearch $switch_tracks $net]}]
    }
    set strap(pfet) [expr {$ya - 4.675}]
    set strap(nfet) [expr {$y(10) + 1.15}]
    # The kit's generator draws the diffusion this far below the device's origin, and the gate
    # contact's centre this far above the diffusion.
    set lift {nfet 0.155 pfet 0.18}
    set contact {nfet 0.275 pfet 0.32}
    set x [expr {$pright + 1.86}]      ;# first diffusion edge
    set well_top 0
    foreach {name drain gate} $switch_row {
        lassign $size($name) type w l
        if {$type eq "nfet" && ![info exists well_right]} {
            set well_right [expr {$x + 0.2}]
            set x [expr {$x + 1.0}]
        }
        set xc [expr {$x + $l/2.0 + 0.29}]
        set bottom [expr {$strap($type) + 0.495}]     ;# 0.29 um clear of the strap's tap, as in the arrays
        set top [expr {$bottom + $w}]
        layout_place bias bias_$name sky130_fd_pr__${type}_01v8 [list w $w l $l guard 0 topc 1 botc 0] \
            $xc [expr {$bottom + $w/2.0 + [dict get $lift $type]}]
        if {$type eq "pfet"} {
            set well_top [expr {max($well_top, $top + 0.4)}]
        }

        # Source strip down to the strap
        layout_paint m1 [expr {$xc - $l/2.0 - 0.26}] $strap($type) [expr {$xc - $l/2.0 - 0.03}] [expr {$bottom + 0.2}]

        # Drain column, clear of the gate contact's metal1 by 0.15 um
        set xd [expr {$xc + max(0.145, $l/2.0 - 0.02) + 0.265}]
        layout_paint m1 [expr {$xc + $l/2.0 + 0.03}] [expr {$top - 0.25}] [expr {$xd + 0.115}] $top
        bias_column $xd [expr {$top - 0.25}] [expr {$lane($drain) + 0.16}]
        bias_via1 $xd $lane($drain)
        lappend taps($drain) $xd

        # Gate column
        bias_column $xc [expr {$top + [dict get $contact $type]}] [expr {$lane($gate) + 0.16}]
        bias_via1 $xc $lane($gate)
        lappend taps($gate) $xc
        set x [expr {$xd + 0.915}]      ;# next diffusion 0.8 um past this drain column
    }
    layout_paint nwell $pright [expr {$ya - 5.4}] $well_right $well_top
    bias_band nsd nsc $pright [expr {$well_right - 0.3}] $strap(pfet)

    # IREF SWITCH
    # MEN stands right of the spines, below the bit switches, turned so that its gate contact
    # faces down. Its source reaches the foot of the REF spine on metal2, IREF leaves its drain
    # straight down to the bottom edge, and EN comes in on metal2.
    lassign $size(men) type w l
    set bottom 1.3
    set xm 128.4
    layout_place bias bias_men sky130_fd_pr__nfet_01v8 [list w $w l $l guard 0 topc 1 botc 0] \
        $xm [expr {$bottom + $w/2.0 - 0.155}] 180
    set x_source [expr {$xm - $l/2.0 - 0.145}]
    set y_link [expr {$bottom + 1.0}]
    bias_via1 $x_source $y_link
    layout_paint m2 [expr {$spine(REF) - 0.16}] [expr {$y_link - 0.13}] [expr {$x_source + 0.16}] [expr {$y_link + 0.13}]
    bias_via1 $spine(REF) $y_link
    bias_column $spine(REF) [expr {$y_link - 0.16}] [expr {$lane(REF) + 0.16}] 0.16
    set x_iref [expr {$xm + max(0.145, $l/2.0 - 0.02) + 0.265}]
    layout_paint m1 [expr {$xm + $l/2.0 + 0.03}] $bottom [expr {$x_iref + 0.115}] [expr {$bottom + 0.45}]
    bias_column $x_iref 0 [expr {$bottom + 0.45}]
    set y_en [expr {$bottom - 0.65}]
    layout_paint m1 [expr {$xm - 0.145}] [expr {$y_en - 0.2}] [expr {$xm + 0.145}] [expr {$bottom - 0.16}]
    bias_via1 $xm $y_en

    # EN down the right edge to MEN
    set x_en [expr {$width - 0.6}]
    layout_paint m2 [expr {$xm - 0.16}] [expr {$y_en - 0.15}] [expr {$x_en + 0.16}] [expr {$y_en + 0.15}]
    bias_via1 $x_en $y_en
    bias_column $x_en [expr {$y_en - 0.16}] [expr {$lane(EN) + 0.16}]
    bias_via1 $x_en $lane(EN)

    # Row tracks
    # REP, VCAS and VB4 rise to the mirror's tracks, SUM, SREF and REF end on their spines,
    # and EN and ENB run out to the right edge.
    foreach net {REP VCAS VB4} {
        bias_column $drop($net) [expr {$lane($net) - 0.16}] [expr {$track($net) + 0.16}]
        bias_via1 $drop($net) $lane($net)
        bias_via1 $drop($net) $track($net)
        lappend taps($net) $drop($net)
    }
    foreach net {SUM SREF REF} {
        bias_via1 $spine($net) $lane($net)
        lappend taps($net) $spine($net)
    }
    lappend taps(EN) [expr {$width - 0.16}]
    lappend taps(ENB) [expr {$width - 0.16}]
    foreach net $switch_tracks {
        set span [lsort -real $taps($net)]
        layout_paint m2 [expr {[lindex $span 0] - 0.16}] [expr {$lane($net) - 0.15}] \
            [expr {[lindex $span end] + 0.16}] [expr {$lane($net) + 0.15}]
    }

    # VSS PLANE
    # Metal3 over the whole cell, tied to the straps in the gaps between capacitors
    layout_paint m3 0 0 $width $height
    foreach x {0.44 32.1 64.7 97.3} {
        foreach row {0 2 4 6 8} {
            bias_ground $x [expr {$y($row) + 1.15}]
        }
    }
    foreach x {0.44 32.9 67.1 102.3} {
        bias_ground $x [expr {$y(10) + 1.15}]
    }
    bias_ground 102.3 [expr {$ys - 1.15}]

    # BYPASS CAPACITORS
    # The kit's cell joins its bottom plate to a metal4 strip along one side. The bottom row is
    # turned to put that strip on the lower edge and the top row on the upper edge, which keeps
    # the sides free for the top-plate bridges.
    set x 0.8
    foreach name {cv1 cv2 cv3 cv4} {
        if {$name eq "cv1"} {
            layout_place bias bias_cv sky130_fd_pr__cap_mim_m3_1 {w 30 l 30} [expr {$x + 15}] 16.27 90
        } else {
            layout_instance bias bias_cv [expr {$x + 15}] 16.27 90
        }
        set x [expr {$x + 32.6}]
    }
    foreach x {15.8 50.0} {
        layout_instance bias bias_cv $x 48.73 270
    }
    layout_place bias bias_cr sky130_fd_pr__cap_mim_m3_1 {w 31 l 31} 84.7 49.23 270
    layout_place bias bias_cb4 sky130_fd_pr__cap_mim_m3_1 {w 22 l 22} 115.4 44.73 270

    # Top-plate bridges
    foreach x {30.0 62.6 95.2} {
        layout_paint m4 $x 20.0 [expr {$x + 4.2}] 24.0
    }
    foreach x {20.0 50.0} {
        layout_paint m4 $x 31.0 [expr {$x + 4.0}] 34.0
    }

    # Risers
    foreach {net x x0 x1} {VCAS 32.9 30.0 35.8 REP 67.1 66.9 69.6 VB4 102.3 102.1 104.8} {
        bias_riser $x $track($net)
        layout_paint m4 $x0 [expr {$track($net) - 0.3}] $x1 [expr {$track($net) + 0.3}]
    }

    # PORTS
    set ports [list IREF metal1 [expr {$x_iref - 0.115}] 0 [expr {$x_iref + 0.115}] 0.5 \
                   EN metal2 [expr {$width - 0.5}] [expr {$lane(EN) - 0.15}] $width [expr {$lane(EN) + 0.15}]]
    foreach bit {0 1 2 3} {
        lappend ports T$bit metal2 [expr {$width - 0.5}] [expr {$switch_y($bit) + 0.75}] $width [expr {$switch_y($bit) + 1.05}]
    }
    foreach {net x} {REP 67.3 VCAS 33.5 VB4 102.6} {
        lappend ports $net metal4 $x [expr {$track($net) - 0.3}] [expr {$x + 0.7}] [expr {$track($net) + 0.3}]
    }
    lappend ports ENB metal2 [expr {$width - 0.5}] [expr {$lane(ENB) - 0.15}] $width [expr {$lane(ENB) + 0.15}]
    lappend ports VDD metal1 0.3 60.0 0.9 61.0 VSS metal3 0.1 0.1 1.0 0.4
    layout_ports $ports
}

layout_cell bias
