# hearef_pnp: Q1 in the centre of a 3x3 matrix of eight Q2, Q3 beside it, a dummy ring around both

set device sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40
set size 6.70

# The kit's own array pitch, at which neighbouring collector rings abut and the bases sit exactly
# at the 1.27 um n-well spacing.
set pitch 6.44
set columns 6
set rows 5
set margin 0.83

load hearef_pnp

proc area {layer left bottom right top} {
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc centre {index} {
    global pitch size margin
    return [expr {$margin + $index * $pitch + $size / 2.0}]
}

# Device grid
set roles [dict create]
foreach {column row} {1 1  2 1  3 1  1 2  3 2  1 3  2 3  3 3} {
    dict set roles $column,$row nq2
}
dict set roles 2,2 na
dict set roles 4,2 nq3

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$margin + $column * $pitch}]
        set y [expr {$margin + $row * $pitch}]
        set role [expr {[dict exists $roles $column,$row] ? [dict get $roles $column,$row] : "dummy"}]
        box values ${x}um ${y}um ${x}um ${y}um
        magic::gencell $device ${role}_${column}_${row}

        set axis [expr {$y + $size / 2.0}]
        if {$role eq "dummy"} {
            # Emitter, base and collector shorted by one local interconnect bar
            area locali [expr {$x + 0.13}] [expr {$axis - 0.25}] [expr {$x + $size - 0.13}] [expr {$axis + 0.25}]
        } else {
            # Base to collector, both sides
            area locali [expr {$x + 0.40}] [expr {$axis - 0.25}] [expr {$x + 1.10}] [expr {$axis + 0.25}]
            area locali [expr {$x + $size - 1.10}] [expr {$axis - 0.25}] [expr {$x + $size - 0.40}] [expr {$axis + 0.25}]
        }
    }
}

# Guard ring on VSS, abutting the outer collector rings
set width [expr {2 * $margin + ($columns - 1) * $pitch + $size}]
set height [expr {2 * $margin + ($rows - 1) * $pitch + $size}]
set inner [expr {$margin + 0.13}]
foreach {left bottom right top} [list \
        0 0 $width $inner \
        0 [expr {$height - $inner}] $width $height \
        0 0 $inner $height \
        [expr {$width - $inner}] 0 $width $height] {
    area psubdiff $left $bottom $right $top
    area locali $left $bottom $right $top
    area metal1 $left $bottom $right $top
}
foreach {left bottom right top} [list \
        0.15 0.15 [expr {$width - 0.15}] [expr {$inner - 0.15}] \
        0.15 [expr {$height - $inner + 0.15}] [expr {$width - 0.15}] [expr {$height - 0.15}] \
        0.15 0.15 [expr {$inner - 0.15}] [expr {$height - 0.15}] \
        [expr {$width - $inner + 0.15}] 0.15 [expr {$width - 0.15}] [expr {$height - 0.15}]] {
    area psubdiffcont $left $bottom $right $top
    area viali $left $bottom $right $top
}

# Emitter vias
set half 0.5
foreach key [dict keys $roles] {
    lassign [split $key ,] column row
    set x [centre $column]
    set y [centre $row]
    if {[dict get $roles $key] eq "na"} {
        area via1 [expr {$x - $half}] [expr {$y - 1.2}] [expr {$x + $half}] [expr {$y - 0.2}]
        area metal2 [expr {$x - $half}] [expr {$y - 1.2}] [expr {$x + $half}] [expr {$y + 1.2}]
        area via2 [expr {$x - $half}] [expr {$y + 0.2}] [expr {$x + $half}] [expr {$y + 1.2}]
    } else {
        area via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# nq2 ring on metal2 through the eight Q2 emitters
set left [centre 1]
set right [centre 3]
set bottom [centre 1]
set top [centre 3]
area metal2 [expr {$left - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$bottom + $half}]
area metal2 [expr {$left - $half}] [expr {$top - $half}] [expr {$right + $half}] [expr {$top + $half}]
area metal2 [expr {$left - $half}] [expr {$bottom - $half}] [expr {$left + $half}] [expr {$top + $half}]
area metal2 [expr {$right - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$top + $half}]

# Ports at the edges
set middle [centre 2]
area metal2 0 [expr {$middle - $half}] $left [expr {$middle + $half}]
area metal2 [centre 4] [expr {$middle - $half}] $width [expr {$middle + $half}]
area metal3 [expr {$middle - $half}] [expr {$middle + 0.2}] [expr {$middle + $half}] $height

set port 1
foreach {name layer left bottom right top} [list \
        na metal3 [expr {$middle - $half}] [expr {$height - 1.0}] [expr {$middle + $half}] $height \
        nq2 metal2 0 [expr {$middle - $half}] 1.0 [expr {$middle + $half}] \
        nq3 metal2 [expr {$width - 1.0}] [expr {$middle - $half}] $width [expr {$middle + $half}] \
        VSS metal1 [expr {$middle - 1.0}] 0 [expr {$middle + 1.0}] $inner] {
    box values ${left}um ${bottom}um ${right}um ${top}um
    label $name c $layer
    port make $port
    incr port
}

# GDS
file mkdir build/layout
select top cell
gds write build/layout/hearef_pnp.gds
quit -noprompt
