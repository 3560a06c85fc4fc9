# Baysonde core: input pair, load bridge and DAC unit array, drawn from the kit's device generators
drc off
units microns
snap internal
load core

source [file join [file dirname [info script]] draw.tcl]

set pfet [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] {guard 0}]

# ---------------------------------------------------------------- DAC
# Four rows of 16 cells (unit source and its cascode), a dummy unit at each row end and a
# dummy row above and below. Each bit's units lie point-symmetric about the array centre.
set dac_map {
    {5 4 5 3 5 4 5 1 5 4 5 3 5 4 5 2}
    {2 5 4 5 3 5 4 5 0 5 4 5 3 5 4 5}
    {5 4 5 3 5 4 5 h 5 4 5 3 5 4 5 2}
    {2 5 4 5 3 5 4 5 1 5 4 5 3 5 4 5}
}
set bits {5 4 3 2 1 0 h}
set gates {5 {db5 d5} 4 {db4 d4} 3 {db3 d3} 2 {db2 d2} 1 {db1 d1} 0 {db0 d0} h {dh dhb}}

set unit [dict merge $pfet {w 2 l 16 nf 1 topc 1 botc 0}]
set cascode [dict merge $pfet {w 1 l 2 nf 1 topc 0 botc 1}]
set switch_up [dict merge $pfet {w 0.42 l 0.25 nf 1 topc 1 botc 0}]
set switch_down [dict merge $pfet {w 0.42 l 0.25 nf 1 topc 0 botc 1}]

# Offsets from a cell's corner follow the generated devices. Unit: source stripe at 0.325,
# drain at 16.615, gate contact from 1.025 to 1.255 over the row line yo. Cascode: source at
# 17.265, drain at 19.555, gate contact under the row.
set dx 20.0
set dy 10.0
set cell_pitch 19.88
set dac_row_pitch 13.0
set dac_rows 6
set dac_columns 18
set row_end [expr {$dx + ($dac_columns - 1) * $cell_pitch + 16.94}]

set dac_left [expr {$dx - 7.0}]
set bias_x [expr {$dx - 5.0}]
set cas_x [expr {$dx - 3.0}]
set bit_x [expr {$row_end + 2.0}]
set switch_pitch 1.3
set switch_columns 8
set collectors {d5 db5 d4 db4}
set outp_x [expr {$bit_x + 8.4}]
set array_x [expr {$outp_x + 1.3}]
set outn_x [expr {$array_x + $switch_columns * $switch_pitch + 0.2}]
set collector_x [expr {$outn_x + 1.6}]
set pin_x [expr {$collector_x + 0.9 * [llength $collectors] + 1.0}]
set dac_right [expr {$pin_x + 1.5}]
set dac_bottom [expr {$dy - 4.5}]
set dac_top [expr {$dy + ($dac_rows - 1) * $dac_row_pitch + 2.5}]

foreach bit $bits { set bit_span($bit) {} }
set out_span(outp) {}
set out_span(outn) {}

for {set row 0} {$row < $dac_rows} {incr row} {
    set yo [expr {$dy + $row * $dac_row_pitch}]
    set real_row [expr {$row > 0 && $row < $dac_rows - 1}]
    set track_start {}

    for {set column 0} {$column < $dac_columns} {incr column} {
        set xc [expr {$dx + $column * $cell_pitch}]
        device sky130_fd_pr__pfet_01v8 $unit unit_${row}_$column $xc [expr {$yo - 1.49}]

        # source down to the vdd track
        rect via1 [expr {$xc + 0.125}] [expr {$yo - 1.1}] [expr {$xc + 0.525}] [expr {$yo - 0.5}]
        rect m2 [expr {$xc + 0.125}] [expr {$yo - 3.0}] [expr {$xc + 0.525}] [expr {$yo - 0.5}]

        if {!$real_row || $column == 0 || $column == $dac_columns - 1} {
            # dummy: drain to vdd, gate to source
            rect via1 [expr {$xc + 16.415}] [expr {$yo - 1.1}] [expr {$xc + 16.815}] [expr {$yo - 0.5}]
            rect m2 [expr {$xc + 16.415}] [expr {$yo - 3.0}] [expr {$xc + 16.815}] [expr {$yo - 0.5}]
            rect m1 [expr {$xc + 0.21}] [expr {$yo + 0.6}] [expr {$xc + 1.0}] [expr {$yo + 1.255}]
            continue
        }

        # The cascode sits 0.85 um below the unit, so that the dac_cas line under the row
        # clears the unit's stripes.
        device sky130_fd_pr__pfet_01v8 $cascode cascode_${row}_$column [expr {$xc + 16.94}] [expr {$yo - 1.675}]
        rect m1 [expr {$xc + 16.5}] [expr {$yo - 1.0}] [expr {$xc + 17.38}] [expr {$yo - 0.35}]

        # cascode drain up to its bit track
        set bit [lindex $dac_map [expr {$row - 1}] [expr {$column - 1}]]
        set track_top [expr {$yo + 2.6 + 1.2 * [lsearch $bits $bit]}]
        rect via1 [expr {$xc + 19.355}] [expr {$yo - 1.1}] [expr {$xc + 19.755}] [expr {$yo - 0.3}]
        rect m2 [expr {$xc + 19.355}] [expr {$yo - 1.1}] [expr {$xc + 19.755}] $track_top
        rect via2 [expr {$xc + 19.355}] [expr {$track_top - 0.6}] [expr {$xc + 19.755}] $track_top
        if {![dict exists $track_start $bit]} { dict set track_start $bit [expr {$xc + 19.055}] }
    }

    # vdd track over a tap line
    rect m2 [expr {$dac_left - 0.2}] [expr {$yo - 3.0}] $row_end [expr {$yo - 2.2}]
    rect via1 [expr {$dac_left - 0.2}] [expr {$yo - 2.8}] [expr {$dac_left + 0.2}] [expr {$yo - 2.4}]
    tap_line n $dac_left [expr {$yo - 2.685}] $row_end [expr {$yo - 2.515}]
    for {set column 0} {$column < $dac_columns} {incr column} {
        set xc [expr {$dx + $column * $cell_pitch + 8.2}]
        rect via1 $xc [expr {$yo - 2.8}] [expr {$xc + 0.4}] [expr {$yo - 2.4}]
    }

    if {!$real_row} { continue }

    # dac_bias over the units, dac_cas under them
    set first [expr {$dx + $cell_pitch}]
    set last [expr {$dx + ($dac_columns - 2) * $cell_pitch}]
    rect m1 [expr {$first + 0.49}] [expr {$yo + 1.025}] [expr {$last + 16.45}] [expr {$yo + 1.255}]
    rect via1 [expr {$first + 1.0}] [expr {$yo + 0.94}] [expr {$first + 1.4}] [expr {$yo + 1.34}]
    rect m2 $bias_x [expr {$yo + 0.94}] [expr {$first + 1.4}] [expr {$yo + 1.34}]
    rect via2 [expr {$bias_x + 0.1}] [expr {$yo + 0.94}] [expr {$bias_x + 0.9}] [expr {$yo + 1.34}]
    rect m1 $cas_x [expr {$yo - 1.605}] [expr {$last + 19.39}] [expr {$yo - 1.375}]
    rect m2 $cas_x [expr {$yo - 1.79}] [expr {$cas_x + 1.0}] [expr {$yo - 1.19}]
    rect via1 [expr {$cas_x + 0.1}] [expr {$yo - 1.69}] [expr {$cas_x + 0.9}] [expr {$yo - 1.29}]
    rect via2 [expr {$cas_x + 0.1}] [expr {$yo - 1.69}] [expr {$cas_x + 0.9}] [expr {$yo - 1.29}]

    # bit tracks, from each bit's first cell to its bit line
    dict for {bit start} $track_start {
        set track [lsearch $bits $bit]
        set y1 [expr {$yo + 2.0 + 1.2 * $track}]
        set line [expr {$bit_x + 1.2 * $track}]
        rect m3 $start $y1 [expr {$line + 0.6}] [expr {$y1 + 0.6}]
        rect via2 $line $y1 [expr {$line + 0.6}] [expr {$y1 + 0.6}]
        lappend bit_span($bit) $y1 [expr {$y1 + 0.6}]
    }
}

# bias verticals
set bias_bottom [expr {$dy + $dac_row_pitch - 1.8}]
set bias_top [expr {$dy + ($dac_rows - 2) * $dac_row_pitch + 1.4}]
rect m3 $bias_x $bias_bottom [expr {$bias_x + 1.0}] $bias_top
rect m3 $cas_x $bias_bottom [expr {$cas_x + 1.0}] $bias_top
label_at dac_bias m3 [expr {$bias_x + 0.5}] [expr {($bias_bottom + $bias_top) / 2}]
label_at dac_cas m3 [expr {$cas_x + 0.5}] [expr {($bias_bottom + $bias_top) / 2}]

# Steering switches, one pair for each unit, in blocks of up to eight pairs. A block's lower
# row steers to outn (the half-step unit's dumps to vss) and its upper row to outp (the
# half-step unit's to outn). Both rows share the source line between them.
set groups [list {h dh vss dhb outn 1}]
foreach bit {0 1 2 3 4 5} {
    for {set left [expr {1 << $bit}]} {$left > 0} {incr left -$switch_columns} {
        lappend groups [list $bit d$bit outn db$bit outp [expr {min($left, $switch_columns)}]]
    }
}

set switch_bottom [expr {$dy - 2.0}]
set block_pitch 3.4
set labelled {}
set index 0
foreach group $groups {
    lassign $group bit lower_gate lower_drain upper_gate upper_drain count
    set yb [expr {$switch_bottom + $index * $block_pitch}]
    set line [expr {$bit_x + 1.2 * [lsearch $bits $bit]}]
    set last [expr {$array_x + ($count - 1) * $switch_pitch}]

    for {set column 0} {$column < $count} {incr column} {
        set x [expr {$array_x + $column * $switch_pitch}]
        device sky130_fd_pr__pfet_01v8 $switch_down switch_${index}_${column}_0 $x $yb
        device sky130_fd_pr__pfet_01v8 $switch_up switch_${index}_${column}_1 $x [expr {$yb + 1.25}]

        # sources joined across the source line
        rect m1 [expr {$x + 0.21}] [expr {$yb + 0.5}] [expr {$x + 0.44}] [expr {$yb + 1.98}]

        # drains to the drain lines over the gate lines
        rect via1 [expr {$x + 0.705}] [expr {$yb + 0.51}] [expr {$x + 1.025}] [expr {$yb + 0.91}]
        rect m2 [expr {$x + 0.705}] [expr {$yb + 0.03}] [expr {$x + 1.025}] [expr {$yb + 0.91}]
        rect via1 [expr {$x + 0.705}] [expr {$yb + 1.57}] [expr {$x + 1.025}] [expr {$yb + 1.97}]
        rect m2 [expr {$x + 0.705}] [expr {$yb + 1.57}] [expr {$x + 1.025}] [expr {$yb + 2.45}]
    }

    # source line from the bit line
    rect m1 $line [expr {$yb + 1.1}] [expr {$last + 0.44}] [expr {$yb + 1.38}]
    rect via1 [expr {$line + 0.1}] [expr {$yb + 1.04}] [expr {$line + 0.5}] [expr {$yb + 1.44}]
    lappend bit_span($bit) [expr {$yb + 1.04}] [expr {$yb + 1.44}]

    # drain lines: outp to the left, outn to the right, vss down to the substrate ring
    foreach y1 [list [expr {$yb + 0.03}] [expr {$yb + 2.15}]] net [list $lower_drain $upper_drain] {
        set y2 [expr {$y1 + 0.3}]
        switch $net {
            outp {
                rect m2 $outp_x $y1 [expr {$last + 1.025}] $y2
                lappend out_span(outp) $y1 $y2
            }
            outn {
                rect m2 [expr {$array_x + 0.705}] $y1 [expr {$outn_x + 0.6}] $y2
                lappend out_span(outn) $y1 $y2
            }
            vss {
                set substrate [expr {$dac_bottom - 3.0}]
                rect m2 [expr {$array_x + 0.705}] [expr {$substrate - 0.2}] [expr {$array_x + 1.025}] $y2
                rect via1 [expr {$array_x + 0.705}] [expr {$substrate - 0.2}] [expr {$array_x + 1.025}] [expr {$substrate + 0.2}]
            }
        }
    }

    # gate lines out to the pins, joined by a collector where a bit has several blocks
    foreach y1 [list [expr {$yb + 0.065}] [expr {$yb + 2.185}]] gate [list $lower_gate $upper_gate] {
        set y2 [expr {$y1 + 0.23}]
        rect m1 [expr {$array_x + 0.45}] $y1 $pin_x $y2
        set position [lsearch $collectors $gate]
        if {$position >= 0} {
            set x [expr {$collector_x + 0.9 * $position}]
            rect via1 $x [expr {$y1 - 0.045}] [expr {$x + 0.4}] [expr {$y2 + 0.045}]
            lappend collected($gate) [expr {$y1 - 0.045}] [expr {$y2 + 0.045}]
        }
        if {[lsearch $labelled $gate] < 0} {
            label_at $gate m1 [expr {$pin_x - 0.5}] [expr {$y1 + 0.115}]
            lappend labelled $gate
        }
    }

    # well taps above the block
    tap_line n [expr {$array_x - 0.3}] [expr {$yb + 2.8}] $dac_right [expr {$yb + 2.97}] 0
    incr index
}

foreach gate $collectors {
    set x [expr {$collector_x + 0.9 * [lsearch $collectors $gate]}]
    lassign [span $collected($gate)] y1 y2
    rect m2 $x $y1 [expr {$x + 0.4}] $y2
}

# bit lines
foreach bit $bits {
    set line [expr {$bit_x + 1.2 * [lsearch $bits $bit]}]
    lassign [span $bit_span($bit)] y1 y2
    rect m2 $line $y1 [expr {$line + 0.6}] $y2
}

# n-well on vdd, its tap ring and the substrate ring
ring n $dac_left $dac_bottom $dac_right $dac_top
rect nwell [expr {$dac_left - 0.4}] [expr {$dac_bottom - 0.4}] [expr {$dac_right + 0.4}] [expr {$dac_top + 0.4}]
ring p [expr {$dac_left - 3.0}] [expr {$dac_bottom - 3.0}] [expr {$dac_right + 3.0}] [expr {$dac_top + 3.0}]
label_at vdd m2 [expr {$dac_left + 1.0}] [expr {$dy - 2.6}]

# ---------------------------------------------------------------- load bridge
# Six units stacked and turned to lie along x: a dummy, rlp1, rln1, rln2, rlp2 and a dummy.
# Left ends: outp, outn, cm_sense, cm_sense. Right ends: rlp, rln, rln, rlp.
set resistor [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] {l 206.4 guard 0}]
set rx [expr {$dac_right + 9.0}]
set stack_top [expr {$dy + 4 * $dac_row_pitch - 1.0}]
for {set position 0} {$position < 6} {incr position} {
    set y [expr {$stack_top - 2.4 * $position}]
    device sky130_fd_pr__res_high_po_1p41 $resistor bridge_$position $rx $y
    select cell bridge_$position
    rotate 90
    set middle($position) [expr {$y + 0.705}]
}
select cell bridge_0
set rr [lindex [box values] 2]
select clear

# outp and outn over to the switches
foreach position {1 2} net {outp outn} {
    set y $middle($position)
    set x [set ${net}_x]
    rect via1 [expr {$rx + 0.4}] [expr {$y - 0.4}] [expr {$rx + 1.2}] [expr {$y + 0.4}]
    rect m2 [expr {$rx + 0.3}] [expr {$y - 0.5}] [expr {$rx + 1.3}] [expr {$y + 0.5}]
    rect via2 [expr {$rx + 0.4}] [expr {$y - 0.4}] [expr {$rx + 1.2}] [expr {$y + 0.4}]
    rect m3 [expr {$rx + 0.3}] [expr {$y - 0.5}] [expr {$rx + 1.3}] [expr {$y + 0.5}]
    rect m3 $x [expr {$y - 0.3}] [expr {$rx + 1.3}] [expr {$y + 0.3}]
    rect via2 $x [expr {$y - 0.3}] [expr {$x + 0.6}] [expr {$y + 0.3}]
    label_at $net m3 [expr {$rx - 4.5}] $y
    lappend out_span($net) [expr {$y - 0.3}] [expr {$y + 0.3}]
    lassign [span $out_span($net)] y1 y2
    rect m2 $x $y1 [expr {$x + 0.6}] $y2
}

# cm_sense, rln and rlp
rect m1 [expr {$rx + 0.5}] [expr {$middle(4) - 0.6}] [expr {$rx + 1.5}] [expr {$middle(3) + 0.6}]
label_at cm_sense m1 [expr {$rx + 1.0}] [expr {($middle(3) + $middle(4)) / 2}]
rect m1 [expr {$rr - 1.5}] [expr {$middle(3) - 0.6}] [expr {$rr - 0.5}] [expr {$middle(2) + 0.6}]
foreach position {1 4} {
    rect via1 [expr {$rr - 1.4}] [expr {$middle($position) - 0.4}] [expr {$rr - 0.6}] [expr {$middle($position) + 0.4}]
}
rect m2 [expr {$rr - 1.5}] [expr {$middle(4) - 0.5}] [expr {$rr - 0.5}] [expr {$middle(1) + 0.5}]

# substrate ring, with the dummies tied to it at both ends
set bridge_bottom [expr {$middle(5) - 3.705}]
set bridge_top [expr {$middle(0) + 3.705}]
ring p [expr {$rx - 3.0}] $bridge_bottom [expr {$rr + 3.0}] $bridge_top
foreach x [list [expr {$rx + 0.5}] [expr {$rr - 1.5}]] {
    rect m1 $x $middle(0) [expr {$x + 1.0}] $bridge_top
    rect m1 $x $bridge_bottom [expr {$x + 1.0}] $middle(5)
}
rect m1 [expr {$dac_right + 3.0}] [expr {$middle(0) - 0.5}] [expr {$rx - 3.0}] [expr {$middle(0) + 0.5}]

# ---------------------------------------------------------------- input pair
# Ten rows, each one device of 90 fingers: a dummy finger at each end and 44 pairs of fingers
# that share a drain. Pairs run A B B A (B A A B on odd rows), so both sides have their
# centroid at the array centre. A: drain foldp, gate inn. B: drain foldn, gate inp.
# The fingers are 24.5 um, half the schematic's, so that a tap line above and below each
# row keeps every part of the diffusion within the 15 um of LU.3.
set px 20.0
set finger_pitch 6.29
set fingers 90
set pair_rows 10
set pair_row_pitch 30.5
set row_width [expr {($fingers - 1) * $finger_pitch + 6.94}]
set row_device [dict merge $pfet [list w 24.5 l 6 nf $fingers topc 0 botc 1]]

set pair_substrate [expr {$dac_top + 7.0}]
set pair_bottom [expr {$pair_substrate + 3.0}]
set py [expr {$pair_bottom + 5.995}]
set pair_left [expr {$px - 2.5}]
set pair_right [expr {$px + $row_width + 2.5}]
set pair_top [expr {$py + ($pair_rows - 1) * $pair_row_pitch + 27.505}]

# verticals, x ranges
set vertical(inp) [list [expr {$pair_left - 8.0}] [expr {$pair_left - 6.5}]]
set vertical(inn) [list [expr {$pair_left - 6.0}] [expr {$pair_left - 4.5}]]
set vertical(tail) [list [expr {$pair_right + 4.5}] [expr {$pair_right + 6.0}]]
set vertical(foldp) [list [expr {$pair_right + 6.5}] [expr {$pair_right + 8.0}]]
set vertical(foldn) [list [expr {$pair_right + 8.5}] [expr {$pair_right + 10.0}]]
foreach net {inp inn tail foldp foldn} { set net_span($net) {} }

for {set row 0} {$row < $pair_rows} {incr row} {
    set by [expr {$py + $row * $pair_row_pitch}]
    set d0 [expr {$by + 0.505}]
    set d1 [expr {$d0 + 24.5}]
    set dc [expr {$d0 + 12.25}]
    device sky130_fd_pr__pfet_01v8 $row_device pair_$row $px $by

    set row_track(foldp) [list [expr {$dc + 5.5}] [expr {$dc + 7.5}]]
    set row_track(tail) [list [expr {$dc - 1.0}] [expr {$dc + 1.0}]]
    set row_track(foldn) [list [expr {$dc - 7.5}] [expr {$dc - 5.5}]]
    set row_track(inn) [list [expr {$d0 - 3.4}] [expr {$d0 - 2.4}]]
    set row_track(inp) [list [expr {$d0 - 5.0}] [expr {$d0 - 4.0}]]

    # sources and drains up to the tracks over the row
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set x [expr {$px + 0.325 + $stripe * $finger_pitch}]
        if {$stripe % 2 || $stripe == 0 || $stripe == $fingers} {
            set net tail
        } else {
            set pair [expr {($stripe - 2) / 2}]
            set a [expr {($pair % 4 == 0 || $pair % 4 == 3) != ($row % 2)}]
            set net [expr {$a ? "foldp" : "foldn"}]
        }
        lassign $row_track($net) y1 y2
        rect via1 [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
    }

    # gates of each pair joined, then down to inn or inp
    for {set pair 0} {$pair < ($fingers - 2) / 2} {incr pair} {
        set x1 [expr {$px + 0.325 + (2 * $pair + 1) * $finger_pitch + 0.165}]
        set x2 [expr {$px + 0.325 + (2 * $pair + 3) * $finger_pitch - 0.165}]
        set x [expr {$px + 0.325 + (2 * $pair + 2) * $finger_pitch}]
        set a [expr {($pair % 4 == 0 || $pair % 4 == 3) != ($row % 2)}]
        lassign $row_track([expr {$a ? "inn" : "inp"}]) y1 y2
        rect m1 $x1 [expr {$d0 - 0.435}] $x2 [expr {$d0 - 0.205}]
        rect m1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] [expr {$d0 - 0.205}]
        rect via1 [expr {$x - 0.2}] [expr {$y1 + 0.2}] [expr {$x + 0.2}] [expr {$y2 - 0.2}]
    }

    # dummy fingers: gate to the outer stripe, which is tail
    set s0 [expr {$px + 0.325}]
    set s1 [expr {$px + 0.325 + $fingers * $finger_pitch}]
    rect m1 [expr {$s0 - 0.115}] [expr {$d0 - 0.435}] [expr {$s0 + 0.6}] [expr {$d0 + 0.1}]
    rect m1 [expr {$s1 - 0.6}] [expr {$d0 - 0.435}] [expr {$s1 + 0.115}] [expr {$d0 + 0.1}]

    # tracks out to the verticals
    foreach net {foldp tail foldn} {
        lassign $row_track($net) y1 y2
        lassign $vertical($net) x1 x2
        rect m2 [expr {$s0 - 0.4}] $y1 $x2 $y2
        rect via2 [expr {$x1 + 0.1}] $y1 [expr {$x2 - 0.1}] $y2
        lappend net_span($net) $y1 $y2
    }
    foreach net {inn inp} {
        lassign $row_track($net) y1 y2
        lassign $vertical($net) x1 x2
        rect m2 $x1 $y1 [expr {$s1 - 2 * $finger_pitch + 0.3}] $y2
        rect via2 [expr {$x1 + 0.1}] $y1 [expr {$x2 - 0.1}] $y2
        lappend net_span($net) $y1 $y2
    }
    rect via1 [expr {$pair_right - 0.2}] [expr {$dc - 0.9}] [expr {$pair_right + 0.2}] [expr {$dc + 0.9}]

    # well taps above and below the row, li only, so that the gate lines can cross them
    tap_line n $pair_left [expr {$d1 + 0.72}] $pair_right [expr {$d1 + 0.89}] 0
    tap_line n $pair_left [expr {$d0 - 1.43}] $pair_right [expr {$d0 - 1.26}] 0
}

foreach net {inp inn tail foldp foldn} {
    lassign [span $net_span($net)] y1 y2
    lassign $vertical($net) x1 x2
    rect m3 $x1 $y1 $x2 $y2
    label_at $net m3 [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
}

# n-well on tail, its tap ring and the substrate ring
ring n $pair_left $pair_bottom $pair_right $pair_top
rect nwell [expr {$pair_left - 0.4}] [expr {$pair_bottom - 0.4}] [expr {$pair_right + 0.4}] [expr {$pair_top + 0.4}]
ring p [expr {$pair_left - 3.0}] $pair_substrate [expr {$pair_right + 3.0}] [expr {$pair_top + 3.0}]

# substrate rings joined
foreach x {60.0 200.0 340.0} {
    rect m1 $x [expr {$dac_top + 3.0}] [expr {$x + 1.0}] $pair_substrate
}
label_at vss m1 60.5 [expr {$dac_top + 5.0}]

gds write build/layout/core.gds
quit -noprompt
