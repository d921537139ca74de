# UNIT AND PITCH (um)
# Cell coordinates of the kit's 2.5 um unit: metal3 plate x -2.18..2.18 and
# y -1.45..1.45, capm x -1.98..0.52, top metal4 x -1.785..0.325 y -1.055..1.055.
set unit 2.5
set pitch_x 5.6             ;# Magic keeps unrelated metal3 1.34 um from capm
set pitch_y 4.1
set columns 32
set rows 16
set grid 0.005

set plate_right 2.25        ;# metal3 plate widened over the last track
set track_first 0.82        ;# first track centre, clear of capm by 0.16
set track_pitch 0.42
set track_w 0.28
set strap_left -1.785       ;# top metal4 over each column
set strap_right 0.325
set strap_end 1.055
set frame_half 1.39         ;# ring metal4 over both plates of a dummy
set bus_w 0.4
set bus_pitch 0.8
set bus_first -7.2          ;# first bus edge 1.65 um below the ring's capm
set vref_w 1.0
set spine_w 1.6

set gds_out build/layout/cdac.gds

# PLACEMENT
# Left half, column 0 at the ring. A single name fills its column; a list is
# rows 0 to 15. The right half is the point mirror about the array's centre,
# so every group of two or more units has its centroid on the centre, except
# for the four single units in the middle.
set left_half {
    a8 b8 a7 a8 b8 b7 a8 b8 a7 a8 b8 b7
    {a6 a4 a6 a3 a6 a6 a4 a6 a6 a4 a6 a6 a3 a6 a4 a6}
    {b6 b4 b6 b3 b6 b6 b4 b6 b6 b4 b6 b6 b3 b6 b4 b6}
    {b5 b6 b5 a2 b6 b5 b6 b5 b5 b6 b5 b6 b2 b5 b6 b5}
    {a5 a6 a5 a6 a5 a6 a5 a1 a0 a5 a6 a5 a6 a5 a6 a5}
}
# The sites that mirror a1 and a0 take b1 and the dummy.
set centre_swap {{16 8} b1 {16 7} dummy}

set site [dict create]
for {set column 0} {$column < $columns / 2} {incr column} {
    set entry [lindex $left_half $column]
    for {set row 0} {$row < $rows} {incr row} {
        set group [expr {[llength $entry] == 1 ? $entry : [lindex $entry $row]}]
        dict set site [list $column $row] $group
        dict set site [list [expr {$columns - 1 - $column}] [expr {$rows - 1 - $row}]] $group
    }
}
dict for {key group} $centre_swap {dict set site $key $group}

set expected {a8 128 b8 128 a7 64 b7 64 a6 32 b6 32 a5 16 b5 16 a4 8 b4 8
              a3 4 b3 4 a2 2 b2 2 a1 1 b1 1 a0 1 dummy 1}
set count [dict create]
dict for {key group} $site {dict incr count $group}
dict for {group units} $expected {
    if {![dict exists $count $group] || [dict get $count $group] != $units} {
        error "placement gives $group [expr {[dict exists $count $group] ? [dict get $count $group] : 0}] units, not $units"
    }
}

# LINES AND BUSES
# Buses run along the driver edge below the array, vss nearest the ring and
# vref outermost. A column takes one metal2 track for each line it holds.
set lines {vss a8 a7 a6 a5 a4 a3 a2 a1 b8 b7 b6 b5 b4 b3 b2 b1 a0}
proc line_of {group} {
    return [expr {$group eq "dummy" ? "vss" : $group}]
}
proc bus_y {line} {
    global lines bus_first bus_pitch
    return [expr {$bus_first - [lsearch $lines $line] * $bus_pitch}]
}
set vref_y [expr {[bus_y a0] - $bus_pitch - $vref_w / 2.0 + $bus_w / 2.0}]

set tracks [dict create]
dict for {key group} $site {
    lassign $key column row
    set line [line_of $group]
    if {![dict exists $tracks $column $line] || [dict get $tracks $column $line] < $row} {
        dict set tracks $column $line $row
    }
}
dict for {column held} $tracks {
    if {[dict size $held] > 4} {error "column $column holds [dict size $held] lines"}
}
proc track_x {column line} {
    global tracks lines track_first track_pitch pitch_x
    set order {}
    foreach held [dict keys [dict get $tracks $column]] {lappend order [lsearch $lines $held]}
    set slot [lsearch [lsort -integer $order] [lsearch $lines $line]]
    return [expr {$column * $pitch_x + $track_first + $slot * $track_pitch}]
}

# HELPERS
source layout/paint.tcl

# UNITS
cellname create cdac
load cdac
tech unlock *
snap internal
box values 0 0 0 0
set unit_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $unit l $unit nx 1 ny 1]
load cdac

proc place_unit {column row} {
    global unit_cell pitch_x pitch_y plate_right
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    box values 0 0 0 0
    getcell $unit_cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    rect m3 [expr {$x + 2.0}] [expr {$y - 1.45}] [expr {$x + $plate_right}] [expr {$y + 1.45}]
}

dict for {key group} $site {
    lassign $key column row
    place_unit $column $row
    square via2 [track_x $column [line_of $group]] [expr {$row * $pitch_y}] 0.28
}

# DUMMY RING
# Both plates of every ring unit are joined on metal4 and tied to vss. The
# right ring column stands one pitch out, beyond the edge strap.
set ring_columns [list -1 [expr {$columns + 1}]]
for {set column -1} {$column <= $columns + 1} {incr column} {
    foreach row [list -1 $rows] {place_unit $column $row}
}
for {set row 0} {$row < $rows} {incr row} {
    foreach column $ring_columns {place_unit $column $row}
}
set ring_left [expr {-$pitch_x + $strap_left}]
set ring_right [expr {($columns + 1) * $pitch_x + 2.16}]
set ring_bottom [expr {-$pitch_y - $frame_half}]
set ring_top [expr {$rows * $pitch_y + $frame_half}]
foreach row [list -1 $rows] {
    set y [expr {$row * $pitch_y}]
    rect m4 $ring_left [expr {$y - $frame_half}] $ring_right [expr {$y + $frame_half}]
}
foreach column $ring_columns {
    set x [expr {$column * $pitch_x}]
    rect m4 [expr {$x + $strap_left}] $ring_bottom [expr {$x + 2.16}] $ring_top
}

# TOP PLATE
# A metal4 strap down each column, joined by metal5 straps in the row gaps
# and a metal5 spine left of the ring. One more strap, with no units under it,
# is drawn right of the last column. It stands in for a neighbour's top plate,
# because without it the last column's bottom plates lose about 0.3 fF a unit
# of top-plate coupling, which left a8 0.31 LSB light.
set spine_right [expr {$ring_left - 2.0}]
set spine_left [expr {$spine_right - $spine_w}]
for {set column 0} {$column <= $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    rect m4 [expr {$x + $strap_left}] [expr {-$strap_end}] \
            [expr {$x + $strap_right}] [expr {($rows - 1) * $pitch_y + $strap_end}]
    for {set row 0} {$row < $rows - 1} {incr row} {
        square via4 [expr {$x + ($strap_left + $strap_right) / 2.0}] [expr {($row + 0.5) * $pitch_y}] 1.18
    }
}
for {set row 0} {$row < $rows - 1} {incr row} {
    set y [expr {($row + 0.5) * $pitch_y}]
    rect m5 $spine_left [expr {$y - 0.8}] \
            [expr {$columns * $pitch_x + $strap_right}] [expr {$y + 0.8}]
}
rect m5 $spine_left [expr {0.5 * $pitch_y - 0.8}] $spine_right [expr {($rows - 1.5) * $pitch_y + 0.8}]

# BOTTOM-PLATE LINES
set bus_left [expr {-$pitch_x - 2.18}]
set bus_right [expr {($columns + 1) * $pitch_x + $plate_right}]
dict for {column held} $tracks {
    dict for {line top_row} $held {
        set x [track_x $column $line]
        set y [bus_y $line]
        set half [expr {$track_w / 2.0}]
        rect m2 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$top_row * $pitch_y + 0.2}]
        square via2 $x $y 0.28
    }
}
# Each signal bus ends just past its outermost tracks, to keep the lines'
# coupling to one another low. vss and vref run the whole edge.
set bus_ends [dict create vss [list $bus_left $bus_right]]
dict for {column held} $tracks {
    foreach line [dict keys $held] {
        if {$line eq "vss"} continue
        set x [track_x $column $line]
        if {[dict exists $bus_ends $line]} {
            lassign [dict get $bus_ends $line] low high
            dict set bus_ends $line [list [expr {min($low, $x - 1.0)}] [expr {max($high, $x + 0.5)}]]
        } else {
            dict set bus_ends $line [list [expr {$x - 1.0}] [expr {$x + 0.5}]]
        }
    }
}
dict for {line ends} $bus_ends {
    lassign $ends low high
    set y [bus_y $line]
    rect m3 $low [expr {$y - $bus_w / 2.0}] $high [expr {$y + $bus_w / 2.0}]
}
rect m3 $bus_left [expr {$vref_y - $vref_w / 2.0}] $bus_right [expr {$vref_y + $vref_w / 2.0}]

# The corner dummies' plates reach down to the vss bus.
foreach column $ring_columns {
    set x [expr {$column * $pitch_x}]
    rect m3 [expr {$x + 1.0}] [bus_y vss] [expr {$x + $plate_right}] [expr {-$pitch_y - 1.45}]
}

# FLATTEN, LABELS, PORTS
flatten cdac_flat
load cdac_flat
cellname delete cdac
cellname rename cdac_flat cdac
load cdac

proc port_at {name layer x y} {
    global port_index
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
    port make [incr port_index]
}
set port_index 0
port_at top m5 [expr {($spine_left + $spine_right) / 2.0}] [expr {$rows / 2.0 * $pitch_y}]
port_at vref m3 [expr {$bus_left + 0.5}] $vref_y
foreach name {vss a8 a7 a6 a5 a4 a3 a2 a1 b8 b7 b6 b5 b4 b3 b2 b1 a0} {
    port_at $name m3 [expr {[lindex [dict get $bus_ends $name] 0] + 0.5}] [bus_y $name]
}

select top cell
puts "cdac: [box width] x [box height] (internal units)"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
