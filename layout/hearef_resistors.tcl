# hearef_resistors: R1, R2 and the trim string as rows of res_high_po units

set R1_UNITS 14
set R2_BASE_UNITS 125
set TAPS 16

# R1 slots in each row, bottom row first
set r1_rows {{3 11} {3 11 19 27} {7 23} {3 11 19 27} {19 27}}
set row_slots 31

# Geometry in um
# The unit pitch keeps the kit's 0.48 um spacing of res_high_po arrays. Rows are 1.6 um apart
# at the pads, which leaves room for the R2 jumpers that step around R1 units.
set unit_half_width 0.705
set unit_half_length 3.58
set pitch 1.89
set row_pitch 8.7
set ring_width 0.6
set ring_gap 1.2
set half_pitch [expr {$pitch / 2}]

# Contact pad of the kit's unit, from its centre
set pad_half 0.655
set pad_inner 1.445
set pad_outer 3.55
set pad_centre 2.5

# Ports in the schematic's order
set ports [list nb nq2 ntop]
for {set tap 0} {$tap < $TAPS} {incr tap} {
    lappend ports tap$tap
}
lappend ports nq3 VSS

# Magic's internal grid is 5 nm
proc grid {value} {
    return [expr {round($value * 200)}]i
}

proc area {x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc cut {layer x y size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc track {x1 x2 y} {
    rect m2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

proc strip {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# Metal3 from a via to the cell edge, labelled there as a port
proc lead {name x y edge} {
    global ports
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2 * ($edge > $y ? 1 : -1)}] [expr {$x + 0.2}] $edge
    area [expr {$x - 0.2}] [expr {$edge > $y ? $edge - 0.4 : $edge + 0.4}] [expr {$x + 0.2}] $edge
    label $name c m3
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

proc via2 {x y} {
    cut m3c $x $y 0.28
}

proc slot_x {slot} {
    global ring_width ring_gap unit_half_width pitch
    expr {$ring_width + $ring_gap + $unit_half_width + ($slot + 1) * $pitch}
}

proc row_y {row} {
    global ring_width ring_gap unit_half_length row_pitch
    expr {$ring_width + $ring_gap + $unit_half_length + $row * $row_pitch}
}

proc pad_y {row side} {
    global pad_centre
    expr {[row_y $row] + ($side eq "T" ? $pad_centre : -$pad_centre)}
}

proc flip {side} {
    expr {$side eq "T" ? "B" : "T"}
}

# Port taken up from metal1 through a via pair
proc riser {name x y step edge} {
    set upper [expr {$y + $step}]
    cut m2c $x $y 0.26
    rect m2 [expr {$x - 0.2}] [expr {min($y, $upper) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $upper) + 0.2}]
    via2 $x $upper
    lead $name $x $upper $edge
}

# Unit counts against the schematic
set rows [llength $r1_rows]
set r1_count 0
foreach slots $r1_rows {
    incr r1_count [llength $slots]
}
set string_units [expr {$TAPS + $R2_BASE_UNITS}]
if {$r1_count != $R1_UNITS || $rows * $row_slots - $r1_count != $string_units} {
    error "placement holds $r1_count R1 units and [expr {$rows * $row_slots - $r1_count}] R2 units"
}
foreach slots $r1_rows {
    if {($row_slots - [llength $slots]) % 2 == 0} {
        error "every row needs an odd number of R2 units, so that the string turns at the row ends"
    }
    foreach slot $slots {
        if {$slot < 1 || $slot > $row_slots - 2} {
            error "R1 slot $slot sits at a row end, where the R2 string turns"
        }
    }
}
foreach slot [lindex $r1_rows end] {
    if {$slot <= $TAPS} {
        error "R1 slot $slot breaks the trim string in the top row"
    }
}

# Unit cell from the kit
drc off
load hearef_resistors_unit
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 unit w 1.41 l 3 m 1 nx 1 guard 0
set unit [lindex [cellname list children hearef_resistors_unit] 0]

load hearef_resistors
set width [expr {2 * [slot_x -1] + ($row_slots + 1) * $pitch}]
set height [expr {2 * [row_y 0] + ($rows - 1) * $row_pitch}]

# Units, with a dummy at each end of every row
for {set row 0} {$row < $rows} {incr row} {
    for {set slot -1} {$slot <= $row_slots} {incr slot} {
        getcell $unit child 0 0 parent [grid [slot_x $slot]] [grid [row_y $row]]
    }
}

# Substrate ring on VSS
proc ring_side {x1 y1 x2 y2} {
    set inset 0.215
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    set x1 [expr {$x1 + $inset}]
    set y1 [expr {$y1 + $inset}]
    set x2 [expr {$x2 - $inset}]
    set y2 [expr {$y2 - $inset}]
    rect psc $x1 $y1 $x2 $y2
    rect viali $x1 $y1 $x2 $y2
}
ring_side 0 0 $width $ring_width
ring_side 0 [expr {$height - $ring_width}] $width $height
ring_side 0 0 $ring_width $height
ring_side [expr {$width - $ring_width}] 0 $width $height
area 0 [expr {$height / 2 - 0.3}] $ring_width [expr {$height / 2 + 0.3}]
label VSS c m1
port make [llength $ports]

# Dummy ends to the ring
for {set row 0} {$row < $rows} {incr row} {
    foreach side {T B} {
        set y [row_y $row]
        set inner [expr {$side eq "T" ? $y + $pad_inner : $y - $pad_inner}]
        set outer [expr {$side eq "T" ? $y + $pad_outer : $y - $pad_outer}]
        rect m1 $ring_width $inner [slot_x -1] $outer
        rect m1 [slot_x $row_slots] $inner [expr {$width - $ring_width}] $outer
    }
}

# R2 string order, snaking down from the top row
set chain {}
for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
    set slots {}
    for {set slot 0} {$slot < $row_slots} {incr slot} {
        if {$slot ni [lindex $r1_rows $row]} {
            lappend slots $slot
        }
    }
    if {($rows - 1 - $row) % 2} {
        set slots [lreverse $slots]
    }
    foreach slot $slots {
        lappend chain [list $row $slot]
    }
}

# R2 jumpers on metal1 and the tap risers
set entry T
lassign [lindex $chain 0] row slot
riser ntop [slot_x $slot] [pad_y $row T] 0.6 $height
for {set k 0} {$k < [llength $chain] - 1} {incr k} {
    lassign [lindex $chain $k] row slot
    lassign [lindex $chain [expr {$k + 1}]] next_row next_slot
    set exit [flip $entry]
    set x [slot_x $slot]
    set next_x [slot_x $next_slot]
    set y [row_y $row]
    set sign [expr {$exit eq "T" ? 1 : -1}]
    set inner [expr {$y + $sign * $pad_inner}]
    set outer [expr {$y + $sign * $pad_outer}]
    if {$next_row != $row} {
        # Row turn, straight down between facing pads
        rect m1 [expr {$x - $pad_half}] [expr {$y - 3.0}] [expr {$x + $pad_half}] [expr {[row_y $next_row] + 3.0}]
        set entry T
        continue
    }
    if {abs($next_slot - $slot) == 1} {
        rect m1 [expr {min($x, $next_x) - $pad_half}] $inner [expr {max($x, $next_x) + $pad_half}] $outer
    } else {
        # Around the R1 unit between, outside its pad
        set bar [expr {$outer + $sign * 0.3}]
        set far [expr {$outer + $sign * 0.6}]
        foreach stub_x [list $x $next_x] {
            rect m1 [expr {$stub_x - 0.25}] [expr {$y + $sign * 3.0}] [expr {$stub_x + 0.25}] $far
        }
        rect m1 [expr {min($x, $next_x) - 0.25}] $bar [expr {max($x, $next_x) + 0.25}] $far
    }
    if {$k < $TAPS} {
        set tap [expr {$TAPS - 1 - $k}]
        riser tap$tap [expr {($x + $next_x) / 2}] [pad_y $row $exit] 0.6 $height
    }
    set entry $exit
}
lassign [lindex $chain end] row slot
riser nq3 [slot_x $slot] [pad_y $row [flip $entry]] -0.6 0

# R1 order, snaking down from the top row
set r1_chain {}
for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
    set slots [lsort -integer [lindex $r1_rows $row]]
    if {($rows - 1 - $row) % 2} {
        set slots [lreverse $slots]
    }
    foreach slot $slots {
        lappend r1_chain [list $row $slot]
        foreach side {T B} {
            cut m2c [slot_x $slot] [pad_y $row $side] 0.26
        }
    }
}

# R1 runs on metal2 along the pads, metal3 down across rows
lassign [lindex $r1_chain 0] row slot
set x [slot_x $slot]
set column [expr {$x - $half_pitch}]
set y [pad_y $row B]
track $x $column $y
via2 $column $y
lead nb $column $y $height

set entry B
for {set j 0} {$j < [llength $r1_chain] - 1} {incr j} {
    lassign [lindex $r1_chain $j] row slot
    lassign [lindex $r1_chain [expr {$j + 1}]] next_row next_slot
    set exit [flip $entry]
    set x [slot_x $slot]
    set next_x [slot_x $next_slot]
    set y [pad_y $row $exit]
    if {$next_row == $row} {
        track $x $next_x $y
        set entry $exit
        continue
    }
    set entry T
    set next_y [pad_y $next_row $entry]
    set column [expr {$x + ($next_slot < $slot ? -$half_pitch : $half_pitch)}]
    track $x $column $y
    via2 $column $y
    strip $column $y $next_y
    via2 $column $next_y
    track $column $next_x $next_y
}

lassign [lindex $r1_chain end] row slot
set x [slot_x $slot]
set column [expr {$x + $half_pitch}]
set y [pad_y $row [flip $entry]]
track $x $column $y
via2 $column $y
lead nq2 $column $y 0

file mkdir build/layout
gds write build/layout/hearef_resistors.gds
quit -noprompt
