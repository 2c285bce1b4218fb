source [file join [file dirname [info script]] helpers.tcl]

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
        layout_place cascode cascode_${island}_a sky130_fd_pr__nfet_01v8 [dict merge $lower [list nf $fingers]] $x $rowa
        layout_place cascode cascode_${island}_b sky130_fd_pr__nfet_01v8 [dict merge $upper [list nf $fingers]] $x $rowb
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
    layout_place cascode cascode_rb sky130_fd_pr__res_high_po_0p35 {l 19 guard 0} $resistor_x $resistor_y 90
    set head_g [expr {$resistor_x - 11.55}]

    # GUARD RING
    foreach {x0 y0 x1 y1} [list 0 0 $width $ring 0 [expr {$height - $ring}] $width $height \
                               0 0 $ring $height [expr {$width - $ring}] 0 $width $height] {
        layout_paint psd [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
        layout_paint li [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
        layout_paint m1 $x0 $y0 $x1 $y1
    }
    foreach {x0 y0 x1 y1} [list 0.3 0.215 [expr {$width - 0.3}] 0.385 \
                               0.3 [expr {$height - 0.385}] [expr {$width - 0.3}] [expr {$height - 0.215}] \
                               0.215 0.3 0.385 [expr {$height - 0.3}] \
                               [expr {$width - 0.385}] 0.3 [expr {$width - 0.215}] [expr {$height - 0.3}]] {
        layout_paint psc $x0 $y0 $x1 $y1
        layout_paint mcon $x0 $y0 $x1 $y1
    }

    # DUMMIES
    # Gates, strips and both rows in one piece of metal1 to the ring
    layout_paint m1 0.5 [expr {$rowa - 1.235}] [expr {$end(dummy_left) + 0.115}] [expr {$rowb + 1.235}]
    layout_paint m1 [expr {$start(dummy_right) - 0.115}] [expr {$rowa - 1.235}] [expr {$width - 0.5}] [expr {$rowb + 1.235}]

    # STRIPS
    foreach island {input_a replica input_b} {
        set fingers [dict get $islands $island]
        for {set strip 0} {$strip <= $fingers} {incr strip} {
            set x [expr {$start($island) + $strip*$pitch}]
            if {$strip % 2} {
                layout_paint m1 [expr {$x - 0.115}] $a1 [expr {$x + 0.115}] $b0
            } else {
                layout_paint via1 [expr {$x - 0.13}] [expr {$a0 + 0.1}] [expr {$x + 0.13}] [expr {$a1 - 0.1}]
                layout_paint via1 [expr {$x - 0.13}] [expr {$b0 + 0.1}] [expr {$x + 0.13}] [expr {$b1 - 0.1}]
            }
        }
        # S or VSS in row a, D or REP in row b
        layout_paint m2 [expr {$start($island) - 0.18}] $a0 [expr {$end($island) + 0.18}] $a1
        layout_paint m2 [expr {$start($island) - 0.18}] $b0 [expr {$end($island) + 0.18}] $b1
    }

    # MID AND RMID
    # A metal1 bar across the odd strips of each island, and MID on metal2 over the replica
    foreach island {input_a replica input_b} {
        layout_paint m1 [expr {$start($island) - 0.115}] $channel0 [expr {$end($island) + 0.115}] $channel1
    }
    foreach island {input_a input_b} {
        layout_stack 1 1 $start($island) [expr {$channel0 + 0.1}] $end($island) [expr {$channel1 - 0.1}]
    }
    layout_paint m2 $start(input_a) $channel0 $end(input_b) $channel1

    # GATES
    foreach island {input_a replica input_b} {
        set x0 [expr {$start($island) + 0.125}]
        set x1 [expr {$end($island) - 0.125}]
        if {$island eq "replica"} {
            # Kept under 3 um wide below the bar so that the wide-metal spacing does not reach the strips
            layout_paint m1 $x0 [expr {$rowa - 3.0}] $x1 [expr {$rowa - 1.005}]
            layout_paint m1 $x0 [expr {$resistor_y - 0.3}] [expr {$centre + 0.65}] [expr {$rowa - 3.0}]
        } else {
            # Stacks to G's metal4 every 4 um only. A bus on every metal along the row faced S's
            # stack across 0.75 um and loaded the gate to VSS, both of which squeeze the bank's range.
            # At 4 um no gate contact is more than one square of the 2 um metal1 bar from a stack,
            # about 0.13 ohm against M1's 2.5 ohm of gate.
            layout_paint m1 $x0 [expr {$rowa - 3.0}] $x1 [expr {$rowa - 1.005}]
            for {set x [expr {$x0 + 0.1}]} {$x < $x1 - 0.9} {set x [expr {$x + 4.0}]} {
                layout_stack 1 3 $x [expr {$rowa - 2.9}] [expr {$x + 0.8}] [expr {$rowa - 1.7}]
            }
        }
    }
    layout_paint m1 $head_g [expr {$resistor_y - 0.3}] [expr {$head_g + 2.1}] [expr {$rowa - 3.0}]
    layout_paint m1 [expr {$start(input_a) + 0.125}] [expr {$rowb + 1.005}] [expr {$end(input_b) - 0.125}] [expr {$rowb + 1.5}]
    layout_stack 1 1 [expr {$start(input_a) + 0.225}] [expr {$rowb + 1.1}] [expr {$end(input_b) - 0.225}] [expr {$rowb + 1.4}]

    # G
    # Metal4 runs the whole width, metal3 from the port to the first stack
    layout_paint m3 0 [expr {$rowa - 3.0}] [expr {$start(input_a) + 1.125}] [expr {$rowa - 1.6}]
    layout_paint m4 0 [expr {$rowa - 3.0}] [expr {$end(input_b) - 0.125}] [expr {$rowa - 1.6}]

    # S AND D
    # Each on metal3 over its own islands and on metal4 along the whole row
    foreach island {input_a input_b} {
        layout_stack 2 3 [expr {$start($island) - 0.08}] [expr {$a0 + 0.1}] [expr {$end($island) + 0.08}] [expr {$a1 - 0.1}]
        layout_stack 2 3 [expr {$start($island) - 0.08}] [expr {$b0 + 0.1}] [expr {$end($island) + 0.08}] [expr {$b1 - 0.1}]
    }
    layout_paint m3 0 $a0 $start(input_a) $a1
    layout_paint m4 0 $a0 [expr {$end(input_b) + 0.18}] $a1
    layout_paint m3 $end(input_b) $b0 $width $b1
    layout_paint m4 [expr {$start(input_a) - 0.18}] $b0 $width $b1

    # REPLICA
    # REP falls on metal3 from MBc's drains to MB's gates and the end of R_B, and on to the
    # bottom edge. VSS rises on metal3 from MB's sources to the top of the ring.
    set rep0 $start(replica)
    set rep1 [expr {$centre - 0.15}]
    set vss0 [expr {$centre + 0.15}]
    set vss1 $end(replica)
    layout_paint m3 $rep0 0 $rep1 $b1
    layout_stack 2 2 [expr {$rep0 + 0.1}] [expr {$b0 + 0.1}] [expr {$rep1 - 0.1}] [expr {$b1 - 0.1}]
    layout_stack 1 2 [expr {$rep0 + 0.1}] [expr {$resistor_y - 0.2}] [expr {$rep1 - 0.1}] [expr {$resistor_y + 0.2}]
    layout_paint m3 $vss0 $a0 $vss1 $height
    layout_stack 2 2 [expr {$vss0 + 0.1}] [expr {$a0 + 0.1}] [expr {$vss1 - 0.1}] [expr {$a1 - 0.1}]
    layout_stack 1 2 [expr {$vss0 + 0.1}] [expr {$height - 0.5}] [expr {$vss1 - 0.1}] [expr {$height - 0.1}]

    # VCAS
    layout_paint m2 0 [expr {$rowb + 1.0}] [expr {$end(input_b) - 0.125}] [expr {$rowb + 1.5}]

    # PORTS
    set ports [list \
        G m3 0.1 [expr {$rowa - 2.9}] 1.0 [expr {$rowa - 1.7}] \
        S m3 0.1 [expr {$a0 + 0.1}] 1.0 [expr {$a1 - 0.1}] \
        D m3 [expr {$width - 1.0}] [expr {$b0 + 0.1}] [expr {$width - 0.1}] [expr {$b1 - 0.1}] \
        VCAS m2 0.1 [expr {$rowb + 1.1}] 1.0 [expr {$rowb + 1.4}] \
        REP m3 [expr {$rep0 + 0.1}] 0.1 [expr {$rep1 - 0.1}] 0.5 \
        VSS m1 0.1 0.1 1.0 0.5]
    layout_ports $ports

    # Inner nets named for the testbench's probes
    layout_box [expr {$start(input_a) + 0.2}] [expr {$channel0 + 0.1}] [expr {$start(input_a) + 1.0}] [expr {$channel1 - 0.1}]
    label MID c m2
    layout_box [expr {$start(replica) + 0.2}] [expr {$channel0 + 0.1}] [expr {$start(replica) + 1.0}] [expr {$channel1 - 0.1}]
    label RMID c m1
}

layout_cell cascode
