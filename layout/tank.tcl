source [file join [file dirname [info script]] helpers.tcl]

# TANK
proc draw_tank {} {
    set length 3.5          ;# R_q body, as in the schematic
    set side 18.03          ;# MIM, as in the schematic
    set half [expr {$side/2}]
    set cx [expr {$half + 0.93}]    ;# MIM centre, its bottom plate at the left edge
    set cy [expr {$half + 2.2}]     ;# bottom plate 2 um above the port edge
    set rx 24.0             ;# R_q centre, its ring 1.37 um clear of the 18.03 um MIM's bottom plate
    set ry 9.0
    set width 26.8

    cellname create tank
    load tank

    # MIM
    # Turned by 180 degrees, so that the generator's bottom-plate strip on metal4 lies at the
    # left, away from the ports and from the route to R_q.
    layout_place tank tank_mim sky130_fd_pr__cap_mim_m3_1 [list w $side l $side] $cx $cy 180
    set plate_left [expr {$cx - $half + 0.925}]     ;# top plate on metal4
    set plate_right [expr {$cx + $half + 0.535}]
    set plate_bottom [expr {$cy - $half + 0.195}]
    set bottom_right [expr {$cx + $half + 0.93}]    ;# bottom plate on metal3
    set bottom_low [expr {$cy - $half - 0.2}]

    # R_Q
    # The generator's ring taps the substrate around the body, and its heads are on metal1.
    layout_place tank tank_rq sky130_fd_pr__res_high_po_2p85 [list l $length guard 1] $rx $ry
    set head [expr {$length/2 + 1.0}]       ;# body centre to head centre
    set head_low [expr {$ry - $head}]
    set head_high [expr {$ry + $head}]

    # DRAIN PORT
    # Metal4 from the top plate to the edge, 7.8 um wide and 2.4 um long: 0.31 square at
    # 0.047 ohm, 0.014 ohm. The plate and its 2,000 via3 cuts are in the MIM's own model.
    layout_paint m4 [expr {$plate_left + 0.245}] 0 [expr {$plate_left + 8.045}] [expr {$plate_bottom + 0.5}]

    # VDD_RF PORT
    # Metal3 from the bottom plate to the edge, 8 um wide and 2 um long: 0.25 square at
    # 0.047 ohm, 0.012 ohm. The loop inside the cell holds no via, 0.026 ohm in all.
    layout_paint m3 [expr {$plate_left + 9.245}] 0 [expr {$plate_left + 17.245}] [expr {$bottom_low + 0.5}]

    # R_Q TO VDD_RF
    # 21 via1 and 18 via2 cuts (0.21 and 0.19 ohm) and 2.7 squares of metal3 (0.13 ohm)
    layout_stack 1 2 [expr {$rx - 1.2}] [expr {$head_low - 0.6}] [expr {$rx + 1.2}] [expr {$head_low + 0.6}]
    layout_paint m3 [expr {$bottom_right - 0.5}] [expr {$head_low - 0.7}] [expr {$rx + 1.3}] [expr {$head_low + 0.7}]

    # R_Q TO DRAIN
    # 21 via1, 18 via2 and 18 via3 cuts (0.21, 0.19 and 0.19 ohm) and 3 squares of metal4
    # (0.14 ohm). Both routes add 1.3 ohm to R_q's 529, which the loop's budget does not count.
    layout_stack 1 3 [expr {$rx - 1.2}] [expr {$head_high - 0.6}] [expr {$rx + 1.2}] [expr {$head_high + 0.6}]
    layout_paint m4 [expr {$plate_right - 0.5}] [expr {$head_high - 0.7}] [expr {$rx + 1.3}] [expr {$head_high + 0.7}]

    # VSS
    # Metal1 along the ring's right side
    set ring [expr {$rx + 1.99}]
    layout_paint mcon [expr {$ring - 0.085}] [expr {$ry - 3.8}] [expr {$ring + 0.085}] [expr {$ry + 3.8}]
    layout_paint m1 [expr {$ring - 0.16}] [expr {$ry - 4.0}] $width [expr {$ry + 4.0}]

    # PORTS
    set ports [list \
        VDD_RF m3 [expr {$plate_left + 9.345}] 0.1 [expr {$plate_left + 17.145}] 1.0 \
        DRAIN m4 [expr {$plate_left + 0.345}] 0.1 [expr {$plate_left + 7.945}] 1.0 \
        VSS m1 [expr {$width - 0.8}] [expr {$ry - 3.5}] [expr {$width - 0.1}] [expr {$ry + 3.5}]]
    layout_ports $ports
}

layout_cell tank
