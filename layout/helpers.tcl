# COORDINATES
proc layout_box {x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
}

proc layout_paint {layer x0 y0 x1 y1} {
    layout_box $x0 $y0 $x1 $y1
    paint $layer
}

# Cuts from level first to last (1 is via1, m1 to m2) in one region, each with metal 0.1 um around it
proc layout_stack {first last x0 y0 x1 y1} {
    set metals {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    for {set level $first} {$level <= $last} {incr level} {
        foreach metal [lrange $metals [expr {$level - 1}] $level] {
            layout_paint $metal [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
        }
        layout_paint [lindex $vias [expr {$level - 1}]] $x0 $y0 $x1 $y1
    }
}

# A drawn cell placed in top with its origin at x, y
proc layout_instance {top name x y {orient 0}} {
    load $top
    set parent [list [format %.3fum $x] [format %.3fum $y]]
    if {$orient == 0} {
        getcell $name child 0 0 parent {*}$parent
    } else {
        getcell $name $orient child 0 0 parent {*}$parent
    }
}

# One kit generator drawn in its own cell and placed
proc layout_place {top name device parameters x y {orient 0}} {
    cellname create $name
    load $name
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
    layout_instance $top $name $x $y $orient
}

# A kit generator run once in its own cell, and that cell placed again for every other copy
proc layout_put {top name device parameters x y {orient 0}} {
    if {[lsearch [cellname list allcells] $name] < 0} {
        layout_place $top $name $device $parameters $x $y $orient
        return
    }
    layout_instance $top $name $x $y $orient
}

proc layout_label {name layer x0 y0 x1 y1 index} {
    layout_box $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# Labels in the order given, which is the port order, each on its metal over its box
proc layout_ports {ports} {
    set index 0
    foreach {name layer x0 y0 x1 y1} $ports {
        layout_label $name $layer $x0 $y0 $x1 $y1 [incr index]
    }
}

proc layout_write {cell} {
    load $cell
    select top cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
}

# The script's cell drawn, written and Magic left
proc layout_cell {cell} {
    draw_$cell
    layout_write $cell
    quit -noprompt
}
