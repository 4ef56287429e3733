drc off

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# cap_bank: 6 by 13 units of 0.25 pF in a ring of dummies, drawn from the top row down
set plan {
    F F 4 4 F F
    3 4 3 3 4 3
    4 3 4 4 3 4
    F 4 2 2 4 F
    3 2 4 4 2 3
    4 4 1 0 4 4
    F 1 F H 1 F
    4 4 0 1 4 4
    3 2 4 4 2 3
    F 4 2 2 4 F
    4 3 4 4 3 4
    3 4 3 3 4 3
    F F 4 4 F F
}
set nets {0 b0 1 b1 2 b2 3 b3 4 b4 H b_half F b_fix}
set slot {b0 0 b1 1 b2 2 b3 3 b4 4 b_half 5 b_fix 6}
set columns 6
set rows 13

# unit cell, lower left corner of its met3 plate at the origin
set side 11.03
set plate_width 12.89
set plate_height 11.43
set top_low 0.395
set top_high 11.035
set contact_low 12.39
set contact_high 12.87
set pitch_x 20.0
set pitch_y 12.7
set gap [expr {$pitch_y - $plate_height}]
set strap_low 4.215
set strap_high 7.215
set track_width 0.4
set via2_size 0.3

load cap_bank
set serial 0
for {set column 0} {$column <= $columns + 1} {incr column} {
    for {set row 0} {$row <= $rows + 1} {incr row} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_[incr serial] w $side l $side
    }
}

proc track_x {column net} {
    global pitch_x plate_width slot
    return [expr {$column * $pitch_x + $plate_width + 0.7 + 0.8 * [dict get $slot $net]}]
}

proc bus_y {net} {
    global slot
    return [expr {-2.5 - 1.6 * [dict get $slot $net]}]
}

proc via2 {x y} {
    global via2_size
    set half [expr {$via2_size / 2}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# bottom plates: one stub per unit into the channel on its right
set top_of [dict create]
set half [expr {$track_width / 2}]
for {set row 1} {$row <= $rows} {incr row} {
    set symbols [lindex [split [string trim $plan] \n] [expr {$rows - $row}]]
    for {set column 1} {$column <= $columns} {incr column} {
        set net [dict get $nets [lindex $symbols [expr {$column - 1}]]]
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y + $plate_height / 2}]
        set track [track_x $column $net]
        rect metal3 [expr {$x + $plate_width - 0.3}] [expr {$y - $half}] [expr {$track + $half}] [expr {$y + $half}]
        via2 $track $y
        dict set top_of $column,$net $y
    }
}

# channel tracks down to the buses
foreach {key y} $top_of {
    lassign [split $key ,] column net
    set x [track_x $column $net]
    set bus [bus_y $net]
    rect metal2 [expr {$x - $half}] [expr {$bus - 0.3}] [expr {$x + $half}] [expr {$y + 0.3}]
    via2 $x $bus
}

# buses below the ring
set bus_left [expr {$pitch_x - 2.0}]
set bus_right [expr {[track_x $columns b_fix] + 1.0}]
foreach net [dict keys $slot] {
    set y [bus_y $net]
    rect metal3 $bus_left [expr {$y - 0.4}] $bus_right [expr {$y + 0.4}]
    tag $net metal3 $bus_left [expr {$y - 0.4}] [expr {$bus_left + 1.0}] [expr {$y + 0.4}]
}

# top plates: one met4 strap per column, met5 above the ring
set strap_bottom [expr {$pitch_y - $gap / 2}]
set strap_top [expr {$rows * $pitch_y + $plate_height + $gap / 2}]
set pin_bottom [expr {($rows + 1) * $pitch_y + $plate_height + 1.0}]
set pin_top [expr {$pin_bottom + 3.0}]
for {set column 1} {$column <= $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    rect metal4 [expr {$x + $strap_low}] $strap_bottom [expr {$x + $strap_high}] $strap_top
    set y [expr {$rows * $pitch_y}]
    rect via4 [expr {$x + 5.115}] [expr {$y + 5.115}] [expr {$x + 6.315}] [expr {$y + 6.315}]
    rect metal5 [expr {$x + $strap_low}] [expr {$y + 4.5}] [expr {$x + $strap_high}] $pin_top
}
rect metal5 [expr {$pitch_x + $strap_low}] $pin_bottom [expr {$columns * $pitch_x + $strap_high}] $pin_top
tag PIN metal5 [expr {$pitch_x + $strap_low}] $pin_bottom [expr {$pitch_x + $strap_high}] $pin_top

# dummy ring: both plates on VSS, joined on met4
for {set column 0} {$column <= $columns + 1} {incr column} {
    for {set row 0} {$row <= $rows + 1} {incr row} {
        set edge_x [expr {$column == 0 || $column == $columns + 1}]
        set edge_y [expr {$row == 0 || $row == $rows + 1}]
        if {!$edge_x && !$edge_y} continue
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        rect metal4 [expr {$x + $top_high - 0.2}] [expr {$y + 4.7}] [expr {$x + $contact_high}] [expr {$y + 6.7}]
        if {$edge_y && $column <= $columns} {
            rect metal4 [expr {$x + $contact_low}] [expr {$y + 4.7}] [expr {$x + $pitch_x + $top_low + 0.5}] [expr {$y + 6.7}]
        }
        if {$edge_x && $row <= $rows} {
            rect metal4 [expr {$x + $strap_low}] [expr {$y + $top_high - 0.5}] [expr {$x + $strap_high}] [expr {$y + $pitch_y + $top_low + 0.5}]
        }
    }
}
tag VSS metal4 [expr {$top_high - 0.2}] 4.7 $contact_high 6.7

file mkdir build/layout
gds write build/layout/cap_bank.gds

# slew_buffer: the unit array of the slices, their logic beside it, shared circuits below
source layout/slew_buffer.tcl
draw_slew_buffer slew_buffer $unit_plan 1 80 $slew_ports
gds write build/layout/slew_buffer.gds
write_merged_extraction slew_buffer build/layout
quit -noprompt
