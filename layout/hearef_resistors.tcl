# hearef_resistors: R1, R2 and the trim string as rows of res_high_po units

set R1_UNITS 14
set R2_BASE_UNITS 125
set TAPS 16

# R1 slots in each row, bottom row first
set r1_rows {{3 11} {3 11 19 27} {7 23} {3 11 19 27} {19 27}}
set row_slots 31

# Geometry in um
# The unit pitch keeps the kit's 0.48 um spacing of res_high_po arrays.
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

# Via1 arrays and metal2 bands, as distances from the row's centre line
# R2's arrays sit on the inner half of each pad and R1's on the outer half, so R2's jumpers and R1's
# runs pass over each other's pads in separate bands. R1's band reaches into the gap between rows,
# because its runs are the long ones.
set enclosure 0.085
set array_half 0.45
set array_height 0.8
set r2_array 1.53
set r1_array 2.665
set r2_band [list [expr {$r2_array - $enclosure}] [expr {$r2_array + $array_height + $enclosure}]]
set r1_band [list [expr {$r1_array - $enclosure}] [expr {$pad_outer + 0.5}]]
set reach [expr {$array_half + $enclosure}]
set column_half 0.4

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

# Rectangle at distances d1 to d2 from a row's centre line, on its top (T) or bottom (B) side
proc span {layer x1 x2 row side d1 d2} {
    set y [row_y $row]
    set sign [expr {$side eq "T" ? 1 : -1}]
    rect $layer $x1 [expr {$y + $sign * $d1}] $x2 [expr {$y + $sign * $d2}]
}

# Metal from (x, y) to the cell edge, labelled there as a port
proc lead {name layer x y half edge} {
    global ports
    rect $layer [expr {$x - $half}] $y [expr {$x + $half}] $edge
    area [expr {$x - $half}] [expr {$edge > $y ? $edge - 0.4 : $edge + 0.4}] [expr {$x + $half}] $edge
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

proc slot_x {slot} {
    global ring_width ring_gap unit_half_width pitch
    expr {$ring_width + $ring_gap + $unit_half_width + ($slot + 1) * $pitch}
}

proc row_y {row} {
    global ring_width ring_gap unit_half_length row_pitch
    expr {$ring_width + $ring_gap + $unit_half_length + $row * $row_pitch}
}

proc flip {side} {
    expr {$side eq "T" ? "B" : "T"}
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
foreach slots $r1_rows {
    if {[llength $slots] % 2} {
        error "every row needs an even number of R1 units, so that the R1 string leaves each row on its top side"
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

# Pad terminals
# Every unit, R1's and R2's, joins its string through the same via1 array on each pad, so the
# contacts that carry the current are in the ratio. The strings differ only in the metal2 between arrays.
proc terminal {row slot side string} {
    global array_half array_height r2_array r1_array
    set start [expr {$string eq "r2" ? $r2_array : $r1_array}]
    set x [slot_x $slot]
    span m2c [expr {$x - $array_half}] [expr {$x + $array_half}] $row $side $start [expr {$start + $array_height}]
}

# Metal2 along one band of a row side, from pad x1 to pad or column x2
proc band {string row side x1 x2} {
    global r2_band r1_band reach
    lassign [set ${string}_band] near far
    span m2 [expr {min($x1, $x2) - $reach}] [expr {max($x1, $x2) + $reach}] $row $side $near $far
}

# Via2 array and metal3 over it, inside R1's band
proc column_via {row side x} {
    global r1_band column_half enclosure
    lassign $r1_band near far
    span m3c [expr {$x - $column_half}] [expr {$x + $column_half}] $row $side \
        [expr {$near + $enclosure}] [expr {$far - $enclosure}]
    span m3 [expr {$x - $column_half - $enclosure}] [expr {$x + $column_half + $enclosure}] $row $side $near $far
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

# R2 arrays, jumpers and tap leads
foreach unit $chain {
    lassign $unit row slot
    terminal $row $slot T r2
    terminal $row $slot B r2
}

# ntop steps up beside the first unit, off its array
lassign [lindex $chain 0] row slot
set x [slot_x $slot]
set ntop_x [expr {$x - $half_pitch}]
band r2 $row T $x $ntop_x
span m3c [expr {$ntop_x - 0.2}] [expr {$ntop_x + 0.2}] $row T $r2_array [expr {$r2_array + $array_height}]
lead ntop m3 $ntop_x [expr {[row_y $row] + [lindex $r2_band 0]}] [expr {0.2 + $enclosure}] $height

set entry T
for {set k 0} {$k < [llength $chain] - 1} {incr k} {
    lassign [lindex $chain $k] row slot
    lassign [lindex $chain [expr {$k + 1}]] next_row next_slot
    set exit [flip $entry]
    set x [slot_x $slot]
    set next_x [slot_x $next_slot]
    if {$next_row != $row} {
        # Row turn, straight down between facing pads
        set near [lindex $r2_band 0]
        rect m2 [expr {$x - $reach}] [expr {[row_y $row] - $near}] [expr {$x + $reach}] [expr {[row_y $next_row] + $near}]
        set entry T
        continue
    }
    band r2 $row $exit $x $next_x
    if {$k < $TAPS} {
        set tap [expr {$TAPS - 1 - $k}]
        set tap_x [expr {($x + $next_x) / 2}]
        set tap_y [expr {[row_y $row] + ($exit eq "T" ? 1 : -1) * ($r2_array + $array_height / 2)}]
        cut m3c $tap_x $tap_y 0.28
        lead tap$tap m3 $tap_x [expr {$tap_y - 0.2}] 0.2 $height
    }
    set entry $exit
}

# nq3 leaves on metal2 below the last unit, where no R1 band runs
lassign [lindex $chain end] row slot
set x [slot_x $slot]
band r2 $row [flip $entry] $x $x
lead nq3 m2 $x [expr {[row_y $row] - [lindex $r2_band 0]}] $reach 0

# R1 order, snaking down from the top row
# Each row holds an even number of R1 units, so every row is entered and left on its top side and the
# string steps down on metal3 beside its last unit.
set r1_chain {}
for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
    set slots [lsort -integer [lindex $r1_rows $row]]
    if {($rows - 1 - $row) % 2} {
        set slots [lreverse $slots]
    }
    foreach slot $slots {
        lappend r1_chain [list $row $slot]
        terminal $row $slot T r1
        terminal $row $slot B r1
    }
}

# R1 runs on metal2 in the outer band, metal3 down across rows
proc r1_y {row} {
    global r1_band
    expr {[row_y $row] + ([lindex $r1_band 0] + [lindex $r1_band 1]) / 2}
}

lassign [lindex $r1_chain 0] row slot
set x [slot_x $slot]
set column [expr {$x - $half_pitch}]
band r1 $row T $x $column
column_via $row T $column
lead nb m3 $column [r1_y $row] [expr {$column_half + $enclosure}] $height

set entry T
for {set j 0} {$j < [llength $r1_chain] - 1} {incr j} {
    lassign [lindex $r1_chain $j] row slot
    lassign [lindex $r1_chain [expr {$j + 1}]] next_row next_slot
    set exit [flip $entry]
    set x [slot_x $slot]
    set next_x [slot_x $next_slot]
    if {$next_row == $row} {
        band r1 $row $exit $x $next_x
        set entry $exit
        continue
    }
    set column [expr {$x + ($next_slot < $slot ? -$half_pitch : $half_pitch)}]
    band r1 $row $exit $x $column
    column_via $row $exit $column
    rect m3 [expr {$column - $column_half - $enclosure}] [r1_y $next_row] \
        [expr {$column + $column_half + $enclosure}] [r1_y $row]
    column_via $next_row T $column
    band r1 $next_row T $column $next_x
    set entry T
}

lassign [lindex $r1_chain end] row slot
set x [slot_x $slot]
set column [expr {$x + $half_pitch}]
band r1 $row T $x $column
column_via $row T $column
lead nq2 m3 $column [r1_y $row] [expr {$column_half + $enclosure}] 0

file mkdir build/layout
gds write build/layout/hearef_resistors.gds
quit -noprompt
