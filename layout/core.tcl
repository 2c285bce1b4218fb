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

# One kit generator drawn in its own cell and placed with its origin at x, y
proc core_place {top name device parameters x y {orient 0}} {
    cellname create $name
    load $name
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
    load $top
    set parent [list [format %.3fum $x] [format %.3fum $y]]
    if {$orient == 0} {
        getcell $name child 0 0 parent {*}$parent
    } else {
        getcell $name $orient child 0 0 parent {*}$parent
    }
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

# CELLS
set cells {cascode capbank bias}
if {[info exists env(CORE_CELLS)]} {
    set cells $env(CORE_CELLS)
}
foreach cell $cells {
    if {[info procs draw_$cell] eq ""} {
        source layout/$cell.tcl
    }
    draw_$cell
    core_write $cell
}
quit -noprompt
