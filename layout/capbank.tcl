source [file join [file dirname [info script]] helpers.tcl]

# CAPBANK
# One contact of the smallest legal size, centred on x, y
proc capbank_cut {type x y} {
    set size [dict get {via1 0.26 via2 0.28 via4 1.18} $type]
    set half [expr {$size/2.0}]
    layout_paint $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Unit MIM with its switch below it, in the tile whose lower left corner is x, y
proc capbank_unit {x y bit} {
    set xs [expr {$x + 3.2}]
    set ys [expr {$y + 4.1}]
    layout_put capbank capbank_mim sky130_fd_pr__cap_mim_m3_1 {w 2.62 l 2.62} [expr {$x + 3.0}] [expr {$y + 6.76}]
    layout_put capbank capbank_switch sky130_fd_pr__nfet_01v8 {w 5.6 l 0.15 nf 1 guard 0 topc 1 botc 0} $xs $ys 90

    # SOURCE TO S
    layout_paint m1 [expr {$xs - 2.955}] [expr {$y + 3.0}] [expr {$xs + 2.5}] [expr {$ys - 0.105}]
    for {set step 0} {$step < 9} {incr step} {
        capbank_cut via1 [expr {$xs - 2.6 + 0.6*$step}] [expr {$y + 3.3}]
    }

    # DRAIN TO THE BOTTOM PLATE
    layout_paint m1 [expr {$xs - 2.955}] [expr {$ys + 0.105}] [expr {$xs + 2.5}] [expr {$y + 4.95}]
    layout_stack 1 2 [expr {$xs - 2.6}] [expr {$y + 4.55}] [expr {$xs + 2.2}] [expr {$y + 4.85}]
    layout_paint m3 [expr {$x + 0.76}] [expr {$y + 4.45}] [expr {$x + 5.24}] [expr {$y + 5.3}]

    # GATE TO ITS BIT LINE
    # Every stub crosses all four lines, so that only the cut tells one bit from another.
    set stub [expr {$xs + 2.92}]
    layout_paint m1 [expr {$stub - 0.13}] [expr {$y + 0.8}] [expr {$stub + 0.13}] [expr {$ys + 0.145}]
    capbank_cut via1 $stub [expr {$y + 1.05 + 0.5*$bit}]

    # TOP PLATE TO G
    capbank_cut via4 [expr {$x + 2.27}] [expr {$y + 6.76}]
}

# Dummy MIM with both plates joined on metal4
proc capbank_dummy {x y} {
    layout_put capbank capbank_mim sky130_fd_pr__cap_mim_m3_1 {w 2.62 l 2.62} [expr {$x + 3.0}] [expr {$y + 6.76}]
    layout_paint m4 [expr {$x + 3.2}] [expr {$y + 6.16}] [expr {$x + 4.9}] [expr {$y + 7.36}]
}

# Bottom plates of two tiles side by side, or one above the other
proc capbank_bridge {x y direction} {
    if {$direction eq "right"} {
        layout_paint m3 [expr {$x + 5.0}] [expr {$y + 6.26}] [expr {$x + 7.8}] [expr {$y + 7.26}]
    } else {
        layout_paint m3 [expr {$x + 2.5}] [expr {$y + 8.0}] [expr {$x + 3.5}] [expr {$y + 13.9}]
    }
}

# Bottom plate out to a metal4 line at x, on the right of the tile
proc capbank_exit {x y line} {
    layout_paint m4 [expr {$x + 4.74}] [expr {$y + 6.46}] [expr {$line + 0.15}] [expr {$y + 7.06}]
}

proc capbank_tap {x0 y0 x1 y1} {
    layout_paint psd [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    layout_paint li [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    if {$x1 - $x0 > $y1 - $y0} {
        set middle [expr {($y0 + $y1)/2.0}]
        layout_paint psc [expr {$x0 + 0.3}] [expr {$middle - 0.085}] [expr {$x1 - 0.3}] [expr {$middle + 0.085}]
    } else {
        set middle [expr {($x0 + $x1)/2.0}]
        layout_paint psc [expr {$middle - 0.085}] [expr {$y0 + 0.3}] [expr {$middle + 0.085}] [expr {$y1 - 0.3}]
    }
}

proc draw_capbank {} {
    set pitch_x 6.8
    set pitch_y 8.4
    set base 10.4           ;# lowest tile row, above the bleed resistors
    set left -5.2
    set right 41.6
    set top 61.6
    set ring 0.6

    cellname create capbank
    load capbank

    # ARRAY
    # Tiles are 6 by 6. The outer ring and the spare place (-) hold dummies.
    # The rows are listed from the top, so bit 3 lies highest.
    set rows {{3 3 3 3} {3 3 3 3} {2 2 2 2} {- 1 1 0}}
    for {set j 0} {$j < 6} {incr j} {
        for {set i 0} {$i < 6} {incr i} {
            set x [expr {$i*$pitch_x}]
            set y [expr {$base + $j*$pitch_y}]
            set bit -
            if {$i >= 1 && $i <= 4 && $j >= 1 && $j <= 4} {
                set bit [lindex $rows [expr {4 - $j}] [expr {$i - 1}]]
            }
            set bits($i,$j) $bit
            set corner($i,$j) [list $x $y]
            if {$bit eq "-"} {
                capbank_dummy $x $y
            } else {
                capbank_unit $x $y $bit
            }
        }
    }

    # DUMMY PLATES
    # The ring's plates are chained on metal3 and tied to VSS along the top.
    for {set step 0} {$step < 5} {incr step} {
        capbank_bridge {*}$corner($step,0) right
        capbank_bridge {*}$corner($step,5) right
        capbank_bridge {*}$corner(0,$step) up
        capbank_bridge {*}$corner(5,$step) up
    }
    capbank_bridge {*}$corner(0,1) right
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {$i*$pitch_x + 3.0}]
        layout_paint m3 [expr {$x - 0.5}] [expr {$base + 5*$pitch_y + 8.0}] [expr {$x + 0.5}] [expr {$top - 0.1}]
        layout_stack 1 2 [expr {$x - 0.4}] [expr {$top - 0.45}] [expr {$x + 0.4}] [expr {$top - 0.15}]
    }

    # BIT PLATES
    # Plates of one bit are joined on metal3 along a row and leave on metal4 in the gap right of
    # column 4. The lines there run P1, P0, P2, P3 from the left, so that no exit crosses another line.
    for {set j 1} {$j <= 4} {incr j} {
        for {set i 1} {$i < 4} {incr i} {
            set next [expr {$i + 1}]
            if {$bits($i,$j) ne "-" && $bits($i,$j) eq $bits($next,$j)} {
                capbank_bridge {*}$corner($i,$j) right
            }
        }
    }
    set gap [expr {4*$pitch_x + 5.7}]
    set slot(1) $gap
    set slot(0) [expr {$gap + 0.6}]
    set slot(2) [expr {$gap + 1.2}]
    set slot(3) [expr {$gap + 1.8}]
    capbank_exit {*}$corner(4,4) $slot(3)
    capbank_exit {*}$corner(4,3) $slot(3)
    capbank_exit {*}$corner(4,2) $slot(2)
    capbank_exit {*}$corner(4,1) $slot(0)

    # P1 leaves in the gap right of column 3 and reaches its line over bit 0's row lines.
    set x1 [expr {3*$pitch_x + 5.7}]
    set y1 [expr {$base + $pitch_y + 2.0}]
    capbank_exit {*}$corner(3,1) $x1
    layout_paint m4 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x1 + 0.15}] [expr {$base + $pitch_y + 7.06}]
    layout_paint m4 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$slot(1) + 0.15}] [expr {$y1 + 0.15}]

    # BLEED RESISTORS
    # Three straight strips each, in series, with P at the right end and S at the left.
    # The lines spread to 1.2 um under the bottom dummies, so that each via stack clears the others.
    set start(3) [expr {$base + 4*$pitch_y + 6.46}]
    set start(2) [expr {$base + 2*$pitch_y + 6.46}]
    set start(0) [expr {$base + $pitch_y + 6.46}]
    set start(1) [expr {$y1 - 0.15}]
    set turn(3) 15.1
    set turn(2) 14.5
    set turn(0) 13.9
    set turn(1) 13.3
    set spread(1) [expr {$slot(1) + 2.0}]
    set spread(0) [expr {$slot(1) + 3.2}]
    set spread(2) [expr {$slot(1) + 4.4}]
    set spread(3) [expr {$slot(1) + 5.6}]
    set level(0) 14.0
    set level(1) 10.2
    set level(2) 6.4
    set level(3) 2.6
    set head 17.665         ;# strip centre to contact centre
    set s_trunk -0.9
    foreach bit {0 1 2 3} {
        set xr [expr {$spread($bit) - $head}]
        set yr $level($bit)
        layout_put capbank capbank_bleed sky130_fd_pr__res_high_po_0p35 {l 33.333 nx 3 guard 0} $xr $yr 90
        set head_p [expr {$yr - 0.83}]
        set head_s [expr {$yr + 0.83}]
        set end_s [expr {$xr - $head}]
        layout_paint li [expr {$spread($bit) - 1.08}] [expr {$yr - 0.175}] [expr {$spread($bit) + 1.08}] [expr {$yr + 1.005}]
        layout_paint li [expr {$end_s - 1.08}] [expr {$yr - 1.005}] [expr {$end_s + 1.08}] [expr {$yr + 0.175}]
        foreach {xh yh} [list $spread($bit) $head_p $end_s $head_s] {
            layout_paint m1 [expr {$xh - 0.96}] [expr {$yh - 0.15}] [expr {$xh + 0.96}] [expr {$yh + 0.15}]
        }
        layout_stack 1 3 [expr {$spread($bit) - 0.16}] [expr {$head_p - 0.16}] [expr {$spread($bit) + 0.16}] [expr {$head_p + 0.16}]
        layout_paint m4 [expr {$slot($bit) - 0.15}] [expr {$turn($bit) - 0.15}] [expr {$slot($bit) + 0.15}] $start($bit)
        layout_paint m4 [expr {$slot($bit) - 0.15}] [expr {$turn($bit) - 0.15}] [expr {$spread($bit) + 0.15}] [expr {$turn($bit) + 0.15}]
        layout_paint m4 [expr {$spread($bit) - 0.15}] [expr {$head_p - 0.15}] [expr {$spread($bit) + 0.15}] [expr {$turn($bit) + 0.15}]
        layout_paint m1 [expr {$s_trunk - 0.26}] [expr {$head_s - 0.15}] $end_s [expr {$head_s + 0.15}]
        layout_stack 1 2 [expr {$s_trunk - 0.14}] [expr {$head_s - 0.14}] [expr {$s_trunk + 0.14}] [expr {$head_s + 0.14}]
    }

    # BIT LINES AND S
    # Each switch row has T0 to T3 and S on metal2, fed from trunks on metal3 at the left.
    set trunk(0) -4.1
    set trunk(1) -3.3
    set trunk(2) -2.5
    set trunk(3) -1.7
    set line_end [expr {4*$pitch_x + 6.4}]
    set row_top [expr {$base + 4*$pitch_y + 3.6}]
    foreach bit {0 1 2 3} {
        layout_paint m3 [expr {$trunk($bit) - 0.2}] 1.0 [expr {$trunk($bit) + 0.2}] $row_top
    }
    layout_paint m3 [expr {$s_trunk - 0.2}] 1.0 [expr {$s_trunk + 0.2}] $row_top
    for {set j 1} {$j <= 4} {incr j} {
        set y [expr {$base + $j*$pitch_y}]
        foreach bit {0 1 2 3} {
            set yl [expr {$y + 1.05 + 0.5*$bit}]
            layout_paint m2 [expr {$trunk(0) - 0.2}] [expr {$yl - 0.15}] $line_end [expr {$yl + 0.15}]
            capbank_cut via2 $trunk($bit) $yl
        }
        layout_paint m2 [expr {$s_trunk - 0.2}] [expr {$y + 3.0}] $line_end [expr {$y + 3.6}]
        capbank_cut via2 $s_trunk [expr {$y + 3.3}]

        # Body ties under each row
        capbank_tap $left [expr {$y + 0.1}] $right [expr {$y + 0.6}]
    }

    # G
    set bar0 [expr {$base + 5*$pitch_y + 0.6}]
    foreach i {1 2 3 4} {
        set x [expr {$i*$pitch_x}]
        layout_paint m5 [expr {$x + 1.47}] [expr {$base + $pitch_y}] [expr {$x + 3.07}] [expr {$bar0 + 1.6}]
    }
    layout_paint m5 [expr {$pitch_x + 1.47}] $bar0 [expr {4*$pitch_x + 3.07}] [expr {$bar0 + 1.6}]

    # GUARD RING
    capbank_tap $left 0 $right $ring
    capbank_tap $left [expr {$top - $ring}] $right $top
    capbank_tap $left 0 [expr {$left + $ring}] $top
    capbank_tap [expr {$right - $ring}] 0 $right $top
    layout_paint m1 $left 0 $right $ring
    layout_paint m1 $left [expr {$top - $ring}] $right $top
    layout_paint m1 $left 0 [expr {$left + $ring}] $top
    layout_paint m1 [expr {$right - $ring}] 0 $right $top
    layout_paint mcon [expr {$left + 0.3}] [expr {$top - 0.385}] [expr {$right - 0.3}] [expr {$top - 0.215}]

    # PORTS
    set ports [list \
        G m5 [expr {2*$pitch_x}] $bar0 [expr {2*$pitch_x + 1.6}] [expr {$bar0 + 1.6}] \
        S m3 [expr {$s_trunk - 0.2}] 1.0 [expr {$s_trunk + 0.2}] 1.6 \
        T0 m3 [expr {$trunk(0) - 0.2}] 1.0 [expr {$trunk(0) + 0.2}] 1.6 \
        T1 m3 [expr {$trunk(1) - 0.2}] 1.0 [expr {$trunk(1) + 0.2}] 1.6 \
        T2 m3 [expr {$trunk(2) - 0.2}] 1.0 [expr {$trunk(2) + 0.2}] 1.6 \
        T3 m3 [expr {$trunk(3) - 0.2}] 1.0 [expr {$trunk(3) + 0.2}] 1.6 \
        VSS m1 [expr {$left + 1.0}] 0.1 [expr {$left + 2.0}] 0.5]
    layout_ports $ports
}

layout_cell capbank
