# Baysonde fold: tail, folding resistors, cascodes, top sources and search load, from the kit's generators
drc off
units microns
snap internal
load fold

source [file join [file dirname [info script]] draw.tcl]

# sizes, as in spice/fold.spice
set size(tail) {w 784 l 8 nf 98}
set size(cascode) {w 1000 l 10 nf 40}
set size(top) {w 360 l 10 nf 18}
set size(cmfb) {w 32 l 4 nf 2}
set size(switch) {w 16 l 0.15 nf 1}
set length(fold) 90.7
set length(degeneration) 15.2
set length(cmfb) 98.3
set length(search) 206.4
set fold_units 10
set tail_rows 4
set tail_unit 7

# generated cells from their lower left corner: first stripe, bottom of the diffusion, gate
# contact metal, and the width beside the fingers
array set cell {
    pfet {stripe 0.325 bottom 0.505 gate_low 0.07 gate_high 0.3 margin 0.65}
    nfet {stripe 0.145 bottom 0.44 gate_low 0.05 gate_high 0.28 margin 0.29}
}
set head 2.08
set resistor_pitch 2.4
set gate_x -4.0
set bus_width 1.5

# Fingers wider than 25 um are split, so that tap lines above and below a row keep all of its
# diffusion within the 15 um of LU.3. LVS compares the merged widths.
proc fingers {kind} {
    global size
    dict with size($kind) {}
    set split [expr {int(ceil($w / $nf / 25.0))}]
    if {($nf * $split) % 2 && $nf * $split > 1} { error "$kind: an odd finger count cannot form S D S units" }
    return [list [expr {$w / $nf / $split}] [expr {$nf * $split}]]
}

# bottom tap of a row, from the row's y
proc bottom_tap {type} {
    global cell
    return [expr {[dict get $cell($type) gate_low] - 1.985}]
}

# A row of units in the order given, each unit its own cell, with a one-finger dummy at each
# end. Even stripes of a unit are its source and odd ones its drain, each on its net's m2 track
# over the row. The gates join one m1 strip under the row, which leaves on m2 to the left.
proc mos_row {type width length unit order nets x y {dummies 1}} {
    global cell gate_x
    dict with cell($type) {}
    set pitch [expr {$length + 0.29}]
    set generator sky130_fd_pr__${type}_01v8
    set base [dict merge [sky130::${generator}_defaults] [list guard 0 topc 0 botc 1 w $width l $length]]
    set unit_width [expr {$unit * $pitch + $margin}]
    set dummy_width [expr {$pitch + $margin}]
    set d0 [expr {$y + $bottom}]
    set d1 [expr {$d0 + $width}]
    set gap 0.5
    set via [expr {$pitch < 1.0 ? 0.13 : 0.2}]

    # tracks
    set track_nets {}
    dict for {name pair} $nets {
        foreach net $pair { if {$net ni $track_nets} { lappend track_nets $net } }
    }
    set slot [expr {($width - 0.4) / [llength $track_nets]}]
    set height [expr {min(2.0, $slot - 0.8)}]
    set tracks {}
    foreach net $track_nets {
        set centre [expr {$d0 + 0.2 + $slot * ([llength $tracks] / 2 + 0.5)}]
        dict set tracks $net [list [expr {$centre - $height / 2}] [expr {$centre + $height / 2}]]
    }

    set xc $x
    if {$dummies} {
        device $generator [dict merge $base {nf 1}] dummy_[incr ::dummy_count] $xc $y
        set s0 [expr {$xc + $stripe}]
        rect m1 [expr {$s0 - 0.115}] [expr {$y + $gate_low}] [expr {$s0 + 0.6}] [expr {$d0 + 0.1}]
        foreach s [list $s0 [expr {$s0 + $pitch}]] {
            rect m1 [expr {$s - 0.115}] [expr {$d1 - 0.1}] [expr {$s + 0.115}] [expr {$d1 + 0.805}]
        }
        set xc [expr {$xc + $dummy_width + $gap}]
    }
    set first $xc
    foreach name $order {
        lassign [dict get $nets $name] source drain
        device $generator [dict merge $base [list nf $unit]] ${name}_[incr ::unit_count] $xc $y
        for {set k 0} {$k <= $unit} {incr k} {
            set s [expr {$xc + $stripe + $k * $pitch}]
            lassign [dict get $tracks [expr {$k % 2 ? $drain : $source}]] y1 y2
            rect via1 [expr {$s - $via}] [expr {$y1 + 0.1}] [expr {$s + $via}] [expr {$y2 - 0.1}]
        }
        set xc [expr {$xc + $unit_width + $gap}]
    }
    set last [expr {$xc - $gap}]
    if {$dummies} {
        device $generator [dict merge $base {nf 1}] dummy_[incr ::dummy_count] $xc $y
        set s1 [expr {$xc + $stripe + $pitch}]
        rect m1 [expr {$s1 - 0.6}] [expr {$y + $gate_low}] [expr {$s1 + 0.115}] [expr {$d0 + 0.1}]
        foreach s [list [expr {$s1 - $pitch}] $s1] {
            rect m1 [expr {$s - 0.115}] [expr {$d1 - 0.1}] [expr {$s + 0.115}] [expr {$d1 + 0.805}]
        }
        set xc [expr {$xc + $dummy_width + $gap}]
    }
    set right [expr {$xc - $gap}]

    dict for {net range} $tracks {
        lassign $range y1 y2
        rect m2 $x $y1 $right $y2
    }

    # The gate strip runs under the stripes' ends, so a short gate's contacts are joined too.
    set g1 [expr {$first + $stripe - 0.2}]
    set g2 [expr {$last - $margin + $stripe + 0.2}]
    set strip [expr {$y + $gate_low - 1.0}]
    rect m1 $g1 $strip $g2 [expr {$y + $gate_high}]
    set gate_line [list [expr {$strip + 0.1}] [expr {$strip + 0.8}]]
    rect via1 [expr {$g1 + 0.05}] [lindex $gate_line 0] [expr {$g1 + 0.75}] [lindex $gate_line 1]
    rect m2 [expr {$gate_x - 0.1}] [lindex $gate_line 0] [expr {$g1 + 0.75}] [lindex $gate_line 1]

    return [dict create left $x right $right tracks $tracks gate $gate_line \
        bottom_tap [expr {$y + [bottom_tap $type]}] top_tap [expr {$d1 + 0.805}]]
}

# a tap line on a centre line from x1 to x2
proc taps {kind x1 x2 y} {
    tap_line $kind $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# a res_high_po unit, its lower left corner at x y, lying along x when flat
proc resistor {name length x y {flat 0}} {
    set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] [list l $length guard 0]]
    device sky130_fd_pr__res_high_po_1p41 $parameters $name $x $y
    if {$flat} {
        select cell $name
        rotate 90
        select clear
    }
}

# pad vias: on a standing unit's end at y, or a flat unit's end at x with its middle at y
proc standing_via {x y} {
    rect via1 [expr {$x + 0.3}] [expr {$y - 0.4}] [expr {$x + 1.1}] [expr {$y + 0.4}]
}
proc flat_via {x y} {
    rect via1 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# an m3 jog at x, with a via2 on each m2 range in ranges
proc jog {net x ranges} {
    set ys {}
    foreach range $ranges {
        lassign $range y1 y2
        rect via2 [expr {$x + 0.1}] $y1 [expr {$x + 0.9}] $y2
        lappend ys $y1 $y2
    }
    lassign [span $ys] y1 y2
    rect m3 $x [expr {$y1 - 0.1}] [expr {$x + 1.0}] [expr {$y2 + 0.1}]
}

# m2 runs to the bus on the right, drawn once the width is known
set bus_runs {}
proc to_bus {net x y1 y2} {
    lappend ::bus_runs [list $net $x $y1 $y2]
}

# the end dummies of a flat resistor row, both ends tied to the ring at 0 and right
proc tie_dummies {rows row_end right} {
    global rx middle
    foreach i $rows {
        flat_via [expr {$rx + 1.0}] $middle($i)
        flat_via [expr {$row_end - 1.0}] $middle($i)
        flat_via 0 $middle($i)
        flat_via $right $middle($i)
        rect m2 -0.4 [expr {$middle($i) - 0.4}] [expr {$rx + 1.4}] [expr {$middle($i) + 0.4}]
        rect m2 [expr {$row_end - 1.4}] [expr {$middle($i) - 0.4}] [expr {$right + 0.4}] [expr {$middle($i) + 0.4}]
    }
}

proc widen {x} {
    global right_edge
    set right_edge [expr {max($right_edge, $x)}]
}
proc around {range margin} {
    lassign $range y1 y2
    return [list [expr {$y1 - $margin}] [expr {$y2 + $margin}]]
}

set right_edge 0.0
set dummy_count 0
set unit_count 0

# ---------------------------------------------------------------- search load
# Six flat units from the bottom: a dummy, rsn0, rsn1, rsp1, rsp0 and a dummy, their left ends
# joined in pairs. The switch sits above them in its own n-well on cm_sense.
set rx 4.0
set search_end [expr {$rx + $length(search) + 2 * $head}]
set base 0.0
for {set i 0} {$i < 6} {incr i} {
    set ry [expr {$base + 3.0 + $resistor_pitch * $i}]
    resistor search_$i $length(search) $rx $ry 1
    set middle($i) [expr {$ry + 0.705}]
}
foreach {a b} {1 2 3 4} {
    rect m1 [expr {$rx + 0.5}] [expr {$middle($a) - 0.6}] [expr {$rx + 1.5}] [expr {$middle($b) + 0.6}]
}
foreach i {1 2 3 4} { flat_via [expr {$search_end - 1.0}] $middle($i) }
set stack_top [expr {$middle(5) + 0.705}]

set x_rsa [expr {$search_end + 2.0}]
set x_rsb [expr {$search_end + 4.5}]
set switch_x [expr {$search_end + 10.0}]
set switch_y [expr {$stack_top + 3.0 - [bottom_tap pfet]}]
lassign [fingers switch] width count
set switch [mos_row pfet $width [dict get $size(switch) l] $count {a} {a {rsa rsb}} $switch_x $switch_y 0]
set switch_left [expr {$switch_x - 2.5}]
set switch_right [expr {[dict get $switch right] + 2.5}]
ring n $switch_left [dict get $switch bottom_tap] $switch_right [dict get $switch top_tap]
rect nwell [expr {$switch_left - 0.4}] [expr {[dict get $switch bottom_tap] - 0.4}] \
    [expr {$switch_right + 0.4}] [expr {[dict get $switch top_tap] + 0.4}]
set x [expr {($switch_left + $switch_right) / 2}]
rect m1 [expr {$x - 0.5}] [dict get $switch top_tap] [expr {$x + 0.5}] [expr {[dict get $switch top_tap] + 1.0}]
label_at cm_sense m1 $x [expr {[dict get $switch top_tap] + 0.7}]
label_at dhb m2 [expr {$gate_x + 0.5}] [expr {[tcl::mathop::+ {*}[dict get $switch gate]] / 2}]

foreach {net i x} [list rsa 3 $x_rsa rsb 2 $x_rsb] {
    set stub [list [expr {$middle($i) - 0.4}] [expr {$middle($i) + 0.4}]]
    rect m2 [expr {$search_end - 1.5}] [lindex $stub 0] [expr {$x + 1.0}] [lindex $stub 1]
    set track [dict get $switch tracks $net]
    rect m2 $x [lindex $track 0] $switch_x [lindex $track 1]
    jog $net $x [list $stub $track]
}
to_bus outp [expr {$search_end - 1.5}] [expr {$middle(4) - 0.4}] [expr {$middle(4) + 0.4}]
to_bus outn [expr {$search_end - 1.5}] [expr {$middle(1) - 0.4}] [expr {$middle(1) + 0.4}]

set block_right [expr {$switch_right + 3.0}]
set block_top [expr {[dict get $switch top_tap] + 3.0}]
ring p 0 $base $block_right $block_top
tie_dummies {0 5} $search_end $block_right
widen $block_right
set strap_label $block_top

# ---------------------------------------------------------------- CMFB parts
# The pair (xpcp, xpcn), A B B A between dummies, above its two flat resistors, which lie between
# dummies with their vdd ends to the right.
set base [expr {$block_top + 2.0}]
set cmfb_end [expr {$rx + $length(cmfb) + 2 * $head}]
for {set i 0} {$i < 4} {incr i} {
    set ry [expr {$base + 3.0 + $resistor_pitch * $i}]
    resistor cmfb_$i $length(cmfb) $rx $ry 1
    set middle($i) [expr {$ry + 0.705}]
}
set stack_top [expr {$middle(3) + 0.705}]
rect m1 [expr {$cmfb_end - 1.5}] [expr {$middle(1) - 0.6}] [expr {$cmfb_end - 0.5}] [expr {$middle(2) + 0.6}]
flat_via [expr {$cmfb_end - 1.0}] $middle(2)
to_bus vdd [expr {$cmfb_end - 1.4}] [expr {$middle(2) - 0.4}] [expr {$middle(2) + 0.4}]

set pair_x [expr {$rx + 3.0}]
set pair_y [expr {$stack_top + 3.0 - [bottom_tap pfet]}]
lassign [fingers cmfb] width count
set order {}
for {set i 0} {$i < $count} {incr i} { lappend order {*}[expr {$i % 2 ? {b a} : {a b}}] }
set pair [mos_row pfet $width [dict get $size(cmfb) l] 1 $order {a {cdp outp} b {cdn outn}} $pair_x $pair_y]
set pair_left [expr {$pair_x - 2.5}]
set pair_right [expr {[dict get $pair right] + 2.5}]
ring n $pair_left [dict get $pair bottom_tap] $pair_right [dict get $pair top_tap]
rect nwell [expr {$pair_left - 0.4}] [expr {[dict get $pair bottom_tap] - 0.4}] \
    [expr {$pair_right + 0.4}] [expr {[dict get $pair top_tap] + 0.4}]
label_at cmfb_ctrl m2 [expr {$gate_x + 0.5}] [expr {[tcl::mathop::+ {*}[dict get $pair gate]] / 2}]
foreach net {outp outn} {
    to_bus $net [dict get $pair right] {*}[dict get $pair tracks $net]
}
to_bus vdd [expr {$pair_right - 0.4}] {*}[around [list [dict get $pair bottom_tap] [dict get $pair bottom_tap]] 0.4]
flat_via $pair_right [dict get $pair bottom_tap]

foreach {net i dx} {cdp 2 2.0 cdn 1 4.5} {
    set x [expr {$pair_right + $dx}]
    set stub [list [expr {$middle($i) - 0.4}] [expr {$middle($i) + 0.4}]]
    flat_via [expr {$rx + 1.0}] $middle($i)
    rect m2 [expr {$rx + 0.6}] [lindex $stub 0] [expr {$x + 1.0}] [lindex $stub 1]
    set track [dict get $pair tracks $net]
    rect m2 [dict get $pair right] [lindex $track 0] [expr {$x + 1.0}] [lindex $track 1]
    jog $net $x [list $stub $track]
}

set block_right [expr {max($cmfb_end, $pair_right + 5.5) + 3.0}]
set block_top [expr {[dict get $pair top_tap] + 3.0}]
ring p 0 $base $block_right $block_top
tie_dummies {0 3} $cmfb_end $block_right
widen $block_right

# ---------------------------------------------------------------- top sources
# Two rows of two-finger units, A B A B over B A B A (A: xptp, B: xptn), with the degeneration
# units standing beside them between dummies: a dummy, xrtp, xrtn and a dummy. The ftn jog
# runs left of them, so that neither source stub crosses the other net's jog.
set base [expr {$block_top + 2.0}]
lassign [fingers top] width count
set top_length [dict get $size(top) l]
set units [expr {$count / 2}]
set column_right [expr {$rx + 3 * $resistor_pitch + 1.41}]
set x_ftp [expr {$column_right + 2.0}]
set x_ftn [expr {$rx - 2.5}]
set well_left [expr {$column_right + 5.5}]
set rows_x [expr {$well_left + 2.5}]

# The vdd ends of the degeneration units sit between the rows, where no track runs, and their
# source stubs stay below row 0's gate line at any length, so heights are taken from row 0.
set standing [expr {$length(degeneration) + 2 * $head}]
set vdd_rise [expr {[dict get $cell(pfet) bottom] + $width + 0.905}]
set foot [expr {$vdd_rise - $standing + 2.16}]
set stub_rise [expr {min($foot, -3.0)}]
set lowest [expr {min($stub_rise - 2.4, $foot - 1.08)}]
set row_y [expr {max($base + 3.0 - [bottom_tap pfet], $base + 1.5 - $lowest)}]
set first_row $row_y
set top_rows {}
for {set row 0} {$row < 2} {incr row} {
    set order {}
    for {set i 0} {$i < $units} {incr i} { lappend order [expr {($i + $row) % 2 ? "b" : "a"}] }
    set result [mos_row pfet $width $top_length 2 $order {a {ftp outp} b {ftn outn}} $rows_x $row_y]
    lappend top_rows $result
    set row_y [expr {[dict get $result top_tap] - [bottom_tap pfet]}]
}
lassign $top_rows row0 row1
set well_right [expr {[dict get $row0 right] + 2.5}]
set well_bottom [dict get $row0 bottom_tap]
set well_top [dict get $row1 top_tap]
ring n $well_left $well_bottom $well_right $well_top
taps n $well_left $well_right [dict get $row0 top_tap]
rect nwell [expr {$well_left - 0.4}] [expr {$well_bottom - 0.4}] [expr {$well_right + 0.4}] [expr {$well_top + 0.4}]
flat_via $well_right $well_bottom
to_bus vdd [expr {$well_right - 0.4}] {*}[around [list $well_bottom $well_bottom] 0.4]

# gate verticals
jog top_bias $gate_x [list [dict get $row0 gate] [dict get $row1 gate]]
label_at top_bias m3 [expr {$gate_x + 0.5}] [expr {[lindex [dict get $row0 gate] 1] + 2.0}]

# degeneration units
set vdd_y [expr {$first_row + $vdd_rise}]
set ry [expr {$vdd_y - $standing + 1.08}]
set bottom_y [expr {$ry + 1.08}]
set ftp_y [expr {$first_row + $stub_rise}]
set ftn_y [expr {$ftp_y - 2.0}]
for {set i 0} {$i < 4} {incr i} {
    set x [expr {$rx + $resistor_pitch * $i}]
    resistor degeneration_$i $length(degeneration) $x $ry
    if {$i == 0 || $i == 3} {
        rect m1 [expr {$x + 0.3}] $base [expr {$x + 1.1}] [expr {$ry + 1.0}]
    } else {
        standing_via $x $vdd_y
    }
}
set x [expr {$rx + $resistor_pitch}]
rect m1 [expr {$x + 0.3}] [expr {$ftp_y - 0.4}] [expr {$x + 1.1}] $bottom_y
standing_via $x $ftp_y
rect m2 [expr {$x + 0.2}] [expr {$ftp_y - 0.4}] [expr {$x_ftp + 1.0}] [expr {$ftp_y + 0.4}]
set x [expr {$rx + 2 * $resistor_pitch}]
rect m1 [expr {$x + 0.3}] [expr {$ftn_y - 0.4}] [expr {$x + 1.1}] $bottom_y
standing_via $x $ftn_y
rect m2 $x_ftn [expr {$ftn_y - 0.4}] [expr {$x + 1.2}] [expr {$ftn_y + 0.4}]
rect m2 [expr {$rx + $resistor_pitch + 0.2}] [expr {$vdd_y - 0.4}] [expr {$well_left + 0.4}] [expr {$vdd_y + 0.4}]
flat_via $well_left $vdd_y

foreach {net x stub} [list ftp $x_ftp [around [list $ftp_y $ftp_y] 0.4] ftn $x_ftn [around [list $ftn_y $ftn_y] 0.4]] {
    set ranges [list $stub]
    foreach result $top_rows {
        set track [dict get $result tracks $net]
        rect m2 $x [lindex $track 0] $rows_x [lindex $track 1]
        lappend ranges $track
    }
    jog $net $x $ranges
}
foreach result $top_rows {
    foreach net {outp outn} { to_bus $net [dict get $result right] {*}[dict get $result tracks $net] }
}

set block_right [expr {$well_right + 3.0}]
set block_top [expr {$well_top + 3.0}]
ring p 0 $base $block_right $block_top
foreach i {0 3} {
    set x [expr {$rx + $resistor_pitch * $i}]
    rect m1 [expr {$x + 0.3}] [expr {$vdd_y - 0.4}] [expr {$x + 1.1}] $block_top
}
widen $block_right

# ---------------------------------------------------------------- cascodes and folding resistors
# The folding units stand in one row, A B A B (A: foldp, B: foldn) with a dummy at each end,
# beside two rows of cascode units, A B A B over B A B A (A: xncp, B: xncn).
set base [expr {$block_top + 2.0}]
set fold_count [expr {2 * $fold_units + 2}]
set column_right [expr {$rx + ($fold_count - 1) * $resistor_pitch + 1.41}]
lassign [fingers cascode] width count
set cascode_length [dict get $size(cascode) l]
set unit [expr {$count % 4 ? 2 : 4}]
set units [expr {$count / $unit}]
set x_foldp [expr {$column_right + 2.0}]
set x_foldn [expr {$column_right + 4.5}]
set rows_left [expr {$column_right + 8.0}]
set rows_x [expr {$rows_left + 2.5}]
set row_y [expr {$base + 3.0 - [bottom_tap nfet]}]
set cascode_rows {}
for {set row 0} {$row < 2} {incr row} {
    set order {}
    for {set i 0} {$i < $units} {incr i} { lappend order [expr {($i + $row) % 2 ? "b" : "a"}] }
    set result [mos_row nfet $width $cascode_length $unit $order {a {foldp outp} b {foldn outn}} $rows_x $row_y]
    lappend cascode_rows $result
    set row_y [expr {[dict get $result top_tap] - [bottom_tap nfet]}]
}
lassign $cascode_rows row0 row1
set rows_right [expr {[dict get $row0 right] + 2.5}]
ring p $rows_left [dict get $row0 bottom_tap] $rows_right [dict get $row1 top_tap]
taps p $rows_left $rows_right [dict get $row0 top_tap]
jog cas_bias $gate_x [list [dict get $row0 gate] [dict get $row1 gate]]
label_at cas_bias m3 [expr {$gate_x + 0.5}] [expr {[lindex [dict get $row0 gate] 1] + 2.0}]

set ry [expr {$base + 3.0}]
set fold_top [expr {$ry + $length(fold) + 2 * $head}]
set foldp_y [expr {max($fold_top + 1.5, [dict get $row1 top_tap] + 2.0)}]
set foldn_y [expr {$foldp_y + 2.0}]
set block_top [expr {$foldn_y + 3.0}]
for {set i 0} {$i < $fold_count} {incr i} {
    set x [expr {$rx + $resistor_pitch * $i}]
    resistor fold_$i $length(fold) $x $ry
    if {$i == 0 || $i == $fold_count - 1} {
        rect m1 [expr {$x + 0.3}] [expr {$fold_top - 1.0}] [expr {$x + 1.1}] $block_top
    } else {
        set y [expr {$i % 2 ? $foldp_y : $foldn_y}]
        rect m1 [expr {$x + 0.3}] [expr {$fold_top - 1.0}] [expr {$x + 1.1}] [expr {$y + 0.4}]
        standing_via $x $y
    }
}
rect m1 [expr {$rx + 0.05}] $base [expr {$column_right - 0.05}] [expr {$ry + 1.0}]

foreach {net x y} [list foldp $x_foldp $foldp_y foldn $x_foldn $foldn_y] {
    set line [list [expr {$y - 0.4}] [expr {$y + 0.4}]]
    rect m2 [expr {$rx + $resistor_pitch + 0.2}] [lindex $line 0] [expr {$x + 1.0}] [lindex $line 1]
    set ranges [list $line]
    foreach result $cascode_rows {
        set track [dict get $result tracks $net]
        rect m2 $x [lindex $track 0] $rows_x [lindex $track 1]
        lappend ranges $track
    }
    jog $net $x $ranges
    label_at $net m3 [expr {$x + 0.5}] [expr {$y - 2.0}]
}
foreach result $cascode_rows {
    foreach net {outp outn} { to_bus $net [dict get $result right] {*}[dict get $result tracks $net] }
}

set block_right [expr {$rows_right + 3.0}]
set block_top [expr {max($block_top, [dict get $row1 top_tap] + 3.0)}]
ring p 0 $base $block_right $block_top
widen $block_right

# ---------------------------------------------------------------- tail
# Both halves, 196 fingers of 8 um, in four rows of seven-finger units between dummies, so that
# the rows are as wide as the cascode rows. The gate lines join on an m3 jog at the left and the
# tail tracks on one at the right.
set base [expr {$block_top + 2.0}]
lassign [fingers tail] width count
set units [expr {2 * $count / $tail_unit / $tail_rows}]
if {$units * $tail_unit * $tail_rows != 2 * $count} { error "tail: $tail_rows rows of $tail_unit-finger units do not hold [expr {2 * $count}] fingers" }
set tail_x 5.5
set row_y [expr {$base + 3.0 + 3.0 - [bottom_tap pfet]}]
set tail_rows_drawn {}
for {set row 0} {$row < $tail_rows} {incr row} {
    set result [mos_row pfet $width [dict get $size(tail) l] $tail_unit [lrepeat $units a] {a {vdd tail}} $tail_x $row_y]
    lappend tail_rows_drawn $result
    set row_y [expr {[dict get $result top_tap] - [bottom_tap pfet]}]
}
set first [lindex $tail_rows_drawn 0]
set last [lindex $tail_rows_drawn end]
set well_left [expr {$tail_x - 2.5}]
set well_right [expr {[dict get $first right] + 2.5}]
set well_bottom [dict get $first bottom_tap]
set well_top [dict get $last top_tap]
ring n $well_left $well_bottom $well_right $well_top
foreach result [lrange $tail_rows_drawn 0 end-1] {
    taps n $well_left $well_right [dict get $result top_tap]
}
rect nwell [expr {$well_left - 0.4}] [expr {$well_bottom - 0.4}] [expr {$well_right + 0.4}] [expr {$well_top + 0.4}]

set gates {}
set tails {}
foreach result $tail_rows_drawn {
    lappend gates [dict get $result gate]
    set track [dict get $result tracks vdd]
    to_bus vdd [dict get $result right] {*}$track
    flat_via $well_right [expr {[tcl::mathop::+ {*}$track] / 2}]
    lappend tails [dict get $result tracks tail]
}
jog tail_bias $gate_x $gates
label_at tail_bias m3 [expr {$gate_x + 0.5}] [expr {[lindex [dict get $first gate] 1] + 2.0}]

set block_right [expr {$well_right + 3.0}]
set block_top [expr {$well_top + 3.0}]
set x_tail [expr {$block_right + 0.5}]
foreach track $tails {
    rect m2 [dict get $first right] [lindex $track 0] [expr {$x_tail + 1.0}] [lindex $track 1]
}
jog tail $x_tail $tails
label_at tail m3 [expr {$x_tail + 0.5}] [expr {([lindex $tails 0 1] + [lindex $tails 1 0]) / 2}]
ring p 0 $base $block_right $block_top
widen [expr {$x_tail + 1.0}]

# ---------------------------------------------------------------- substrate strap and bus
rect m1 -0.165 0 0.165 $block_top
label_at vss m1 0 [expr {$strap_label + 1.0}]

set bus_x [expr {$right_edge + 4.0}]
set index 0
foreach net {vdd outp outn} {
    set bus_at($net) [expr {$bus_x + 2.5 * $index}]
    set reach($net) {}
    incr index
}
foreach run $bus_runs {
    lassign $run net from y1 y2
    rect m2 $from $y1 [expr {$bus_at($net) + $bus_width}] $y2
    rect via2 [expr {$bus_at($net) + 0.1}] $y1 [expr {$bus_at($net) + $bus_width - 0.1}] $y2
    lappend reach($net) $y1 $y2
}
foreach net {vdd outp outn} {
    lassign [span $reach($net)] y1 y2
    rect m3 $bus_at($net) [expr {$y1 - 0.1}] [expr {$bus_at($net) + $bus_width}] [expr {$y2 + 2.0}]
    label_at $net m3 [expr {$bus_at($net) + $bus_width / 2}] [expr {$y2 + 1.0}]
}

gds write build/layout/fold.gds
quit -noprompt
