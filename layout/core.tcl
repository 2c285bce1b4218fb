# COORDINATES
proc core_box {x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
}

proc core_paint {layer x0 y0 x1 y1} {
    core_box $x0 $y0 $x1 $y1
    paint $layer
}

# Cuts from level first to last (1 is via1, m1 to m2) in one region, each with metal 0.1 um around it
proc core_stack {first last x0 y0 x1 y1} {
    set metals {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    for {set level $first} {$level <= $last} {incr level} {
        foreach metal [lrange $metals [expr {$level - 1}] $level] {
            core_paint $metal [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
        }
        core_paint [lindex $vias [expr {$level - 1}]] $x0 $y0 $x1 $y1
    }
}

# A drawn cell placed in top with its origin at x, y
proc core_instance {top name x y {orient 0}} {
    load $top
    set parent [list [format %.3fum $x] [format %.3fum $y]]
    if {$orient == 0} {
        getcell $name child 0 0 parent {*}$parent
    } else {
        getcell $name $orient child 0 0 parent {*}$parent
    }
}

# One kit generator drawn in its own cell and placed
proc core_place {top name device parameters x y {orient 0}} {
    cellname create $name
    load $name
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
    core_instance $top $name $x $y $orient
}

proc core_label {name layer x0 y0 x1 y1 index} {
    core_box $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

proc core_write {cell} {
    load $cell
    select top cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
}

# CASCODE
proc draw_cascode {} {
    set pitch 0.54      ;# gate contacts on one side only, 0.54 um at L = 0.15 and 0.25 um alike
    set break 0.56      ;# strip to strip across a diffusion break
    set margin 1.3      ;# outer strip to cell edge, over the guard ring
    set ring 0.6
    set rowa 5.6        ;# origin of the M1 row
    set rowb [expr {$rowa + 3.4}]
    set finger {w 2 guard 0 min_allc 0 min_effl 0.25}

    cellname create cascode
    load cascode

    # ISLANDS
    # Row a holds M1 and MB with their gate contacts below, row b M2 and MBc with theirs above.
    # Even strips are S, VSS, D or REP. Odd strips are MID and RMID, which run straight up
    # from one row to the other and are joined in the channel between the rows.
    set islands {dummy_left 2 input_a 42 replica 8 input_b 43 dummy_right 2}
    set x $margin
    foreach {island fingers} $islands {
        set start($island) $x
        set end($island) [expr {$x + $fingers*$pitch}]
        set x [expr {$end($island) + $break}]
    }
    set width [expr {$end(dummy_right) + $margin}]
    set height [expr {$rowb + 2.4}]
    set centre [expr {($start(replica) + $end(replica))/2}]
    set lower [dict create {*}$finger l 0.15 topc 0 botc 1]
    set upper [dict create {*}$finger l 0.25 topc 1 botc 0]
    foreach {island fingers} $islands {
        set x [expr {($start($island) + $end($island))/2}]
        core_place cascode cascode_${island}_a sky130_fd_pr__nfet_01v8 [dict merge $lower [list nf $fingers]] $x $rowa
        core_place cascode cascode_${island}_b sky130_fd_pr__nfet_01v8 [dict merge $upper [list nf $fingers]] $x $rowb
    }

    # Diffusion and strip edges of both rows
    set a0 [expr {$rowa - 0.845}]
    set a1 [expr {$rowa + 1.155}]
    set b0 [expr {$rowb - 1.155}]
    set b1 [expr {$rowb + 0.845}]
    set channel0 [expr {$a1 + 0.14}]
    set channel1 [expr {$b0 - 0.14}]

    # R_B
    # Lies along the bottom, its REP end under the replica and its G end under M1.
    set resistor_y [expr {$rowa - 3.9}]
    set resistor_x [expr {$centre - 11.0}]
    core_place cascode cascode_rb sky130_fd_pr__res_high_po_0p35 {l 19 guard 0} $resistor_x $resistor_y 90
    set head_g [expr {$resistor_x - 11.55}]

    # GUARD RING
    foreach {x0 y0 x1 y1} [list 0 0 $width $ring 0 [expr {$height - $ring}] $width $height \
                               0 0 $ring $height [expr {$width - $ring}] 0 $width $height] {
        core_paint psd [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
        core_paint li [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
        core_paint m1 $x0 $y0 $x1 $y1
    }
    foreach {x0 y0 x1 y1} [list 0.3 0.215 [expr {$width - 0.3}] 0.385 \
                               0.3 [expr {$height - 0.385}] [expr {$width - 0.3}] [expr {$height - 0.215}] \
                               0.215 0.3 0.385 [expr {$height - 0.3}] \
                               [expr {$width - 0.385}] 0.3 [expr {$width - 0.215}] [expr {$height - 0.3}]] {
        core_paint psc $x0 $y0 $x1 $y1
        core_paint mcon $x0 $y0 $x1 $y1
    }

    # DUMMIES
    # Gates, strips and both rows in one piece of metal1 to the ring
    core_paint m1 0.5 [expr {$rowa - 1.235}] [expr {$end(dummy_left) + 0.115}] [expr {$rowb + 1.235}]
    core_paint m1 [expr {$start(dummy_right) - 0.115}] [expr {$rowa - 1.235}] [expr {$width - 0.5}] [expr {$rowb + 1.235}]

    # STRIPS
    foreach island {input_a replica input_b} {
        set fingers [dict get $islands $island]
        for {set strip 0} {$strip <= $fingers} {incr strip} {
            set x [expr {$start($island) + $strip*$pitch}]
            if {$strip % 2} {
                core_paint m1 [expr {$x - 0.115}] $a1 [expr {$x + 0.115}] $b0
            } else {
                core_paint via1 [expr {$x - 0.13}] [expr {$a0 + 0.1}] [expr {$x + 0.13}] [expr {$a1 - 0.1}]
                core_paint via1 [expr {$x - 0.13}] [expr {$b0 + 0.1}] [expr {$x + 0.13}] [expr {$b1 - 0.1}]
            }
        }
        # S or VSS in row a, D or REP in row b
        core_paint m2 [expr {$start($island) - 0.18}] $a0 [expr {$end($island) + 0.18}] $a1
        core_paint m2 [expr {$start($island) - 0.18}] $b0 [expr {$end($island) + 0.18}] $b1
    }

    # MID AND RMID
    # A metal1 bar across the odd strips of each island, and MID on metal2 over the replica
    foreach island {input_a replica input_b} {
        core_paint m1 [expr {$start($island) - 0.115}] $channel0 [expr {$end($island) + 0.115}] $channel1
    }
    foreach island {input_a input_b} {
        core_stack 1 1 $start($island) [expr {$channel0 + 0.1}] $end($island) [expr {$channel1 - 0.1}]
    }
    core_paint m2 $start(input_a) $channel0 $end(input_b) $channel1

    # GATES
    foreach island {input_a replica input_b} {
        set x0 [expr {$start($island) + 0.125}]
        set x1 [expr {$end($island) - 0.125}]
        if {$island eq "replica"} {
            # Kept under 3 um wide below the bar so that the wide-metal spacing does not reach the strips
            core_paint m1 $x0 [expr {$rowa - 3.0}] $x1 [expr {$rowa - 1.005}]
            core_paint m1 $x0 [expr {$resistor_y - 0.3}] [expr {$centre + 0.65}] [expr {$rowa - 3.0}]
        } else {
            core_paint m1 $x0 [expr {$rowa - 3.0}] $x1 [expr {$rowa - 1.005}]
            core_stack 1 3 [expr {$x0 + 0.1}] [expr {$rowa - 2.9}] [expr {$x1 - 0.1}] [expr {$rowa - 1.7}]
        }
    }
    core_paint m1 $head_g [expr {$resistor_y - 0.3}] [expr {$head_g + 2.1}] [expr {$rowa - 3.0}]
    core_paint m1 [expr {$start(input_a) + 0.125}] [expr {$rowb + 1.005}] [expr {$end(input_b) - 0.125}] [expr {$rowb + 1.5}]
    core_stack 1 1 [expr {$start(input_a) + 0.225}] [expr {$rowb + 1.1}] [expr {$end(input_b) - 0.225}] [expr {$rowb + 1.4}]

    # G
    # Metal2 and metal4 run the whole width, metal3 only where the replica's REP does not pass.
    core_paint m2 [expr {$end(input_a) - 0.125}] [expr {$rowa - 3.0}] [expr {$start(input_b) + 0.125}] [expr {$rowa - 1.6}]
    core_paint m3 0 [expr {$rowa - 3.0}] [expr {$start(input_a) + 0.125}] [expr {$rowa - 1.6}]
    core_paint m4 0 [expr {$rowa - 3.0}] [expr {$end(input_b) - 0.125}] [expr {$rowa - 1.6}]

    # S AND D
    # Each on metal3 over its own islands and on metal4 along the whole row
    foreach island {input_a input_b} {
        core_stack 2 3 [expr {$start($island) - 0.08}] [expr {$a0 + 0.1}] [expr {$end($island) + 0.08}] [expr {$a1 - 0.1}]
        core_stack 2 3 [expr {$start($island) - 0.08}] [expr {$b0 + 0.1}] [expr {$end($island) + 0.08}] [expr {$b1 - 0.1}]
    }
    core_paint m3 0 $a0 $start(input_a) $a1
    core_paint m4 0 $a0 [expr {$end(input_b) + 0.18}] $a1
    core_paint m3 $end(input_b) $b0 $width $b1
    core_paint m4 [expr {$start(input_a) - 0.18}] $b0 $width $b1

    # REPLICA
    # REP falls on metal3 from MBc's drains to MB's gates and the end of R_B, and on to the
    # bottom edge. VSS rises on metal3 from MB's sources to the top of the ring.
    set rep0 $start(replica)
    set rep1 [expr {$centre - 0.15}]
    set vss0 [expr {$centre + 0.15}]
    set vss1 $end(replica)
    core_paint m3 $rep0 0 $rep1 $b1
    core_stack 2 2 [expr {$rep0 + 0.1}] [expr {$b0 + 0.1}] [expr {$rep1 - 0.1}] [expr {$b1 - 0.1}]
    core_stack 1 2 [expr {$rep0 + 0.1}] [expr {$resistor_y - 0.2}] [expr {$rep1 - 0.1}] [expr {$resistor_y + 0.2}]
    core_paint m3 $vss0 $a0 $vss1 $height
    core_stack 2 2 [expr {$vss0 + 0.1}] [expr {$a0 + 0.1}] [expr {$vss1 - 0.1}] [expr {$a1 - 0.1}]
    core_stack 1 2 [expr {$vss0 + 0.1}] [expr {$height - 0.5}] [expr {$vss1 - 0.1}] [expr {$height - 0.1}]

    # VCAS
    core_paint m2 0 [expr {$rowb + 1.0}] [expr {$end(input_b) - 0.125}] [expr {$rowb + 1.5}]

    # PORTS
    set ports [list \
        G m3 0.1 [expr {$rowa - 2.9}] 1.0 [expr {$rowa - 1.7}] \
        S m3 0.1 [expr {$a0 + 0.1}] 1.0 [expr {$a1 - 0.1}] \
        D m3 [expr {$width - 1.0}] [expr {$b0 + 0.1}] [expr {$width - 0.1}] [expr {$b1 - 0.1}] \
        VCAS m2 0.1 [expr {$rowb + 1.1}] 1.0 [expr {$rowb + 1.4}] \
        REP m3 [expr {$rep0 + 0.1}] 0.1 [expr {$rep1 - 0.1}] 0.5 \
        VSS m1 0.1 0.1 1.0 0.5]
    set index 0
    foreach {name layer x0 y0 x1 y1} $ports {
        core_label $name $layer $x0 $y0 $x1 $y1 [incr index]
    }

    # Inner nets named for the testbench's probes
    core_box [expr {$start(input_a) + 0.2}] [expr {$channel0 + 0.1}] [expr {$start(input_a) + 1.0}] [expr {$channel1 - 0.1}]
    label MID c m2
    core_box [expr {$start(replica) + 0.2}] [expr {$channel0 + 0.1}] [expr {$start(replica) + 1.0}] [expr {$channel1 - 0.1}]
    label RMID c m1
}

# CAPBANK
# Each generator is run once and its cell placed again for the other copies
proc capbank_put {name device parameters x y {orient 0}} {
    if {[lsearch [cellname list allcells] $name] < 0} {
        core_place capbank $name $device $parameters $x $y $orient
        return
    }
    core_instance capbank $name $x $y $orient
}

# One contact of the smallest legal size, centred on x, y
proc capbank_cut {type x y} {
    set size [dict get {via1 0.26 via2 0.28 via4 1.18} $type]
    set half [expr {$size/2.0}]
    core_paint $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Unit MIM with its switch below it, in the tile whose lower left corner is x, y
proc capbank_unit {x y bit} {
    set xs [expr {$x + 3.2}]
    set ys [expr {$y + 4.1}]
    capbank_put capbank_mim sky130_fd_pr__cap_mim_m3_1 {w 2.62 l 2.62} [expr {$x + 3.0}] [expr {$y + 6.76}]
    capbank_put capbank_switch sky130_fd_pr__nfet_01v8 {w 5.6 l 0.15 nf 1 guard 0 topc 1 botc 0} $xs $ys 90

    # SOURCE TO S
    core_paint m1 [expr {$xs - 2.955}] [expr {$y + 3.0}] [expr {$xs + 2.5}] [expr {$ys - 0.105}]
    for {set step 0} {$step < 9} {incr step} {
        capbank_cut via1 [expr {$xs - 2.6 + 0.6*$step}] [expr {$y + 3.3}]
    }

    # DRAIN TO THE BOTTOM PLATE
    core_paint m1 [expr {$xs - 2.955}] [expr {$ys + 0.105}] [expr {$xs + 2.5}] [expr {$y + 4.95}]
    core_stack 1 2 [expr {$xs - 2.6}] [expr {$y + 4.55}] [expr {$xs + 2.2}] [expr {$y + 4.85}]
    core_paint m3 [expr {$x + 0.76}] [expr {$y + 4.45}] [expr {$x + 5.24}] [expr {$y + 5.3}]

    # GATE TO ITS BIT LINE
    # Every stub crosses all four lines, so that only the cut tells one bit from another.
    set stub [expr {$xs + 2.92}]
    core_paint m1 [expr {$stub - 0.13}] [expr {$y + 0.8}] [expr {$stub + 0.13}] [expr {$ys + 0.145}]
    capbank_cut via1 $stub [expr {$y + 1.05 + 0.5*$bit}]

    # TOP PLATE TO G
    capbank_cut via4 [expr {$x + 2.27}] [expr {$y + 6.76}]
}

# Dummy MIM with both plates joined on metal4
proc capbank_dummy {x y} {
    capbank_put capbank_mim sky130_fd_pr__cap_mim_m3_1 {w 2.62 l 2.62} [expr {$x + 3.0}] [expr {$y + 6.76}]
    core_paint m4 [expr {$x + 3.2}] [expr {$y + 6.16}] [expr {$x + 4.9}] [expr {$y + 7.36}]
}

# Bottom plates of two tiles side by side, or one above the other
proc capbank_bridge {x y direction} {
    if {$direction eq "right"} {
        core_paint m3 [expr {$x + 5.0}] [expr {$y + 6.26}] [expr {$x + 7.8}] [expr {$y + 7.26}]
    } else {
        core_paint m3 [expr {$x + 2.5}] [expr {$y + 8.0}] [expr {$x + 3.5}] [expr {$y + 13.9}]
    }
}

# Bottom plate out to a metal4 line at x, on the right of the tile
proc capbank_exit {x y line} {
    core_paint m4 [expr {$x + 4.74}] [expr {$y + 6.46}] [expr {$line + 0.15}] [expr {$y + 7.06}]
}

proc capbank_tap {x0 y0 x1 y1} {
    core_paint psd [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    core_paint li [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    if {$x1 - $x0 > $y1 - $y0} {
        set middle [expr {($y0 + $y1)/2.0}]
        core_paint psc [expr {$x0 + 0.3}] [expr {$middle - 0.085}] [expr {$x1 - 0.3}] [expr {$middle + 0.085}]
    } else {
        set middle [expr {($x0 + $x1)/2.0}]
        core_paint psc [expr {$middle - 0.085}] [expr {$y0 + 0.3}] [expr {$middle + 0.085}] [expr {$y1 - 0.3}]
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
        core_paint m3 [expr {$x - 0.5}] [expr {$base + 5*$pitch_y + 8.0}] [expr {$x + 0.5}] [expr {$top - 0.1}]
        core_stack 1 2 [expr {$x - 0.4}] [expr {$top - 0.45}] [expr {$x + 0.4}] [expr {$top - 0.15}]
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
    core_paint m4 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x1 + 0.15}] [expr {$base + $pitch_y + 7.06}]
    core_paint m4 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$slot(1) + 0.15}] [expr {$y1 + 0.15}]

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
        capbank_put capbank_bleed sky130_fd_pr__res_high_po_0p35 {l 33.333 nx 3 guard 0} $xr $yr 90
        set head_p [expr {$yr - 0.83}]
        set head_s [expr {$yr + 0.83}]
        set end_s [expr {$xr - $head}]
        core_paint li [expr {$spread($bit) - 1.08}] [expr {$yr - 0.175}] [expr {$spread($bit) + 1.08}] [expr {$yr + 1.005}]
        core_paint li [expr {$end_s - 1.08}] [expr {$yr - 1.005}] [expr {$end_s + 1.08}] [expr {$yr + 0.175}]
        foreach {xh yh} [list $spread($bit) $head_p $end_s $head_s] {
            core_paint m1 [expr {$xh - 0.96}] [expr {$yh - 0.15}] [expr {$xh + 0.96}] [expr {$yh + 0.15}]
        }
        core_stack 1 3 [expr {$spread($bit) - 0.16}] [expr {$head_p - 0.16}] [expr {$spread($bit) + 0.16}] [expr {$head_p + 0.16}]
        core_paint m4 [expr {$slot($bit) - 0.15}] [expr {$turn($bit) - 0.15}] [expr {$slot($bit) + 0.15}] $start($bit)
        core_paint m4 [expr {$slot($bit) - 0.15}] [expr {$turn($bit) - 0.15}] [expr {$spread($bit) + 0.15}] [expr {$turn($bit) + 0.15}]
        core_paint m4 [expr {$spread($bit) - 0.15}] [expr {$head_p - 0.15}] [expr {$spread($bit) + 0.15}] [expr {$turn($bit) + 0.15}]
        core_paint m1 [expr {$s_trunk - 0.26}] [expr {$head_s - 0.15}] $end_s [expr {$head_s + 0.15}]
        core_stack 1 2 [expr {$s_trunk - 0.14}] [expr {$head_s - 0.14}] [expr {$s_trunk + 0.14}] [expr {$head_s + 0.14}]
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
        core_paint m3 [expr {$trunk($bit) - 0.2}] 1.0 [expr {$trunk($bit) + 0.2}] $row_top
    }
    core_paint m3 [expr {$s_trunk - 0.2}] 1.0 [expr {$s_trunk + 0.2}] $row_top
    for {set j 1} {$j <= 4} {incr j} {
        set y [expr {$base + $j*$pitch_y}]
        foreach bit {0 1 2 3} {
            set yl [expr {$y + 1.05 + 0.5*$bit}]
            core_paint m2 [expr {$trunk(0) - 0.2}] [expr {$yl - 0.15}] $line_end [expr {$yl + 0.15}]
            capbank_cut via2 $trunk($bit) $yl
        }
        core_paint m2 [expr {$s_trunk - 0.2}] [expr {$y + 3.0}] $line_end [expr {$y + 3.6}]
        capbank_cut via2 $s_trunk [expr {$y + 3.3}]

        # Body ties under each row
        capbank_tap $left [expr {$y + 0.1}] $right [expr {$y + 0.6}]
    }

    # G
    set bar0 [expr {$base + 5*$pitch_y + 0.6}]
    foreach i {1 2 3 4} {
        set x [expr {$i*$pitch_x}]
        core_paint m5 [expr {$x + 1.47}] [expr {$base + $pitch_y}] [expr {$x + 3.07}] [expr {$bar0 + 1.6}]
    }
    core_paint m5 [expr {$pitch_x + 1.47}] $bar0 [expr {4*$pitch_x + 3.07}] [expr {$bar0 + 1.6}]

    # GUARD RING
    capbank_tap $left 0 $right $ring
    capbank_tap $left [expr {$top - $ring}] $right $top
    capbank_tap $left 0 [expr {$left + $ring}] $top
    capbank_tap [expr {$right - $ring}] 0 $right $top
    core_paint m1 $left 0 $right $ring
    core_paint m1 $left [expr {$top - $ring}] $right $top
    core_paint m1 $left 0 [expr {$left + $ring}] $top
    core_paint m1 [expr {$right - $ring}] 0 $right $top
    core_paint mcon [expr {$left + 0.3}] [expr {$top - 0.385}] [expr {$right - 0.3}] [expr {$top - 0.215}]

    # PORTS
    set ports [list \
        G m5 [expr {2*$pitch_x}] $bar0 [expr {2*$pitch_x + 1.6}] [expr {$bar0 + 1.6}] \
        S m3 [expr {$s_trunk - 0.2}] 1.0 [expr {$s_trunk + 0.2}] 1.6 \
        T0 m3 [expr {$trunk(0) - 0.2}] 1.0 [expr {$trunk(0) + 0.2}] 1.6 \
        T1 m3 [expr {$trunk(1) - 0.2}] 1.0 [expr {$trunk(1) + 0.2}] 1.6 \
        T2 m3 [expr {$trunk(2) - 0.2}] 1.0 [expr {$trunk(2) + 0.2}] 1.6 \
        T3 m3 [expr {$trunk(3) - 0.2}] 1.0 [expr {$trunk(3) + 0.2}] 1.6 \
        VSS m1 [expr {$left + 1.0}] 0.1 [expr {$left + 2.0}] 0.5]
    set index 0
    foreach {name layer x0 y0 x1 y1} $ports {
        core_label $name $layer $x0 $y0 $x1 $y1 [incr index]
    }
}

# BIAS
proc bias_via1 {x y} {
    core_paint m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    core_paint m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    core_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc bias_gate {x y} {
    core_paint m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    core_paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc bias_column {x y0 y1 {half 0.115}} {
    core_paint m1 [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# Tap strip under a supply strap
proc bias_band {tap contact x0 x1 y} {
    core_paint $tap $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    core_paint li [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    core_paint $contact [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    core_paint mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    core_paint m1 $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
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
        core_paint m1 [expr {$x - $offset - 0.115}] [expr {min($strap, $gate_y + $s*0.115)}] \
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
    core_box [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    erase m3
    core_paint m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    core_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    core_paint m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    core_paint via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc bias_ground {x y} {
    core_stack 1 2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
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

    core_place bias bias_nunit sky130_fd_pr__nfet_01v8 {w 1 l 4 guard 0 topc 1 botc 0 viagate 0} $x_first $y(0) 180
    set rows [lreverse $dac_rows]
    for {set row 0} {$row < 11} {incr row} {
        set s [expr {$row % 2 ? 1 : -1}]
        set lowest [expr {$s > 0 ? $y($row) + 1.1 : $y($row) - 4.1}]
        for {set column 0} {$column < 25} {incr column} {
            set x [expr {$x_first + $column*$pitch}]
            if {$row || $column} {
                core_instance bias bias_nunit $x $y($row) [expr {$s > 0 ? 0 : 180}]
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
            core_paint m2 [expr {$x_first + $pitch - 2.45}] [expr {$level - 0.15}] [expr {$spine($net) + 0.16}] [expr {$level + 0.15}]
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
            core_place bias bias_switch sky130_fd_pr__nfet_01v8 {w 1 l 0.15 guard 0 topc 1 botc 0} $x_switch $ys
        } else {
            core_instance bias bias_switch $x_switch $ys 0
        }
        core_paint m2 [expr {$spine(N$bit) - 0.16}] [expr {$ys - 0.55}] [expr {$x_switch - 0.06}] [expr {$ys - 0.25}]
        bias_via1 $spine(N$bit) [expr {$ys - 0.4}]
        bias_via1 [expr {$x_switch - 0.22}] [expr {$ys - 0.4}]
        core_paint m2 [expr {$spine(SUM) - 0.16}] [expr {$ys - 0.05}] [expr {$x_switch + 0.38}] [expr {$ys + 0.25}]
        bias_via1 $spine(SUM) [expr {$ys + 0.1}]
        bias_via1 [expr {$x_switch + 0.22}] [expr {$ys + 0.1}]
        bias_column $x_switch [expr {$ys + 0.5}] [expr {$ys + 1.06}] 0.145
        bias_via1 $x_switch [expr {$ys + 0.9}]
        core_paint m2 [expr {$x_switch - 0.16}] [expr {$ys + 0.75}] $width [expr {$ys + 1.05}]
    }

    # PMOS MIRROR
    # The SUM mirror in two rows, point-symmetric like the DAC, and the SREF mirror in one
    # row segment about its own centre.
    # Letters give the device (R MPR, D MPD, V MPV, 4 MP4, S MPS, d dummy), top row first.
    set mirror_rows {
        dRRRRRRRDRRRRRVVRRRRRDRRRRRRRddddddddd
        dRRRRRRRDRRRRRVVRRRRRDRRRRRRRd44S4S44d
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

    core_place bias bias_punit sky130_fd_pr__pfet_01v8 {w 8 l 1 guard 0 topc 1 botc 0 viagate 0} $px_first $ya
    foreach pattern [lreverse $mirror_rows] yrow [list $ya $yb] s {1 -1} {
        for {set column 0} {$column < [string length $pattern]} {incr column} {
            set x [expr {$px_first + $column*$ppitch}]
            if {$s < 0 || $column} {
                core_instance bias bias_punit $x $yrow [expr {$s > 0 ? 0 : 180}]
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
        core_paint m1 0.3 [expr {$yband - 0.3}] [expr {$px_first - 0.79}] [expr {$yband + 0.3}]
    }
    core_paint m1 0.3 [expr {$ya - 4.975}] 0.9 [expr {$yb + 4.975}]
    core_paint nwell 1.0 [expr {$ya - 5.4}] [expr {$pright + 0.56}] [expr {$yb + 5.45}]

    # VCAS STACK AND SINK DIODE
    # Right of the well, under the mirror's tracks. NX has a track of its own over the stack.
    set ys [expr {$ya + 3.5}]
    set x 74.51
    set stack {}
    foreach {name length count} {mca 6 4 mcb 2 4 m4d 0.5 1} {
        for {set index 0} {$index < $count} {incr index} {
            set x [expr {$x + $length/2 + 0.29}]
            if {$index == 0} {
                core_place bias bias_$name sky130_fd_pr__nfet_01v8 [list w 1 l $length guard 0 topc 1 botc 0 viagate 0] $x $ys
            } else {
                core_instance bias bias_$name $x $ys 0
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
                bias_wire $x $ys 1 $shape strap $track(VB4) $track(VB4)
                core_paint m1 [expr {$x - 0.145}] [expr {$ys + 0.505}] [expr {$x + 0.525}] [expr {$track(VB4) + 0.16}]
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
        core_paint m2 $start [expr {$track($net) - 0.15}] $end [expr {$track($net) + 0.15}]
    }
    core_paint m2 [expr {$mca_first + 2.945}] [expr {$track(NX) - 0.15}] [expr {$mcb_last - 0.945}] [expr {$track(NX) + 0.15}]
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
        core_place bias bias_$name sky130_fd_pr__${type}_01v8 [list w $w l $l guard 0 topc 1 botc 0] \
            $xc [expr {$bottom + $w/2.0 + [dict get $lift $type]}]
        if {$type eq "pfet"} {
            set well_top [expr {max($well_top, $top + 0.4)}]
        }

        # Source strip down to the strap
        core_paint m1 [expr {$xc - $l/2.0 - 0.26}] $strap($type) [expr {$xc - $l/2.0 - 0.03}] [expr {$bottom + 0.2}]

        # Drain column, clear of the gate contact's metal1 by 0.15 um
        set xd [expr {$xc + max(0.145, $l/2.0 - 0.02) + 0.265}]
        core_paint m1 [expr {$xc + $l/2.0 + 0.03}] [expr {$top - 0.25}] [expr {$xd + 0.115}] $top
        bias_column $xd [expr {$top - 0.25}] [expr {$lane($drain) + 0.16}]
        bias_via1 $xd $lane($drain)
        lappend taps($drain) $xd

        # Gate column
        bias_column $xc [expr {$top + [dict get $contact $type]}] [expr {$lane($gate) + 0.16}]
        bias_via1 $xc $lane($gate)
        lappend taps($gate) $xc
        set x [expr {$xd + 0.915}]      ;# next diffusion 0.8 um past this drain column
    }
    core_paint nwell $pright [expr {$ya - 5.4}] $well_right $well_top
    bias_band nsd nsc $pright [expr {$well_right - 0.3}] $strap(pfet)

    # IREF SWITCH
    # MEN stands right of the spines, below the bit switches, turned so that its gate contact
    # faces down. Its source reaches the foot of the REF spine on metal2, IREF leaves its drain
    # straight down to the bottom edge, and EN comes in on metal2.
    lassign $size(men) type w l
    set bottom 1.3
    set xm 128.4
    core_place bias bias_men sky130_fd_pr__nfet_01v8 [list w $w l $l guard 0 topc 1 botc 0] \
        $xm [expr {$bottom + $w/2.0 - 0.155}] 180
    set x_source [expr {$xm - $l/2.0 - 0.145}]
    set y_link [expr {$bottom + 1.0}]
    bias_via1 $x_source $y_link
    core_paint m2 [expr {$spine(REF) - 0.16}] [expr {$y_link - 0.13}] [expr {$x_source + 0.16}] [expr {$y_link + 0.13}]
    bias_via1 $spine(REF) $y_link
    bias_column $spine(REF) [expr {$y_link - 0.16}] [expr {$lane(REF) + 0.16}] 0.16
    set x_iref [expr {$xm + max(0.145, $l/2.0 - 0.02) + 0.265}]
    core_paint m1 [expr {$xm + $l/2.0 + 0.03}] $bottom [expr {$x_iref + 0.115}] [expr {$bottom + 0.45}]
    bias_column $x_iref 0 [expr {$bottom + 0.45}]
    set y_en [expr {$bottom - 0.65}]
    core_paint m1 [expr {$xm - 0.145}] [expr {$y_en - 0.2}] [expr {$xm + 0.145}] [expr {$bottom - 0.16}]
    bias_via1 $xm $y_en

    # EN down the right edge to MEN
    set x_en [expr {$width - 0.6}]
    core_paint m2 [expr {$xm - 0.16}] [expr {$y_en - 0.15}] [expr {$x_en + 0.16}] [expr {$y_en + 0.15}]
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
        core_paint m2 [expr {[lindex $span 0] - 0.16}] [expr {$lane($net) - 0.15}] \
            [expr {[lindex $span end] + 0.16}] [expr {$lane($net) + 0.15}]
    }

    # VSS PLANE
    # Metal3 over the whole cell, tied to the straps in the gaps between capacitors
    core_paint m3 0 0 $width $height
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
            core_place bias bias_cv sky130_fd_pr__cap_mim_m3_1 {w 30 l 30} [expr {$x + 15}] 16.27 90
        } else {
            core_instance bias bias_cv [expr {$x + 15}] 16.27 90
        }
        set x [expr {$x + 32.6}]
    }
    foreach x {15.8 50.0} {
        core_instance bias bias_cv $x 48.73 270
    }
    core_place bias bias_cr sky130_fd_pr__cap_mim_m3_1 {w 31 l 31} 84.7 49.23 270
    core_place bias bias_cb4 sky130_fd_pr__cap_mim_m3_1 {w 22 l 22} 115.4 44.73 270

    # Top-plate bridges
    foreach x {30.0 62.6 95.2} {
        core_paint m4 $x 20.0 [expr {$x + 4.2}] 24.0
    }
    foreach x {20.0 50.0} {
        core_paint m4 $x 31.0 [expr {$x + 4.0}] 34.0
    }

    # Risers
    foreach {net x x0 x1} {VCAS 32.9 30.0 35.8 REP 67.1 66.9 69.6 VB4 102.3 102.1 104.8} {
        bias_riser $x $track($net)
        core_paint m4 $x0 [expr {$track($net) - 0.3}] $x1 [expr {$track($net) + 0.3}]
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
    set index 0
    foreach {name layer x0 y0 x1 y1} $ports {
        core_label $name $layer $x0 $y0 $x1 $y1 [incr index]
    }
}

# CELLS
set cells {cascode capbank bias}
if {[info exists env(CORE_CELLS)]} {
    set cells $env(CORE_CELLS)
}
foreach cell $cells {
    draw_$cell
    core_write $cell
}
quit -noprompt
