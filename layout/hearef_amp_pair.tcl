# hearef_amp_pair: input pair, folding sinks and mirror load, each common centroid in its own ring

set ports {VDD VSS inn inp tail fa fb nbias mir out1}

# Geometry in um
set ring_width 0.6
set clearance 1.5
set well_margin 0.6
set block_gap 3.0
set bar_gap 0.265
set bar_height 0.6
set pair_pitch 11.2
set load_pitch 21.2
set mirror_pitch 21.2
set mirror_track 3.0
set drain_offset 5.0
set trunk_offset 12.0
set stack_offset 5.0
set middle_offset 8.0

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

proc track {x1 x2 y {height 0.6}} {
    set half [expr {$height / 2}]
    rect m2 [expr {min($x1, $x2) - 0.2}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.2}] [expr {$y + $half}]
}

proc bar {x1 x2 y} {
    global bar_height
    set half [expr {$bar_height / 2}]
    rect m1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc trunk {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# Pads give the 0.085 um enclosure on every side, which the cut's own box does not
proc via1 {x y} {
    cut m1 $x $y 0.32
    cut m2 $x $y 0.32
    cut m2c $x $y 0.26
}

proc via2 {x y} {
    cut m2 $x $y 0.37
    cut m3 $x $y 0.33
    cut m3c $x $y 0.28
}

# Metal1 up to metal3, the two vias side by side
proc riser {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.8}] [expr {$y + 0.2}]
    via2 [expr {$x + 0.6}] $y
}

proc pin {name layer x1 y1 x2 y2} {
    global ports
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

# Tap diffusion strapped on local interconnect
proc strip {tap contact x1 y1 x2 y2} {
    set inset 0.215
    rect $tap $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

proc ring {tap contact x1 y1 x2 y2} {
    global ring_width
    set inset 0.215
    foreach {left bottom right top} [list \
            $x1 $y1 $x2 [expr {$y1 + $ring_width}] \
            $x1 [expr {$y2 - $ring_width}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $ring_width}] $y2 \
            [expr {$x2 - $ring_width}] $y1 $x2 $y2] {
        strip $tap $contact $left $bottom $right $top
        rect m1 $left $bottom $right $top
        rect viali [expr {$left + $inset}] [expr {$bottom + $inset}] [expr {$right - $inset}] [expr {$top - $inset}]
    }
}

# Unit devices from the kit, one finger each with no guard ring
# Each entry holds the cell, l, w and the inner and outer edges of the gate contact's metal1 beyond the channel.
drc off
proc unit {name device w l strip_inner strip_outer} {
    load hearef_amp_pair_$name
    box 0 0 0 0
    magic::gencell sky130::$device $name w $w l $l m 1 nf 1 guard 0
    return [list [lindex [cellname list children hearef_amp_pair_$name] 0] [expr {double($l)}] [expr {double($w)}] \
        $strip_inner $strip_outer]
}
set pair_unit [unit pair sky130_fd_pr__pfet_g5v0d10v5 20 10 0.205 0.435]
set sink_unit [unit sink sky130_fd_pr__nfet_g5v0d10v5 7.5 20 0.16 0.39]
set mirror_unit [unit mirror sky130_fd_pr__pfet_g5v0d10v5 12.5 20 0.205 0.435]

load hearef_amp_pair

proc place {unit x y} {
    getcell [lindex $unit 0] child 0 0 parent [grid $x] [grid $y]
}

# Source (-1) or drain (1) column onto a metal2 track
proc tap_column {unit x y side track_y} {
    lassign $unit cell l
    via1 [expr {$x + $side * ($l / 2 + 0.145)}] $track_y
}

# Gate contact above (1) or below (-1) the channel, strapped to a metal1 bar
proc gate_stub {unit x y side bar_y} {
    lassign $unit cell l w strip_inner
    rect m1 [expr {$x - 0.3}] [expr {$y + $side * ($w / 2 + $strip_inner)}] [expr {$x + 0.3}] $bar_y
}

# Dummy: gate, source and drain joined by one metal1 bar across the channel end
proc tie {unit x y side} {
    lassign $unit cell l w strip_inner strip_outer
    set half [expr {$l / 2 + 0.26}]
    rect m1 [expr {$x - $half}] [expr {$y + $side * ($w / 2 - 0.3)}] [expr {$x + $half}] [expr {$y + $side * ($w / 2 + $strip_outer)}]
}

proc gate_bar_offset {unit} {
    global bar_gap bar_height
    lassign $unit cell l w strip_inner strip_outer
    expr {$w / 2 + $strip_outer + $bar_gap + $bar_height / 2}
}

# Half the row's extent over its diffusion, and the reach of its outer gate bars
proc half_span {unit count pitch} {
    lassign $unit cell l
    expr {($count - 1) * $pitch / 2 + $l / 2 + 0.29}
}

proc reach {unit} {
    global bar_height
    expr {[gate_bar_offset $unit] + $bar_height / 2}
}

proc swap {pattern} {
    string map {A B B A} $pattern
}

set pair_row_a [concat D {*}[lrepeat 4 {A B B A}] D]
set pair_row_b [swap $pair_row_a]
# Every sink device is two 7.5 um fingers, A at the row's ends and B in its middle
set stack_row {D A B B A D}
# Every load device is ten 12.5 um fingers, five in each row
set mirror_row_a {D A B B A A B B A A B D}
set mirror_row_b [swap $mirror_row_a]
set pair_units [llength $pair_row_a]
set stack_units [llength $stack_row]
set mirror_units [llength $mirror_row_a]

# Outline, bottom up: sinks, pair, mirror
set pair_half [half_span $pair_unit $pair_units $pair_pitch]
set stack_half [half_span $sink_unit $stack_units $load_pitch]
set mirror_half [half_span $mirror_unit $mirror_units $mirror_pitch]
set width [expr {2 * (max($pair_half, $mirror_half) + $clearance + $ring_width + $well_margin)}]
set centre [expr {$width / 2}]

set sink_ring_bottom 0
set sink_low [expr {$ring_width + $clearance + [lindex $sink_unit 2] / 2 + [lindex $sink_unit 4]}]
set sink_middle [expr {$sink_low + 2 * [gate_bar_offset $sink_unit]}]
set sink_high [expr {$sink_middle + 2 * [gate_bar_offset $sink_unit]}]
set sink_ring_top [expr {$sink_high + [lindex $sink_unit 2] / 2 + [lindex $sink_unit 4] + $clearance + $ring_width}]

set pair_well_bottom [expr {$sink_ring_top + $block_gap}]
set pair_ring_bottom [expr {$pair_well_bottom + $well_margin}]
set pair_low [expr {$pair_ring_bottom + $ring_width + $clearance + [reach $pair_unit]}]
set pair_high [expr {$pair_low + 2 * [gate_bar_offset $pair_unit]}]
set pair_ring_top [expr {$pair_high + [reach $pair_unit] + $clearance + $ring_width}]
set pair_well_top [expr {$pair_ring_top + $well_margin}]

set mirror_well_bottom [expr {$pair_well_top + $block_gap}]
set mirror_ring_bottom [expr {$mirror_well_bottom + $well_margin}]
set mirror_low [expr {$mirror_ring_bottom + $ring_width + $clearance + [lindex $mirror_unit 2] / 2 + [lindex $mirror_unit 4]}]
set mirror_high [expr {$mirror_low + 2 * [gate_bar_offset $mirror_unit]}]
set mirror_ring_top [expr {$mirror_high + [lindex $mirror_unit 2] / 2 + [lindex $mirror_unit 4] + $clearance + $ring_width}]
set height [expr {$mirror_ring_top + $well_margin}]

set pair_ring_left [expr {$centre - $pair_half - $clearance - $ring_width}]
set pair_ring_right [expr {$centre + $pair_half + $clearance + $ring_width}]
set stack_ring_left [expr {$centre - $stack_half - $clearance - $ring_width}]
set stack_ring_right [expr {$centre + $stack_half + $clearance + $ring_width}]
set mirror_ring_left [expr {$centre - $mirror_half - $clearance - $ring_width}]
set mirror_ring_right [expr {$centre + $mirror_half + $clearance + $ring_width}]

proc unit_x {index count pitch} {
    global centre
    expr {$centre + ($index - ($count - 1) / 2.0) * $pitch}
}

# Wells and rings
rect nwell [expr {$pair_ring_left - $well_margin}] $pair_well_bottom [expr {$pair_ring_right + $well_margin}] $pair_well_top
rect nwell [expr {$mirror_ring_left - $well_margin}] $mirror_well_bottom [expr {$mirror_ring_right + $well_margin}] $height
ring mvpsubdiff mvpsubdiffcont $stack_ring_left $sink_ring_bottom $stack_ring_right $sink_ring_top
ring mvnsubdiff mvnsubdiffcont $pair_ring_left $pair_ring_bottom $pair_ring_right $pair_ring_top
ring mvnsubdiff mvnsubdiffcont $mirror_ring_left $mirror_ring_bottom $mirror_ring_right $mirror_ring_top

# Input pair, two rows cross-coupled
# Row A takes inn gates from the bar above and inp gates from the shared bar between the rows, row B mirrors that.
set pair_offset [gate_bar_offset $pair_unit]
set pair_between [expr {($pair_low + $pair_high) / 2}]
set first_active [unit_x 1 $pair_units $pair_pitch]
set last_active [unit_x [expr {$pair_units - 2}] $pair_units $pair_pitch]
set bar_left [expr {$first_active - [lindex $pair_unit 1] / 2}]
set bar_right [expr {$last_active + [lindex $pair_unit 1] / 2}]

foreach pattern [list $pair_row_a $pair_row_b] y [list $pair_high $pair_low] \
        above [list inn inp] {
    set bars [dict create inn [expr {$above eq "inn" ? 1 : -1}] inp [expr {$above eq "inn" ? -1 : 1}]]
    set drains [dict create A [expr {$y + $drain_offset}] B [expr {$y - $drain_offset}] D $y]
    for {set index 0} {$index < $pair_units} {incr index} {
        set role [lindex $pattern $index]
        set x [unit_x $index $pair_units $pair_pitch]
        place $pair_unit $x $y
        tap_column $pair_unit $x $y -1 $y
        tap_column $pair_unit $x $y 1 [dict get $drains $role]
        if {$role eq "D"} {
            tie $pair_unit $x $y 1
            continue
        }
        set side [dict get $bars [expr {$role eq "A" ? "inn" : "inp"}]]
        gate_stub $pair_unit $x $y $side [expr {$y + $side * $pair_offset}]
    }

    # Tail across the whole row and onto the ring at both ends, fa and fb over the active fingers
    track [expr {$pair_ring_left + 0.3}] [expr {$pair_ring_right - 0.3}] $y 2.0
    via1 [expr {$pair_ring_left + 0.3}] $y
    via1 [expr {$pair_ring_right - 0.3}] $y
    track $bar_left $bar_right [expr {$y + $drain_offset}] 2.0
    track $bar_left $bar_right [expr {$y - $drain_offset}] 2.0
}

bar $bar_left $bar_right [expr {$pair_high + $pair_offset}]
bar $bar_left $bar_right $pair_between
bar $bar_left $bar_right [expr {$pair_low - $pair_offset}]

# Well tap under the inp bar, which keeps every finger within 15 um of a tap (LU.3). It is joined to
# the ring on local interconnect only, so the bar above it stays a separate net.
strip mvnsubdiff mvnsubdiffcont $pair_ring_left [expr {$pair_between - 0.3}] $pair_ring_right [expr {$pair_between + 0.3}]

# inn bars joined on metal3 at both ends
foreach x [list [expr {$bar_left + 0.3}] [expr {$bar_right - 0.9}]] {
    riser $x [expr {$pair_high + $pair_offset}]
    riser $x [expr {$pair_low - $pair_offset}]
    trunk [expr {$x + 0.6}] [expr {$pair_high + $pair_offset}] [expr {$pair_low - $pair_offset}]
}

# Folding sinks, one row for each device of the stacks: upper, middle and lower
# The lower and middle rows take their gates from the bar between them, the upper row from the bar above.
set nbias_y [expr {($sink_low + $sink_middle) / 2}]
set upper_y [expr {($sink_middle + $sink_high) / 2}]
set upper_tracks [dict create fa 1.8 fb 0.6 sa1 -0.6 sb1 -1.8]
set middle_tracks [dict create sa1 1.8 sb1 0.6 sa2 -0.6 sb2 -1.8]
set lower_tracks [dict create sa2 1.6 sb2 0.4 VSS -1.4]
set stack_gate [expr {[lindex $sink_unit 1] / 2}]
set stack_left [expr {[unit_x 1 $stack_units $load_pitch] - $stack_gate}]
set stack_right [expr {[unit_x [expr {$stack_units - 2}] $stack_units $load_pitch] + $stack_gate}]

for {set index 0} {$index < $stack_units} {incr index} {
    set role [lindex $stack_row $index]
    set x [unit_x $index $stack_units $load_pitch]
    foreach y [list $sink_high $sink_middle $sink_low] {
        place $sink_unit $x $y
    }
    if {$role eq "D"} {
        tie $sink_unit $x $sink_high 1
        tie $sink_unit $x $sink_middle 1
        tie $sink_unit $x $sink_low -1
        tap_column $sink_unit $x $sink_low -1 [expr {$sink_low + [dict get $lower_tracks VSS]}]
        tap_column $sink_unit $x $sink_low 1 [expr {$sink_low + [dict get $lower_tracks VSS]}]

        # No VSS track in the upper rows, so their dummies reach the ring on metal1
        foreach y [list $sink_high $sink_middle] {
            if {$index == 0} {
                rect m1 [expr {$stack_ring_left + 0.3}] [expr {$y - 0.3}] [expr {$x - $stack_gate - 0.1}] [expr {$y + 0.3}]
            } else {
                rect m1 [expr {$x + $stack_gate + 0.1}] [expr {$y - 0.3}] [expr {$stack_ring_right - 0.3}] [expr {$y + 0.3}]
            }
        }
        continue
    }
    set stack [expr {$role eq "A" ? "a" : "b"}]
    tap_column $sink_unit $x $sink_high -1 [expr {$sink_high + [dict get $upper_tracks s${stack}1]}]
    tap_column $sink_unit $x $sink_high 1 [expr {$sink_high + [dict get $upper_tracks f$stack]}]
    tap_column $sink_unit $x $sink_middle -1 [expr {$sink_middle + [dict get $middle_tracks s${stack}2]}]
    tap_column $sink_unit $x $sink_middle 1 [expr {$sink_middle + [dict get $middle_tracks s${stack}1]}]
    tap_column $sink_unit $x $sink_low -1 [expr {$sink_low + [dict get $lower_tracks VSS]}]
    tap_column $sink_unit $x $sink_low 1 [expr {$sink_low + [dict get $lower_tracks s${stack}2]}]
    gate_stub $sink_unit $x $sink_high -1 $upper_y
    gate_stub $sink_unit $x $sink_middle -1 $nbias_y
    gate_stub $sink_unit $x $sink_low 1 $nbias_y
}
bar $stack_left $stack_right $nbias_y
bar $stack_left $stack_right $upper_y
foreach row [list $sink_high $sink_middle] tracks [list $upper_tracks $middle_tracks] {
    foreach offset [dict values $tracks] {
        track $stack_left $stack_right [expr {$row + $offset}]
    }
}
foreach net {sa2 sb2} {
    track $stack_left $stack_right [expr {$sink_low + [dict get $lower_tracks $net]}]
}
set vss_y [expr {$sink_low + [dict get $lower_tracks VSS]}]
track [expr {$stack_ring_left + 0.3}] [expr {$stack_ring_right - 0.3}] $vss_y 1.0
via1 [expr {$stack_ring_left + 0.3}] $vss_y
via1 [expr {$stack_ring_right - 0.3}] $vss_y

# Substrate tap under the lower gate bar keeps the middle row within 15 um of a tap (LU.2). Like the
# pair's well tap, it is joined to the ring on local interconnect only.
strip mvpsubdiff mvpsubdiffcont $stack_ring_left [expr {$nbias_y - 0.3}] $stack_ring_right [expr {$nbias_y + 0.3}]

# Gate bars joined on metal3 at their left ends
set link_x [expr {$stack_left + 0.3}]
riser $link_x $nbias_y
riser $link_x $upper_y
trunk [expr {$link_x + 0.6}] $nbias_y $upper_y

# Stack middles, the upper pair of nodes nearer the centre
foreach net {sa1 sb1} x [list [expr {$centre - $stack_offset}] [expr {$centre + $stack_offset}]] {
    set top [expr {$sink_high + [dict get $upper_tracks $net]}]
    set bottom [expr {$sink_middle + [dict get $middle_tracks $net]}]
    trunk $x $top $bottom
    via2 $x $top
    via2 $x $bottom
}
foreach net {sa2 sb2} x [list [expr {$centre - $middle_offset}] [expr {$centre + $middle_offset}]] {
    set top [expr {$sink_middle + [dict get $middle_tracks $net]}]
    set bottom [expr {$sink_low + [dict get $lower_tracks $net]}]
    trunk $x $top $bottom
    via2 $x $top
    via2 $x $bottom
}

# fa and fb, from both pair rows down to the upper sinks
set fa_x [expr {$centre - $trunk_offset}]
set fb_x [expr {$centre + $trunk_offset}]
foreach x [list $fa_x $fb_x] {
    trunk $x [expr {$pair_high + $drain_offset}] [expr {$sink_high + [dict get $upper_tracks fb]}]
}
foreach y [list $pair_high $pair_low] {
    via2 $fa_x [expr {$y + $drain_offset}]
    via2 $fb_x [expr {$y - $drain_offset}]
}
via2 $fa_x [expr {$sink_high + [dict get $upper_tracks fa]}]
via2 $fb_x [expr {$sink_high + [dict get $upper_tracks fb]}]

# Mirror load, two rows cross-coupled on one gate bar between them
# Each row has its mir track next to the bar, out1 on its middle and VDD on the outer side.
set mirror_bar [expr {($mirror_low + $mirror_high) / 2}]
set mirror_left [expr {[unit_x 1 $mirror_units $mirror_pitch] - [lindex $mirror_unit 1] / 2}]
set mirror_right [expr {[unit_x [expr {$mirror_units - 2}] $mirror_units $mirror_pitch] + [lindex $mirror_unit 1] / 2}]
set out1_x [expr {$centre + $mirror_pitch / 2}]

foreach pattern [list $mirror_row_a $mirror_row_b] y [list $mirror_high $mirror_low] side {-1 1} {
    set tracks [dict create mir [expr {$y + $side * $mirror_track}] out1 $y VDD [expr {$y - $side * $mirror_track}]]
    for {set index 0} {$index < $mirror_units} {incr index} {
        set role [lindex $pattern $index]
        set x [unit_x $index $mirror_units $mirror_pitch]
        place $mirror_unit $x $y
        tap_column $mirror_unit $x $y -1 [dict get $tracks VDD]
        tap_column $mirror_unit $x $y 1 [dict get $tracks [dict get {A mir B out1 D VDD} $role]]
        if {$role eq "D"} {
            tie $mirror_unit $x $y $side
            continue
        }
        gate_stub $mirror_unit $x $y $side $mirror_bar
    }
    set vdd_y [dict get $tracks VDD]
    track [expr {$mirror_ring_left + 0.3}] [expr {$mirror_ring_right - 0.3}] $vdd_y 0.8
    via1 [expr {$mirror_ring_left + 0.3}] $vdd_y
    via1 [expr {$mirror_ring_right - 0.3}] $vdd_y
    track $mirror_left $mirror_right [dict get $tracks mir]
    track $mirror_left $mirror_right $y
    via2 $out1_x $y
}
bar $mirror_left $mirror_right $mirror_bar
trunk $out1_x $mirror_low $mirror_high

# Diode link from the gate bar to both mir tracks, between the two middle units
set mir_y [expr {$mirror_low + $mirror_track}]
set out1_y $mirror_low
via1 $centre $mirror_bar
rect m2 [expr {$centre - 0.2}] $mir_y [expr {$centre + 0.2}] [expr {$mirror_high - $mirror_track}]

# Ports, at the cell edges where a track can reach one
track 0.2 $mirror_left $mir_y
track $mirror_right [expr {$width - 0.2}] $out1_y
track 0.2 [expr {$bar_left + 0.3}] [expr {$pair_high + $pair_offset}]
via1 [expr {$bar_right - 1.5}] $pair_between
track [expr {$bar_right - 1.5}] [expr {$width - 0.2}] $pair_between
track 0.2 $pair_ring_left $pair_high 2.0
via1 [expr {$stack_left + 0.3}] $nbias_y
track 0.2 [expr {$stack_left + 0.3}] $nbias_y

set label_y [expr {($sink_ring_top + $pair_well_bottom) / 2}]
foreach {name layer x1 y1 x2 y2} [list \
        VDD m1 [expr {$centre - 1.0}] [expr {$mirror_ring_top - $ring_width}] [expr {$centre + 1.0}] $mirror_ring_top \
        VSS m1 [expr {$centre - 1.0}] 0 [expr {$centre + 1.0}] $ring_width \
        inn m2 0 [expr {$pair_high + $pair_offset - 0.3}] 0.4 [expr {$pair_high + $pair_offset + 0.3}] \
        inp m2 [expr {$width - 0.4}] [expr {$pair_between - 0.3}] $width [expr {$pair_between + 0.3}] \
        tail m2 0 [expr {$pair_high - 1.0}] 0.4 [expr {$pair_high + 1.0}] \
        fa m3 [expr {$fa_x - 0.2}] [expr {$label_y - 0.5}] [expr {$fa_x + 0.2}] [expr {$label_y + 0.5}] \
        fb m3 [expr {$fb_x - 0.2}] [expr {$label_y - 0.5}] [expr {$fb_x + 0.2}] [expr {$label_y + 0.5}] \
        nbias m2 0 [expr {$nbias_y - 0.3}] 0.4 [expr {$nbias_y + 0.3}] \
        mir m2 0 [expr {$mir_y - 0.3}] 0.4 [expr {$mir_y + 0.3}] \
        out1 m2 [expr {$width - 0.4}] [expr {$out1_y - 0.3}] $width [expr {$out1_y + 0.3}]] {
    pin $name $layer $x1 $y1 $x2 $y2
}

puts [format "hearef_amp_pair: %.2f um x %.2f um" $width $height]

file mkdir build/layout
select top cell
gds write build/layout/hearef_amp_pair.gds
quit -noprompt
