source [file join [file dirname [info script]] helpers.tcl]

# GLASS_EAR
# The macro: the six drawn leaf cells read from their GDS, placed, wired and given their pins.
# The RF edge is the left one (RFIN, SOURCE, DRAIN and VDD_RF for Lg's pad, Ls and Ld), the
# decoupling lies along the supply edge at the bottom (VSS), the bias with EN, BIAS_TRIM and IREF
# takes the right edge with VDD, and OUT and CAP_TRIM leave on the top edge. CAP_TRIM rises
# straight from the bank, which lies at the top, because from the bias's edge its lines would
# have to cross OUT or DRAIN to reach the bank. The tank sits at
# the DRAIN and VDD_RF pins in the channel left of the decoupling, beside its VDD_RF rail; the
# cascode stands on the tank, turned upside down so that its drain row faces it, with the bank
# over its gate row and the follower beside its drain end. Bias lines run in a channel of metal4
# tracks between the decoupling and the cells above it, and cross only supplies and each other.
# Sheet resistances at typical: metal3 and metal4 0.047, metal5 0.029 ohm a square; via4 about
# 0.4 ohm a cut. Each route's resistance is written beside it from its drawn width and length.

proc glass_ear_read {} {
    foreach cell {cascode capbank bias follower tank decap} {
        gds read build/layout/$cell.gds
    }
}

# Via4 cuts over a region, with metal5 0.25 um around it for the cut's enclosure
proc glass_ear_via4 {x0 y0 x1 y1} {
    layout_stack 4 4 $x0 $y0 $x1 $y1
    layout_paint m5 [expr {$x0 - 0.25}] [expr {$y0 - 0.25}] [expr {$x1 + 0.25}] [expr {$y1 + 0.25}]
}

proc draw_glass_ear {} {
    # FLOORPLAN (um)
    set xd 22.0             ;# decoupling's left edge: the tank and VDD_RF's strap use the channel left of it
    set width [expr {$xd + 267.3 + 6.0}]    ;# 6 um right of the decoupling for VDD's riser
    set yc 184.0            ;# bottom of the cascode, the follower and the bias, over the channel's tracks
    set ytank [expr {$yc - 1.5}]            ;# top of the tank
    set xc 0.075            ;# the cascode's left end, its ring on the edge
    set gap 1.5             ;# cascode's top to the bank's bottom: room for the metal1 ties between their rings
    set yc_top [expr {$yc + 11.4}]
    set xb [expr {$xc + 7.7}]               ;# the bank's S trunk end over the cascode's S row
    set yb_top [expr {$yc_top + $gap + 61.6}]
    set xf 60.0             ;# follower, IN facing the cascode's drain end past the 2.4 um metal3 jog to it
    set xbias [expr {$width - 7.0 - 131.0}] ;# 7 um right of the bias for ENB's and VDD's risers
    set top [expr {$yb_top + 1.5}]  ;# room over the bank's ring for the CAP_TRIM pins

    cellname create glass_ear
    glass_ear_read

    # CELLS
    # Orientation 90 turns the tank's port edge to the left with DRAIN above VDD_RF; v turns the
    # cascode and the bank upside down.
    layout_instance glass_ear decap $xd 0
    layout_instance glass_ear tank 0 $ytank 90
    layout_instance glass_ear cascode $xc $yc_top v
    layout_instance glass_ear capbank $xb $yb_top v
    layout_instance glass_ear follower $xf $yc
    layout_instance glass_ear bias $xbias $yc
    load glass_ear

    # Channel tracks on metal4, 0.6 um wide at a 1.4 um pitch, which leaves room for a via4 pad
    # on each, under the cascode, the follower and the bias: the lowest 0.6 um over the
    # decoupling's top edge, whose plates' metal4 ends at 177.5, the highest one's via4 pad 0.56 um
    # under the bias's lowest metal4
    set track(ENB) 178.9
    set track(VB4) 180.3
    set track(VCAS) 181.7
    set track(REP) 183.1

    # DRAIN
    # The tank's top plate rises on metal5 to the cascode's drain row, 4 um wide and 11 um
    # between the via4 rows (0.08 ohm), with 6 cuts on the plate and 2 on the row (0.27 ohm).
    # The drain row's right end goes on metal3 to the follower's IN, 2.4 um wide and 11.5 um up
    # (0.23 ohm); the follower's gate takes no current, so it costs no gain.
    glass_ear_via4 10.2 173.2 13.8 177.8
    layout_paint m5 10.0 173.0 14.0 [expr {$yc + 2.9}]
    glass_ear_via4 10.2 [expr {$yc + 1.655}] 13.8 [expr {$yc + 2.9}]
    layout_paint m3 57.0 [expr {$yc + 1.555}] 59.4 [expr {$yc + 18.275}]
    layout_paint m3 59.4 [expr {$yc + 9.725}] [expr {$xf + 0.3}] [expr {$yc + 18.275}]

    # VDD_RF
    # The tank's port falls on metal3 along the edge and under the tank to the decoupling's VDD_RF
    # rail, onto which it rises in the channel: 2 um wide over the tank's 8 um (0.19 ohm), then
    # 19.5 um wide and 56 um long (0.13 ohm), and metal5 9.6 um wide for 9 um (0.03 ohm). It carries
    # the cascode's supply and the decoupling's current, not the tank's circulating current.
    layout_paint m3 0 [expr {$ytank - 26.8}] 2.0 [expr {$ytank - 11.1}]
    layout_paint m3 0 100.0 19.5 [expr {$ytank - 26.8}]
    layout_stack 3 4 13.2 101.2 19.6 115.4
    layout_paint m5 12.9 100.9 [expr {$xd + 0.5}] 115.7

    # RFIN
    # The bank's gate bar falls on two metal5 straps, each 1.6 um wide and 12 um long (0.11 ohm for
    # the pair), to a metal5 pad along the cascode's gate row with 5 via4 cuts (0.08 ohm).
    foreach finger {8.27 15.07} {
        set x [expr {$xb + $finger}]
        layout_paint m5 $x [expr {$yc + 7.4}] [expr {$x + 1.6}] [expr {$yb_top - 53.0}]
    }
    glass_ear_via4 [expr {$xb + 8.37}] [expr {$yc + 7.5}] [expr {$xb + 16.57}] [expr {$yc + 8.7}]
    layout_paint m3 0 [expr {$yc + 7.4}] [expr {$xc + 0.5}] [expr {$yc + 8.8}]

    # SOURCE
    # The bank's S trunk goes on 0.3 um on metal3 (0.04 ohm) into its corner, where metal3, metal4
    # and metal5 3.6 um wide and 13.6 um long lie in parallel (0.04 ohm), and on metal5 over the gap
    # and the cascode's gate row to a pad along its S row: 7 um to the pad (0.06 ohm) and 6 via4
    # cuts (0.07 ohm), 0.21 ohm from the trunk to the row.
    set corner0 [expr {$yb_top - 61.6}]
    set corner1 [expr {$yb_top - 48.0}]
    layout_paint m3 [expr {$xb - 1.1}] $corner1 [expr {$xb - 0.7}] [expr {$yb_top - 47.6}]
    layout_stack 3 4 [expr {$xb - 4.2}] [expr {$corner0 + 0.1}] [expr {$xb - 0.8}] [expr {$corner1 - 0.1}]
    layout_paint m5 [expr {$xb - 4.3}] [expr {$yc + 5.0}] [expr {$xb - 0.7}] $corner1
    glass_ear_via4 [expr {$xb - 4.2}] [expr {$yc + 5.1}] [expr {$xb + 6.0}] [expr {$yc + 6.4}]
    layout_paint m3 0 [expr {$yc + 4.645}] [expr {$xc + 0.5}] [expr {$yc + 6.645}]

    # OUT
    # From the follower's right edge on metal3 and up to the top edge on metal4, 4 um wide and
    # 72 um long: 0.85 ohm. VDD's strap crosses it once on metal5.
    layout_paint m3 [expr {$xf + 52.6}] [expr {$yc + 4.2}] [expr {$xf + 57.5}] [expr {$yc + 13.1}]
    layout_stack 3 3 [expr {$xf + 53.6}] [expr {$yc + 4.5}] [expr {$xf + 57.4}] [expr {$yc + 12.8}]
    layout_paint m4 [expr {$xf + 53.5}] [expr {$yc + 4.4}] [expr {$xf + 57.5}] $top

    # CAP_TRIM
    # The bank's four bit trunks go straight up to the top edge on metal3, over the bank's ring
    foreach bit {0 1 2 3} {
        set x [expr {$xb - 4.3 + 0.8*$bit}]
        layout_paint m3 $x [expr {$yb_top - 1.6}] [expr {$x + 0.4}] $top
    }

    # BIAS LINES
    # Each falls from its cell to its track on metal3 (metal2 from the follower's corners) and
    # rises into the bias on metal5 onto its bypass capacitor's top plate.
    # REP from the cascode's replica column, continued down through the cascode's bottom edge
    layout_paint m3 [expr {$xc + 26.18}] [expr {$track(REP) - 0.3}] [expr {$xc + 28.19}] [expr {$yc + 1.555}]
    layout_stack 3 3 [expr {$xc + 26.28}] [expr {$track(REP) - 0.2}] [expr {$xc + 28.09}] [expr {$track(REP) + 0.2}]
    # VCAS from the cascode's Vcas line
    layout_paint m2 40.05 [expr {$track(VCAS) - 0.3}] 40.55 [expr {$yc + 1.4}]
    layout_stack 2 3 40.1 [expr {$track(VCAS) - 0.2}] 40.5 [expr {$track(VCAS) + 0.2}]
    # VB4 and ENB from the follower's bottom corners
    layout_paint m2 [expr {$xf + 0.3}] [expr {$track(VB4) - 0.3}] [expr {$xf + 0.7}] [expr {$yc + 0.4}]
    layout_stack 2 3 [expr {$xf + 0.3}] [expr {$track(VB4) - 0.2}] [expr {$xf + 0.7}] [expr {$track(VB4) + 0.2}]
    layout_paint m2 [expr {$xf + 51.8}] [expr {$track(ENB) - 0.3}] [expr {$xf + 52.2}] [expr {$yc + 0.4}]
    layout_stack 2 3 [expr {$xf + 51.8}] [expr {$track(ENB) - 0.2}] [expr {$xf + 52.2}] [expr {$track(ENB) + 0.2}]
    # Tracks, from the left end of each fall to its rise; ENB's runs to the right channel
    set rise(VCAS) [expr {$xbias + 10.0}]
    set rise(REP) [expr {$xbias + 80.0}]
    set rise(VB4) [expr {$xbias + 112.0}]
    foreach {net x0 x1} [list REP [expr {$xc + 26.18}] [expr {$rise(REP) + 2.0}] \
                             VCAS 40.05 [expr {$rise(VCAS) + 2.0}] \
                             VB4 [expr {$xf + 0.3}] [expr {$rise(VB4) + 2.0}] \
                             ENB [expr {$xf + 51.8}] [expr {$xbias + 132.3}]] {
        layout_paint m4 $x0 [expr {$track($net) - 0.3}] $x1 [expr {$track($net) + 0.3}]
    }
    # Rises on metal5, each onto its net's plate 8 um inside the bias
    foreach {net plate} {VCAS 9.0 REP 37.0 VB4 37.0} {
        set x $rise($net)
        layout_paint m5 $x [expr {$track($net) - 0.6}] [expr {$x + 2.0}] [expr {$yc + $plate + 1.0}]
        glass_ear_via4 [expr {$x + 0.1}] [expr {$track($net) - 0.6}] [expr {$x + 1.9}] [expr {$track($net) + 0.6}]
        glass_ear_via4 [expr {$x + 0.1}] [expr {$yc + $plate - 1.0}] [expr {$x + 1.9}] [expr {$yc + $plate + 0.9}]
    }
    # ENB leaves the bias's right edge on metal2 and falls to its track on metal4
    set y_enb [expr {$yc + 48.35}]
    layout_paint m2 [expr {$xbias + 131.0}] $y_enb [expr {$xbias + 132.3}] [expr {$y_enb + 0.3}]
    layout_stack 2 3 [expr {$xbias + 131.7}] [expr {$y_enb + 0.1}] [expr {$xbias + 132.2}] [expr {$y_enb + 0.6}]
    layout_paint m4 [expr {$xbias + 131.6}] [expr {$track(ENB) - 0.3}] [expr {$xbias + 132.3}] [expr {$y_enb + 0.7}]

    # STATIC PINS
    # EN and BIAS_TRIM on metal2 from the bias's right edge to the macro's, under ENB and VDD
    foreach {name y} {EN 47.85 BIAS_TRIM0 10.25 BIAS_TRIM1 17.75 BIAS_TRIM2 25.25 BIAS_TRIM3 32.75} {
        layout_paint m2 [expr {$xbias + 131.0}] [expr {$yc + $y}] $width [expr {$yc + $y + 0.3}]
        set pin($name) [list m2 [expr {$width - 0.5}] [expr {$yc + $y}] $width [expr {$yc + $y + 0.3}]]
    }
    # IREF drops out of the bias's bottom edge on metal1 and runs to the edge on metal2
    set x_iref [expr {$xbias + 128.505}]
    layout_paint m1 $x_iref [expr {$yc - 2.1}] [expr {$x_iref + 0.42}] [expr {$yc + 0.3}]
    layout_stack 1 1 [expr {$x_iref + 0.05}] [expr {$yc - 2.0}] [expr {$x_iref + 0.37}] [expr {$yc - 1.5}]
    layout_paint m2 [expr {$x_iref - 0.05}] [expr {$yc - 2.1}] $width [expr {$yc - 1.4}]

    # VDD
    # The decoupling's VDD rail goes on to the right edge, where it is the pin, and rises there on
    # metal5 4.5 um wide for 137 um (0.9 ohm) to a strap over the bias's top edge, 6.5 um wide and
    # 216 um long to the follower (1 ohm): about 6 mV at typical for the bias's 0.7 mA and the
    # follower's 3 mA, which the extraction does not see.
    layout_paint m5 [expr {$xd + 267.3}] 62.2 $width 116.8
    layout_paint m5 [expr {$width - 5.3}] 116.0 [expr {$width - 0.8}] [expr {$yc + 73.0}]
    layout_paint m5 [expr {$xf + 18.0}] [expr {$yc + 66.5}] [expr {$width - 0.8}] [expr {$yc + 73.0}]
    # Down to the bias's VDD port at its left edge, on metal1 outside the bias's VSS plane
    layout_paint m5 [expr {$xbias - 4.0}] [expr {$yc + 59.4}] [expr {$xbias - 1.0}] [expr {$yc + 73.0}]
    layout_stack 1 4 [expr {$xbias - 3.8}] [expr {$yc + 59.6}] [expr {$xbias - 1.2}] [expr {$yc + 61.4}]
    layout_paint m1 [expr {$xbias - 1.3}] [expr {$yc + 60.1}] [expr {$xbias + 0.9}] [expr {$yc + 60.9}]
    # Down to the follower's VDD metal1 at its top edge
    layout_paint m5 [expr {$xf + 18.0}] [expr {$yc + 19.5}] [expr {$xf + 22.0}] [expr {$yc + 73.0}]
    layout_stack 1 4 [expr {$xf + 18.2}] [expr {$yc + 20.3}] [expr {$xf + 21.8}] [expr {$yc + 21.7}]

    # VSS
    # Each cell falls on metal3 to the decoupling's VSS plane on metal3 across the channel, 5 um
    # long: the cascode's replica return 2 um wide (0.12 ohm), the follower's sink 10 um wide
    # (0.02 ohm), the bias 20 um wide; the bank's ring joins the cascode's on metal1 over the gap.
    layout_paint m3 [expr {$xc + 28.49}] 177.5 [expr {$xc + 30.5}] [expr {$yc + 1.0}]
    layout_paint m1 [expr {$xf + 15.0}] [expr {$yc - 3.6}] [expr {$xf + 25.0}] [expr {$yc + 0.5}]
    layout_stack 1 2 [expr {$xf + 15.2}] [expr {$yc - 3.4}] [expr {$xf + 24.8}] [expr {$yc - 1.4}]
    layout_paint m3 [expr {$xf + 15.0}] 177.5 [expr {$xf + 25.0}] [expr {$yc - 1.3}]
    layout_paint m3 [expr {$xbias + 40.0}] 177.5 [expr {$xbias + 60.0}] [expr {$yc + 1.0}]
    foreach {x0 x1} {10.0 14.0 30.0 48.0} {
        layout_paint m1 $x0 [expr {$yc + 10.9}] $x1 [expr {$yc + 13.4}]
    }
    # The tank's ring ties at its bottom edge, and goes on metal1 under VDD_RF's strap to the plane
    layout_paint m1 5.0 [expr {$ytank - 29.8}] 13.0 [expr {$ytank - 25.9}]
    layout_paint m1 5.0 [expr {$ytank - 29.8}] 22.0 [expr {$ytank - 26.9}]
    layout_stack 1 2 20.6 [expr {$ytank - 29.7}] 21.9 [expr {$ytank - 27.0}]
    layout_paint m3 21.9 [expr {$ytank - 29.8}] [expr {$xd + 1.5}] [expr {$ytank - 26.9}]

    # PINS
    # Each on its metal at its edge, in the netlist's port order. DRAIN and VDD_RF are the tank's
    # port metals, painted again in the macro so that its LEF finds them in the top cell.
    layout_paint m4 0 [expr {$ytank - 9.9}] 2.8 [expr {$ytank - 2.1}]
    set ports [list \
        RFIN m3 0 [expr {$yc + 7.5}] 0.5 [expr {$yc + 8.7}] \
        OUT m4 [expr {$xf + 53.5}] [expr {$top - 0.5}] [expr {$xf + 57.5}] $top \
        IREF m2 [expr {$width - 0.5}] [expr {$yc - 2.1}] $width [expr {$yc - 1.4}] \
        EN {*}$pin(EN)]
    foreach bit {0 1 2 3} {
        lappend ports BIAS_TRIM$bit {*}$pin(BIAS_TRIM$bit)
    }
    foreach bit {0 1 2 3} {
        set x [expr {$xb - 4.3 + 0.8*$bit}]
        lappend ports CAP_TRIM$bit m3 $x [expr {$top - 0.5}] [expr {$x + 0.4}] $top
    }
    lappend ports \
        SOURCE m3 0 [expr {$yc + 4.745}] 0.5 [expr {$yc + 6.545}] \
        DRAIN m4 0 [expr {$ytank - 9.8}] 0.5 [expr {$ytank - 2.2}] \
        VDD_RF m3 0 [expr {$ytank - 19.0}] 0.5 [expr {$ytank - 11.2}] \
        VDD m5 [expr {$width - 0.5}] 80.0 $width 100.0 \
        VSS m3 [expr {$xd + 120.0}] 0 [expr {$xd + 140.0}] 1.0
    layout_ports $ports
}

# Direction and use of each pin in the LEF, whose pins are the labels' areas and whose other
# metal is obstruction
proc glass_ear_pin_kinds {} {
    set kinds {RFIN input analog OUT output analog IREF input analog EN input signal
               SOURCE inout analog DRAIN inout analog VDD_RF inout power VDD inout power VSS inout ground}
    foreach bit {0 1 2 3} {
        lappend kinds BIAS_TRIM$bit input signal CAP_TRIM$bit input signal
    }
    foreach {name class use} $kinds {
        box values 0 0 0 0
        findlabel $name
        port class $class
        port use $use
    }
}

draw_glass_ear
glass_ear_pin_kinds
layout_write glass_ear
lef write build/layout/glass_ear.lef -pinonly
quit -noprompt
