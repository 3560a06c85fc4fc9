# Drawing procedures shared by the layout scripts, in um

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# Labels go on plain metal: over a contact Magic moves them to the contact layer.
proc label_at {text layer x y} {
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    label $text c $layer
}

# The first device of a kind is generated with its lower left corner at x y, the rest are
# copies of that cell.
set generated {}
proc device {generator parameters name x y} {
    global generated
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    set kind [list $generator $parameters]
    if {[dict exists $generated $kind]} {
        getcell [dict get $generated $kind]
        identify $name
    } else {
        magic::gencell sky130::$generator $name {*}$parameters
        dict set generated $kind [instance list celldef $name]
    }
}

# a tap line on the contact box given
proc tap_line {kind x1 y1 x2 y2 {metal 1}} {
    rect ${kind}sd [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
    rect li [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    rect ${kind}sc $x1 $y1 $x2 $y2
    if {$metal} {
        rect mcon $x1 $y1 $x2 $y2
        rect m1 [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    }
}

# a guard ring on the centre line x1 y1 x2 y2
proc ring {kind x1 y1 x2 y2} {
    tap_line $kind [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
    tap_line $kind [expr {$x1 - 0.085}] [expr {$y2 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    tap_line $kind [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
    tap_line $kind [expr {$x2 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

proc span {values} {
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}
