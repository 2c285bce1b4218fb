source [file join [file dirname [info script]] helpers.tcl]

# DECAP
# Substrate tie along the bottom edge, up to the VSS plane on metal3
proc decap_tap {x0 x1} {
    layout_paint psd $x0 0.2 $x1 0.8
    layout_paint li $x0 0.2 $x1 0.8
    layout_paint psc [expr {$x0 + 0.3}] 0.415 [expr {$x1 - 0.3}] 0.585
    layout_paint mcon [expr {$x0 + 0.3}] 0.415 [expr {$x1 - 0.3}] 0.585
    layout_paint m1 $x0 0.2 $x1 0.8
    for {set x [expr {$x0 + 2.0}]} {$x < $x1 - 4.0} {set x [expr {$x + 20.0}]} {
        layout_stack 1 2 $x 0.35 [expr {$x + 2.0}] 0.65
    }
}

# Top plates of the three columns of one unit, joined on metal5 at the inner edge of the row
# next to the rails, so that the rails' metal5 can cover the rest of that row
proc decap_tie {xu yu side} {
    set y [expr {$yu + $side*16.1}]
    for {set column 0} {$column < 3} {incr column} {
        set x0 [expr {$xu - 43.42 + 29.61*$column}]
        layout_paint via4 [expr {$x0 + 0.5}] [expr {$y - 0.6}] [expr {$x0 + 25.66}] [expr {$y + 0.6}]
    }
    layout_paint m5 [expr {$xu - 43.2}] [expr {$y - 0.8}] [expr {$xu + 41.7}] [expr {$y + 0.8}]
}

# One series poly at x, y. Its head on the unit's side goes up to metal4 and onto the top plate
# of the column whose strip runs from strip0 to strip1; the other head goes up to the rail on metal5.
proc decap_poly {name w l x y side strip0 strip1 strip_end} {
    layout_put decap $name sky130_fd_pr__res_generic_po [list w $w l $l guard 0] $x $y
    set half [expr {$l/2.0}]
    set left [expr {$x - $w/2.0 + 0.3}]
    set right [expr {$x + $w/2.0 - 0.3}]
    set near0 [expr {$y + $side*($half + 0.155)}]
    set near1 [expr {$y + $side*($half + 2.0)}]
    set far0 [expr {$y - $side*($half + 0.155)}]
    set far1 [expr {$y - $side*($half + 2.0)}]

    # HEAD TO THE RAIL
    layout_stack 1 4 $left [expr {min($near0, $near1)}] $right [expr {max($near0, $near1)}]

    # HEAD TO THE TOP PLATE
    set plate0 [expr {max($left, $strip0 + 0.3)}]
    set plate1 [expr {min($right, $strip1 - 0.3)}]
    layout_stack 1 3 $plate0 [expr {min($far0, $far1)}] $plate1 [expr {max($far0, $far1)}]
    layout_paint m4 [expr {$plate0 - 0.1}] [expr {min($far1, $strip_end)}] \
        [expr {$plate1 + 0.1}] [expr {max($far1, $strip_end)}]
}

proc draw_decap {} {
    set pitch 88.83         ;# one 3 x 3 unit and the 1.2 um plate gap of its own columns
    set x_first 44.815
    set y_low 43.725
    set y_high 135.3
    set y_poly 89.5         ;# each head's metal3 clears the nearer plate by 1.34 um (capm.11)
    set right 267.3
    set top 178.0

    cellname create decap
    load decap

    # UNITS
    # The kit's generator stops at 30 um, so each unit is nine 26.55 um plates (12.83 pF,
    # an 80 um unit within 0.6 % at every corner).
    # VDD_RF takes the two left columns, VDD the right one.
    for {set column 0} {$column < 3} {incr column} {
        set x [expr {$x_first + $column*$pitch}]
        layout_put decap decap_unit sky130_fd_pr__cap_mim_m3_1 {w 26.55 l 26.55 nx 3 ny 3} $x $y_low
        layout_put decap decap_unit sky130_fd_pr__cap_mim_m3_1 {w 26.55 l 26.55 nx 3 ny 3} $x $y_high
        decap_tie $x $y_low 1
        decap_tie $x $y_high -1
    }

    # SERIES POLY
    # VDD_RF: 22.5 x 1.73 um, 66 contacts a head. VDD: 30 x 1.71 um, 88 contacts a head.
    # The generator puts each contact row 1.9 um of poly beyond the body, and that poly is
    # counted with the contacts as the heads that the level above carries.
    # kind, unit column, row, and the plate column that the head lands on
    set units {
        rf 0 low 0 rf 0 high 1
        rf 1 low 0 rf 1 high 1
        dd 2 low 2 dd 2 high 0
    }
    set sizes {rf {22.5 1.73} dd {30 1.71}}
    foreach {kind column row strip} $units {
        set xu [expr {$x_first + $column*$pitch}]
        set strip0 [expr {$xu - 43.42 + 29.61*$strip}]
        set strip1 [expr {$strip0 + 26.16}]
        if {$row eq "low"} {
            set side 1
            set strip_end [expr {$y_low + 42.225 - 0.5}]
        } else {
            set side -1
            set strip_end [expr {$y_high - 42.225 + 0.5}]
        }
        lassign [dict get $sizes $kind] w l
        decap_poly decap_$kind $w $l [expr {($strip0 + $strip1)/2.0}] $y_poly $side $strip0 $strip1 $strip_end
    }

    # RAILS
    # Metal5 over the poly band and the near rows adds about 0.03 ohm in series with each rail's units,
    # which the extraction does not see.
    set rail0 [expr {$y_low + 18.5}]
    set rail1 [expr {$y_high - 18.5}]
    layout_paint m5 0 $rail0 175.0 $rail1
    layout_paint m5 176.6 $rail0 $right $rail1

    # VSS PLANE
    # The bottom plates of each row are joined on metal3, and the rows meet between the polys.
    layout_paint m3 1.0 0 266.29 [expr {$y_low + 41.625}]
    layout_paint m3 1.0 [expr {$y_high - 41.625}] 266.29 $top
    foreach {x0 x1} {27.0 31.5 57.0 90.5 116.0 120.0 146.0 175.5 209.0 234.5} {
        layout_paint m3 $x0 [expr {$y_low + 41.0}] $x1 [expr {$y_high - 41.0}]
    }
    decap_tap 1.0 266.29

    # PORTS
    set ports [list \
        VDD_RF m5 0 80.0 1.0 100.0 \
        VDD m5 [expr {$right - 1.0}] 80.0 $right 100.0 \
        VSS m3 120.0 0 140.0 1.0]
    layout_ports $ports
}

layout_cell decap
