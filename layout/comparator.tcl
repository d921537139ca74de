# SIZES (um)
set input_w 8.0             ;# Min_p, Min_n, total width
set input_l 0.35
set input_parts 4           ;# parts of Min_p and of Min_n, half in each row of the quad
set tail1_w 2.0
set tail2_w 4.0
set tail3_w 2.0
set pre_w 1.0
set sb_p_w 1.0
set sb_n_w 0.5
set s2_w 2.0
set s2r_w 0.5
set lr_w 0.5
set ff_w 1.0
set lu_w 1.0
set lx_w 1.0
set li_w 1.0
set inv_p_w 0.84
set inv_n_w 0.42
set out_p_w 1.68
set out_n_w 0.84
set core_l 0.15

set unit_w 0.42
set unit_l 0.22
set unit_count {h 1 0 2 1 4 2 8 3 16}
set logic_l 0.15
set sign_w 0.42
set nand_p_w 0.42
set nand_n_w 0.42
set and_p_w 0.42
set and_n_w 0.42
set driver_p_w {h 0.84 0 0.84 1 1.68 2 3.36 3 6.72}
set driver_n_w {h 0.42 0 0.42 1 0.84 2 1.68 3 3.36}
set finger_max 1.68         ;# wider devices are drawn as equal parallel fingers

# DRAWING RULES (um)
set grid 0.005
set diff_gap 0.42           ;# between neighbouring devices of a row
set axis_gap 0.6            ;# added on the axis, so that mirrored tracks keep apart
set ring_gap 0.5            ;# device edge to guard-ring centre line
set track_pitch 0.48
set track_w 0.30
set track_first 0.55        ;# guard-ring centre line to the first track
set channel_edge 0.4
set stub_w 0.26
set column_pitch 0.7
set trunk_w 0.34
set track_margin 0.25       ;# metal2 beyond the outermost via of a track
set track_space 0.3         ;# between two nets sharing a track line

set gds_out build/layout/comparator.gds
if {[info exists env(COMPARATOR_GDS)]} {set gds_out $env(COMPARATOR_GDS)}

# HELPERS

source layout/paint.tcl

proc mirror_net {net} {
    set pairs {xp xn ap an lp ln fp fn sp sn lpb lnb outp outn outp_stack outn_stack
               inp inn trim_sign sign_b}
    foreach {a b} $pairs {
        if {$net eq $a} {return $b}
        if {$net eq $b} {return $a}
    }
    if {[string match *selp* $net]} {return [string map {selp seln} $net]}
    if {[string match *seln* $net]} {return [string map {seln selp} $net]}
    if {[string match drive_p* $net]} {return [string map {drive_p drive_n} $net]}
    if {[string match drive_n* $net]} {return [string map {drive_n drive_p} $net]}
    return $net
}

proc mirror_name {name} {
    return ${name}_mirror
}

# Gate contact centre beyond the diffusion edge, as the kit's generators place it.
proc gate_offset {model} {
    if {$model eq "pfet"} {return 0.32}
    return 0.275
}

proc fingers {width} {
    global finger_max
    return [expr {int(ceil($width / $finger_max - 1e-6))}]
}

# A slot is {name model w l gate inner outer}; inner faces the axis.
proc slot {name model w l gate inner outer} {
    return [list $name $model $w $l $gate $inner $outer]
}

proc split_slots {name model w l gate inner outer} {
    set count [fingers $w]
    set part [on_grid [expr {$w / $count}]]
    set slots {}
    for {set k 0} {$k < $count} {incr k} {
        set tag [expr {$count > 1 ? "${name}_f$k" : $name}]
        lappend slots [slot $tag $model $part $l $gate $inner $outer]
    }
    return $slots
}

# ROWS
# Each row is a dict: kind (n or p), gates (up or down), rail, devices.
# A device is {name model w l gate left right x}.

proc row_new {name kind gates} {
    global rows
    set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
    dict set rows $name [dict create kind $kind gates $gates rail $rail devices {}]
}

proc row_add {row name model w l gate left right x} {
    global rows
    set devices [dict get $rows $row devices]
    lappend devices [list $name $model $w $l $gate $left $right [on_grid $x]]
    dict set rows $row devices $devices
}

# Mirrored row on a fixed slot pitch. The centre slot sits on the axis; the
# left slots are listed from the axis outward and copied to the right with
# p and n swapped. A {} slot is left empty. Dummies close both ends.
proc row_mirrored {row pitch centre left dummy} {
    global rows axis_gap
    set rail [dict get $rows $row rail]
    if {[llength $centre]} {
        lassign $centre name model w l gate inner outer
        row_add $row $name $model $w $l $gate $inner $outer 0
        set start 1.0
    } else {
        set start 0.5
    }
    lappend left $dummy
    set index 0
    foreach item $left {
        set x [expr {($start + $index) * $pitch + $axis_gap / 2.0}]
        incr index
        if {![llength $item]} continue
        lassign $item name model w l gate inner outer
        if {$item eq $dummy} {
            set gate $rail; set inner $rail; set outer $rail
            set name ${row}_dummy
        }
        row_add $row $name $model $w $l $gate $outer $inner [expr {-$x}]
        row_add $row [mirror_name $name] $model $w $l [mirror_net $gate] \
            [mirror_net $inner] [mirror_net $outer] $x
    }
}

proc gencell_model {model} {
    switch $model {
        nfet {return sky130::sky130_fd_pr__nfet_01v8}
        nlvt {return sky130::sky130_fd_pr__nfet_01v8_lvt}
        pfet {return sky130::sky130_fd_pr__pfet_01v8}
    }
    error "unknown model $model"
}

# PLACEMENT
set rows [dict create]

# trim select logic, one gate a group of columns, P over N
proc logic_groups {} {
    global logic_l nand_p_w nand_n_w and_p_w and_n_w driver_p_w driver_n_w
    set p_cols {}
    set n_cols {}
    foreach bit {h 0 1 2 3} {
        if {$bit eq "h"} {
            set mag trim_half; set sign sign_b
        } else {
            set mag trim_mag$bit; set sign trim_sign
        }
        set gate selp$bit
        set nand nand_$gate
        set and and_$gate
        set drive drive_p$bit
        lappend p_cols [slot M${gate}_pa pfet $nand_p_w $logic_l $mag $nand vdd]
        lappend n_cols [slot M${gate}_na nfet $nand_n_w $logic_l $mag $nand ${nand}_stack]
        lappend p_cols [slot M${gate}_pb pfet $nand_p_w $logic_l $sign $nand vdd]
        lappend n_cols [slot M${gate}_nb nfet $nand_n_w $logic_l $sign ${nand}_stack vss]
        lappend p_cols [slot M${gate}_ap pfet $and_p_w $logic_l $nand $and vdd]
        lappend n_cols [slot M${gate}_an nfet $and_n_w $logic_l $nand $and vss]
        set p_drive [split_slots M${gate}_dp pfet [dict get $driver_p_w $bit] $logic_l $and $drive vdd]
        set n_drive [split_slots M${gate}_dn nfet [dict get $driver_n_w $bit] $logic_l $and $drive vss]
        set count [expr {max([llength $p_drive], [llength $n_drive])}]
        for {set k 0} {$k < $count} {incr k} {
            lappend p_cols [lindex $p_drive $k]
            lappend n_cols [lindex $n_drive $k]
        }
    }
    return [list $p_cols $n_cols]
}

set logic_pitch [expr {$logic_l + 0.58 + $diff_gap}]
lassign [logic_groups] logic_p_cols logic_n_cols
row_new logic_n n up
row_mirrored logic_n $logic_pitch \
    [slot Msign_n nfet $sign_w $logic_l trim_sign sign_b vss] $logic_n_cols \
    [slot dummy nfet $nand_n_w $logic_l vss vss vss]
row_new logic_p p down
row_mirrored logic_p $logic_pitch \
    [slot Msign_p pfet $sign_w $logic_l trim_sign sign_b vdd] $logic_p_cols \
    [slot dummy pfet $nand_p_w $logic_l vdd vdd vdd]

# trim units, xp units left of the axis and xn units right of it
set unit_pitch [expr {$unit_l + 0.58 + $diff_gap}]
proc unit_slots {bits} {
    global unit_count unit_w unit_l
    set slots {}
    foreach bit $bits {
        set count [dict get $unit_count $bit]
        for {set k 0} {$k < $count} {incr k} {
            set name [expr {$bit eq "h" ? "Mcph" : "Mcp${bit}_$k"}]
            lappend slots [slot $name nfet $unit_w $unit_l xp drive_p$bit drive_p$bit]
        }
    }
    return $slots
}
row_new units_a n up
row_mirrored units_a $unit_pitch {} [unit_slots {h 0 1 2}] \
    [slot dummy nfet $unit_w $unit_l vss vss vss]
row_new units_b n down
row_mirrored units_b $unit_pitch {} [unit_slots {3}] \
    [slot dummy nfet $unit_w $unit_l vss vss vss]

# input pair, cross-coupled quad: Min_p left in the lower row and right in
# the upper one, Min_n the other way round, every part sharing tail1
set pair_pitch [expr {$input_l + 0.58 + $diff_gap}]
set pair_w [on_grid [expr {$input_w / $input_parts}]]
proc pair_slots {side} {
    global input_parts pair_w input_l
    set slots {}
    for {set k 0} {$k < $input_parts / 2} {incr k} {
        lappend slots [slot Min_${side}_$k nlvt $pair_w $input_l in$side tail1 x$side]
    }
    return $slots
}
row_new pair_a n down
row_mirrored pair_a $pair_pitch {} [pair_slots p] [slot dummy nlvt $pair_w $input_l vss vss vss]
row_new pair_b n up
row_mirrored pair_b $pair_pitch {} [pair_slots n] [slot dummy nlvt $pair_w $input_l vss vss vss]

# second stage, latch and output stage, mirrored
set core_pitch [expr {$core_l + 0.58 + $diff_gap}]
row_new core_n n up
row_mirrored core_n $core_pitch \
    [slot Msb_n nfet $sb_n_w $core_l strobe strobe_b vss] [list \
    [slot Mtail1_p nfet [expr {$tail1_w / 2}] $core_l strobe tail1 vss] \
    [slot Mtail3_p nfet [expr {$tail3_w / 2}] $core_l strobe tail3 vss] \
    [slot Mli_p nfet $li_w $core_l an tail3 sp] \
    [slot Mlx_p nfet $lx_w $core_l ln sp lp] \
    [slot Ms2r_p nfet $s2r_w $core_l xp ap vss] \
    [slot Minv_lp_n nfet $inv_n_w $core_l lp lpb vss] \
    [slot Moutp_na nfet $out_n_w $core_l lpb outp vss] \
    [slot Moutp_nb nfet $out_n_w $core_l outn vss outp]] \
    [slot dummy nfet $out_n_w $core_l vss vss vss]
row_new core_p p down
row_mirrored core_p $core_pitch {} [list \
    [slot Msb_p pfet [expr {$sb_p_w / 2}] $core_l strobe strobe_b vdd] \
    [slot Mtail2_p pfet [expr {$tail2_w / 2}] $core_l strobe_b tail2 vdd] \
    [slot Ms2_p pfet $s2_w $core_l xp tail2 ap] \
    [slot Mpre_p pfet $pre_w $core_l strobe vdd xp] \
    [slot Mff_p pfet $ff_w $core_l xp vdd fp] \
    [slot Mlu_p pfet $lu_w $core_l ln fp lp] \
    [slot Mlr_p pfet $lr_w $core_l strobe lp vdd] \
    [slot Minv_lp_p pfet $inv_p_w $core_l lp lpb vdd] \
    [slot Moutp_pa pfet $out_p_w $core_l lpb vdd outp_stack] \
    [slot Moutp_pb pfet $out_p_w $core_l outn outp_stack outp]] \
    [slot dummy pfet $out_p_w $core_l vdd vdd vdd]

# STACK
# Bottom to top. A channel takes the stubs of the rows next to it.
set stack {
    {channel c0} {row logic_n} {channel c1} {row logic_p} {channel c2}
    {channel c3} {row units_a} {channel c4} {row units_b} {channel c5}
    {channel c6} {row pair_a} {channel c7} {channel c8} {row pair_b} {channel c9}
    {channel c10} {row core_n} {channel c11}
    {channel c12} {row core_p} {channel c13}
}

# ROW GEOMETRY
# Extents are taken from the centre line of the row: toward the gates and
# toward the source and drain stubs, each to the guard-ring centre line.
proc row_extent {row} {
    global rows ring_gap
    set wide 0
    set gate_reach 0
    set xmax 0
    foreach device [dict get $rows $row devices] {
        lassign $device name model w l gate left right x
        set wide [expr {max($wide, $w)}]
        set gate_reach [expr {max($gate_reach, $w / 2.0 + [gate_offset $model] + 0.2)}]
        set xmax [expr {max($xmax, abs($x) + $l / 2.0 + 0.29)}]
    }
    return [list [expr {$gate_reach + $ring_gap}] [expr {$wide / 2.0 + 0.13 + $ring_gap}] \
                 [expr {$xmax + $ring_gap + 0.1}]]
}

# TERMINALS
# A terminal is {net x y_offset kind row} in a channel, where y_offset is
# from the row centre line and kind is gate, sd or ring.
set terminals [dict create]
set stack_index 0
foreach item $stack {
    lassign $item type name
    if {$type eq "row"} {
        set below [lindex $stack [expr {$stack_index - 1}] 1]
        set above [lindex $stack [expr {$stack_index + 1}] 1]
        set up [expr {[dict get $rows $name gates] eq "up"}]
        set gate_channel [expr {$up ? $above : $below}]
        set sd_channel [expr {$up ? $below : $above}]
        set sign [expr {$up ? 1 : -1}]
        foreach device [dict get $rows $name devices] {
            lassign $device dname model w l gate left right x
            set offset [expr {$l / 2.0 + 0.145}]
            dict lappend terminals $gate_channel \
                [list $gate $x [expr {$sign * ($w / 2.0 + [gate_offset $model])}] gate $name]
            dict lappend terminals $sd_channel [list $left [expr {$x - $offset}] 0 sd $name]
            dict lappend terminals $sd_channel [list $right [expr {$x + $offset}] 0 sd $name]
        }
        lassign [row_extent $name] gate_reach sd_reach half_width
        set rail [dict get $rows $name rail]
        foreach x [list [expr {-$half_width + 0.1}] [expr {$half_width - 0.1}]] {
            dict lappend terminals $sd_channel [list $rail $x [expr {-$sign * $sd_reach}] ring $name]
        }
    }
    incr stack_index
}

# TRUNKS
# A net in more than one channel gets a metal3 trunk on a column. Mirrored
# nets take mirrored columns.
set channel_order {}
foreach item $stack {
    if {[lindex $item 0] eq "channel"} {lappend channel_order [lindex $item 1]}
}

set net_channels [dict create]
set net_xs [dict create]
foreach channel $channel_order {
    if {![dict exists $terminals $channel]} continue
    foreach terminal [dict get $terminals $channel] {
        lassign $terminal net x
        set index [lsearch $channel_order $channel]
        if {![dict exists $net_channels $net] || [lsearch [dict get $net_channels $net] $index] < 0} {
            dict lappend net_channels $net $index
        }
        dict lappend net_xs $net $x
    }
}

set columns [dict create]    ;# column index -> list of {low high}
set trunks {}                ;# {net column low high}

proc column_free {column low high} {
    global columns
    if {![dict exists $columns $column]} {return 1}
    foreach span [dict get $columns $column] {
        lassign $span a b
        if {!($high < $a || $low > $b)} {return 0}
    }
    return 1
}

proc column_take {net column low high} {
    global columns trunks
    dict lappend columns $column [list $low $high]
    lappend trunks [list $net $column $low $high]
}

# With a partner, the net takes a column left of the axis and its partner
# the mirrored one. A net that is its own mirror takes the axis, or a
# mirrored pair of columns for itself.
proc trunk_place {net desired low high partner} {
    global column_pitch
    set start [expr {int(round($desired / $column_pitch))}]
    if {$start >= 0} {set start -1}
    for {set step 0} {$step < 400} {incr step} {
        foreach column [list [expr {$start - $step}] [expr {$start + $step}]] {
            if {$partner eq $net && $column == 0 && [column_free 0 $low $high]} {
                column_take $net 0 $low $high
                return 0
            }
            if {$column >= 0} continue
            if {[column_free $column $low $high] && [column_free [expr {-$column}] $low $high]} {
                column_take $net $column $low $high
                column_take $partner [expr {-$column}] $low $high
                return $column
            }
        }
    }
    error "no column for $net"
}

proc mean {values} {
    set sum 0.0
    foreach value $values {set sum [expr {$sum + $value}]}
    return [expr {$sum / [llength $values]}]
}

set spanning {}
dict for {net indices} $net_channels {
    if {[llength $indices] > 1} {
        lappend spanning [list $net [expr {[tcl::mathfunc::max {*}$indices] - [tcl::mathfunc::min {*}$indices]}]]
    }
}
set spanning [lsort -integer -decreasing -index 1 $spanning]
set placed {}
foreach item $spanning {
    set net [lindex $item 0]
    if {[lsearch $placed $net] >= 0} continue
    set indices [dict get $net_channels $net]
    set low [tcl::mathfunc::min {*}$indices]
    set high [tcl::mathfunc::max {*}$indices]
    set partner [mirror_net $net]
    set desired [mean [dict get $net_xs $net]]
    set paired [expr {$partner ne $net && [dict exists $net_channels $partner]
                      && [dict get $net_channels $partner] eq $indices}]
    if {$paired} {
        if {$desired > 0} {
            set net $partner
            set partner [lindex $item 0]
            set desired [expr {-$desired}]
        }
        trunk_place $net $desired $low $high $partner
        lappend placed $net $partner
    } else {
        trunk_place $net [expr {-abs($desired)}] $low $high $net
        lappend placed $net
    }
}

proc trunk_x {column} {
    global column_pitch
    return [expr {$column * $column_pitch}]
}

# TRACKS
# Nets of a channel are packed onto tracks by interval, a net and its mirror
# on one track. In a channel with stubs from both sides, nets reached only
# from below sit lowest, nets reached from both sides in the middle, nets
# reached only from above on top.
set tracks [dict create]     ;# channel -> list of {net x1 x2 line}
set track_lines [dict create] ;# channel -> number of lines

# Pairs {lower upper}: a stub from below of the first net passes a stub from
# above of the second, so the first net's track must be the lower one.
proc stub_order {channel} {
    global terminals stack stub_w
    if {![dict exists $terminals $channel]} {return {}}
    set channel_index [lsearch $stack [list channel $channel]]
    set from_below {}
    set from_above {}
    foreach terminal [dict get $terminals $channel] {
        lassign $terminal net x offset kind row
        if {[lsearch $stack [list row $row]] < $channel_index} {
            lappend from_below [list $net $x]
        } else {
            lappend from_above [list $net $x]
        }
    }
    set pairs {}
    foreach b $from_below {
        foreach a $from_above {
            if {[lindex $a 0] ne [lindex $b 0] && abs([lindex $a 1] - [lindex $b 1]) < $stub_w + 0.14} {
                lappend pairs [list [lindex $b 0] [lindex $a 0]]
            }
        }
    }
    return [lsort -unique $pairs]
}

# Tracks of their own go in an order that keeps stubs from crossing.
proc order_own {channel items} {
    set pairs [stub_order $channel]
    set ordered {}
    while {[llength $items]} {
        set next -1
        for {set k 0} {$k < [llength $items]} {incr k} {
            set net [lindex $items $k 0 0]
            set blocked 0
            foreach pair $pairs {
                lassign $pair lower upper
                if {$upper eq $net && [lsearch -index {0 0} $items $lower] >= 0} {set blocked 1}
            }
            if {!$blocked} {set next $k; break}
        }
        if {$next < 0} {set next 0}
        lappend ordered [lindex $items $next]
        set items [lreplace $items $next $next]
    }
    return $ordered
}

foreach channel $channel_order {
    set index [lsearch $channel_order $channel]
    set spans [dict create]
    set sides [dict create]
    if {[dict exists $terminals $channel]} {
        foreach terminal [dict get $terminals $channel] {
            lassign $terminal net x offset kind row
            dict lappend spans $net $x
            set row_index [lsearch $stack [list row $row]]
            set channel_index [lsearch $stack [list channel $channel]]
            dict set sides $net [expr {[dict exists $sides $net] ? [dict get $sides $net] : ""}][expr {$row_index < $channel_index ? "b" : "a"}]
        }
    }
    foreach trunk $trunks {
        lassign $trunk net column low high
        if {$index >= $low && $index <= $high && [dict exists $spans $net]} {
            dict lappend spans $net [trunk_x $column]
        }
    }
    set groups {b {} ab {} a {}}
    set done {}
    dict for {net xs} $spans {
        if {[lsearch $done $net] >= 0} continue
        set partner [mirror_net $net]
        set side [dict get $sides $net]
        set both [expr {$partner ne $net && [dict exists $spans $partner]}]
        if {$both} {append side [dict get $sides $partner]}
        set group [expr {[string match *a* $side] ? ([string match *b* $side] ? "ab" : "a") : "b"}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $track_margin}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $track_margin}]
        lappend done $net
        if {$partner eq $net} {
            set reach [expr {max(abs($x1), abs($x2))}]
            dict lappend groups $group [list [list $net] [expr {-$reach}] 0.0 self]
        } elseif {$both} {
            lappend done $partner
            set pxs [dict get $spans $partner]
            set mirrored {}
            foreach x $pxs {lappend mirrored [expr {-$x}]}
            set same [expr {[llength $xs] == [llength $pxs]}]
            foreach u [lsort -real $xs] v [lsort -real $mirrored] {
                if {$same && abs($u - $v) > 0.01} {set same 0}
            }
            if {$same && $x2 < -$track_space / 2.0} {
                dict lappend groups $group [list [list $net $partner] $x1 $x2 pair]
            } elseif {$same && $x1 > $track_space / 2.0} {
                dict lappend groups $group [list [list $partner $net] [expr {-$x2}] [expr {-$x1}] pair]
            } else {
                puts "note: $net and $partner have tracks of their own in $channel"
                dict lappend groups $group [list [list $net] $x1 $x2 own]
                set px1 [expr {[tcl::mathfunc::min {*}$pxs] - $track_margin}]
                set px2 [expr {[tcl::mathfunc::max {*}$pxs] + $track_margin}]
                dict lappend groups $group [list [list $partner] $px1 $px2 own]
            }
        } else {
            dict lappend groups $group [list [list $net] $x1 $x2 own]
        }
    }

    # Packing runs on the left half only, and the right half is its mirror.
    set line 0
    set placed_tracks {}
    foreach group {b ab a} {
        set items [lsort -real -index 1 [dict get $groups $group]]
        set ends {}
        set own {}
        foreach item $items {
            lassign $item nets x1 x2 kind
            if {$kind eq "own"} {
                lappend own $item
                continue
            }
            set chosen -1
            for {set k 0} {$k < [llength $ends]} {incr k} {
                if {[lindex $ends $k] + $track_space <= $x1} {set chosen $k; break}
            }
            if {$chosen < 0} {
                lappend ends $x2
                set chosen [expr {[llength $ends] - 1}]
            } else {
                lset ends $chosen $x2
            }
            set number [expr {$line + $chosen}]
            if {$kind eq "self"} {
                lappend placed_tracks [list [lindex $nets 0] $x1 [expr {-$x1}] $number]
            } else {
                lappend placed_tracks [list [lindex $nets 0] $x1 $x2 $number]
                lappend placed_tracks [list [lindex $nets 1] [expr {-$x2}] [expr {-$x1}] $number]
            }
        }
        incr line [llength $ends]
        foreach item [order_own $channel $own] {
            lassign $item nets x1 x2 kind
            lappend placed_tracks [list [lindex $nets 0] $x1 $x2 $line]
            incr line
        }
    }
    dict set tracks $channel $placed_tracks
    dict set track_lines $channel $line
}

# VERTICAL PLACEMENT
set y 0.0
set row_y [dict create]
set channel_base [dict create]   ;# y of line 0, and the direction lines grow
set stack_index 0
foreach item $stack {
    lassign $item type name
    if {$type eq "row"} {
        lassign [row_extent $name] gate_reach sd_reach half_width
        set up [expr {[dict get $rows $name gates] eq "up"}]
        set below_reach [expr {$up ? $sd_reach : $gate_reach}]
        set above_reach [expr {$up ? $gate_reach : $sd_reach}]
        set y [expr {$y + $below_reach}]
        dict set row_y $name $y
        set y [expr {$y + $above_reach}]
    } else {
        set lines [dict get $track_lines $name]
        set previous [lindex $stack [expr {$stack_index - 1}] 0]
        set next [lindex $stack [expr {$stack_index + 1}] 0]
        set bottom_gap [expr {$previous eq "row" ? $track_first : $channel_edge}]
        set top_gap [expr {$next eq "row" ? $track_first : $channel_edge}]
        if {$lines == 0} {
            set y [expr {$y + $bottom_gap + $top_gap}]
            dict set channel_base $name $y
        } else {
            dict set channel_base $name [expr {$y + $bottom_gap}]
            set y [expr {$y + $bottom_gap + ($lines - 1) * $track_pitch + $top_gap}]
        }
    }
    incr stack_index
}

proc track_y {channel line} {
    global channel_base track_pitch
    return [expr {[dict get $channel_base $channel] + $line * $track_pitch}]
}

proc net_track {channel net} {
    global tracks
    foreach track [dict get $tracks $channel] {
        if {[lindex $track 0] eq $net} {return $track}
    }
    return {}
}

# Two-sided channels: a stub from below must end under any stub of another
# net that comes from above at the same place.
foreach channel $channel_order {
    foreach pair [stub_order $channel] {
        lassign $pair lower upper
        if {[lindex [net_track $channel $lower] 3] >= [lindex [net_track $channel $upper] 3]} {
            error "stubs of $lower and $upper cross in $channel"
        }
    }
}

# DRAWING
cellname create comparator_parts
load comparator_parts
tech unlock *
snap internal
box values 0 0 0 0

# The kit's generator centres a cell on its bounding box, not on the gate,
# so the channel's own centre is measured and placed instead.
set cells [dict create]
proc device_cell {model w l gates} {
    global cells grid
    set key [list $model $w $l $gates]
    if {![dict exists $cells $key]} {
        set top [expr {$gates eq "up" ? 1 : 0}]
        set name [magic::gencell_makecell [gencell_model $model] \
            w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {1 - $top}] \
            full_metal 1 viasrc 100 viadrn 100 viagate 100]
        load $name
        box values -100000 -100000 100000 100000
        select clear
        select area [dict get {nfet nfet nlvt nfetlvt pfet pfet} $model]
        lassign [select bbox] x1 y1 x2 y2
        select clear
        dict set cells $key [list $name [expr {($x1 + $x2) / 2.0 * $grid}] [expr {($y1 + $y2) / 2.0 * $grid}]]
        load comparator_parts
    }
    return [dict get $cells $key]
}

proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [on_grid $x]um [on_grid $y]um
}

# devices and guard rings
set ring_count 0
dict for {name row} $rows {
    set ycentre [dict get $row_y $name]
    set gates [dict get $row gates]
    foreach device [dict get $row devices] {
        lassign $device dname model w l gate left right x
        lassign [device_cell $model $w $l $gates] cell dx dy
        place $cell [expr {$x - $dx}] [expr {$ycentre - $dy}]
    }
    lassign [row_extent $name] gate_reach sd_reach half_width
    set up [expr {$gates eq "up"}]
    set top [expr {$ycentre + ($up ? $gate_reach : $sd_reach)}]
    set bottom [expr {$ycentre - ($up ? $sd_reach : $gate_reach)}]
    set ring ring_[incr ring_count]
    cellname create $ring
    pushstack $ring
    box values 0 0 0 0
    set ring_rules [dict merge $sky130::ruleset [dict create full_metal 1]]
    if {[dict get $row kind] eq "n"} {
        dict set ring_rules plus_diff_type psd
        dict set ring_rules plus_contact_type psc
        dict set ring_rules sub_type psub
    } else {
        dict set ring_rules plus_diff_type nsd
        dict set ring_rules plus_contact_type nsc
        dict set ring_rules sub_type nwell
    }
    sky130::guard_ring [expr {2.0 * $half_width}] [expr {$top - $bottom}] $ring_rules
    popstack
    load comparator_parts
    place $ring 0 [expr {($top + $bottom) / 2.0}]
}

# stubs and vias to the tracks
dict for {channel items} $terminals {
    foreach terminal $items {
        lassign $terminal net x offset kind row
        set ystart [expr {[dict get $row_y $row] + $offset}]
        set line [lindex [net_track $channel $net] 3]
        set ytrack [track_y $channel $line]
        set dir [expr {$ytrack > $ystart ? 1 : -1}]
        set half [expr {$stub_w / 2.0}]
        if {$kind eq "ring"} {
            square mcon $x $ystart 0.17
            set ystart [expr {$ystart - $dir * 0.145}]
        }
        rect m1 [expr {$x - $half}] [expr {min($ystart, $ytrack - $dir * 0.16)}] \
                [expr {$x + $half}] [expr {max($ystart, $ytrack - $dir * 0.16)}]
        rect m1 [expr {$x - $half}] [expr {min($ystart, $ytrack + $dir * 0.16)}] \
                [expr {$x + $half}] [expr {max($ystart, $ytrack + $dir * 0.16)}]
        square via1 $x $ytrack 0.26
    }
}

# tracks
dict for {channel items} $tracks {
    foreach track $items {
        lassign $track net x1 x2 line
        set ytrack [track_y $channel $line]
        rect m2 $x1 [expr {$ytrack - $track_w / 2.0}] $x2 [expr {$ytrack + $track_w / 2.0}]
    }
}

# trunks
foreach trunk $trunks {
    lassign $trunk net column low high
    set x [trunk_x $column]
    set ys {}
    for {set index $low} {$index <= $high} {incr index} {
        set channel [lindex $channel_order $index]
        set track [net_track $channel $net]
        if {![llength $track]} continue
        set ytrack [track_y $channel [lindex $track 3]]
        square via2 $x $ytrack 0.28
        lappend ys $ytrack
    }
    set half [expr {$trunk_w / 2.0}]
    rect m3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.17}] \
            [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
}

# FLATTEN, LABELS, PORTS
flatten comparator
load comparator

set ports {inp inn strobe trim_sign trim_mag3 trim_mag2 trim_mag1 trim_mag0 trim_half
           outp outn vdd vss}
set probes {xp xn ap an lp ln}
proc label_net {net} {
    global tracks channel_order
    foreach channel $channel_order {
        if {![dict exists $tracks $channel]} continue
        set track [net_track $channel $net]
        if {[llength $track]} {
            # The track end beyond its outermost via is bare metal2.
            lassign $track name x1 x2 line
            set x [on_grid [expr {$x1 + 0.06}]]
            set ytrack [on_grid [track_y $channel $line]]
            box values ${x}um ${ytrack}um ${x}um ${ytrack}um
            label $net c m2
            return
        }
    }
    error "no track to label $net"
}
set index 0
foreach net $ports {
    label_net $net
    port make [incr index]
}
foreach net $probes {
    label_net $net
}

select top cell
puts "comparator: [box width] x [box height] (internal units)"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
