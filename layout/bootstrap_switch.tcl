# DEVICES
# {name model w l gate left right fingers}, left and right the source or drain
# on either side of the gate. Wide devices are split into equal fingers, drawn
# apart except where the list below joins them in one diffusion.
set n_row {
    {Mn_inv  nfet  1.0  0.15 sample    sample_n  vss      1}
    {Mn_dl1  nfet  0.42 0.5  sample    sample_d1 vss      1}
    {Mn_dl2  nfet  0.84 0.5  sample_d1 sample_d  vss      1}
    {Mna_bot nfet  0.42 0.15 sample_d  bot_en    vss      1}
    {Mnb_bot nfet  0.42 0.15 sample_d  vss       bot_en   1}
    {Mgd     nfet  4.0  0.15 sample_n  vss       gp       1}
    {Mbot    nfet  6.0  0.15 bot_en    vss       bb       2}
    {Mxs     nfet  0.42 0.5  sample    bb        x        1}
    {Mxa     nfet  1.0  0.15 g         x         bb       1}
    {Min     nfet  9.0  0.15 g         vin       bb       2}
    {Msw     nfet  36.0 0.15 g         vin       vout     8}
    {Mdum    nfet  36.0 0.15 vss       vin_other vout     8}
}
# Msw shares its diffusion so that vout takes only the four inner columns, and
# Min is drawn with the same 4.5 um fingers beside it. Min has vin on its outer
# columns, so vin stays in c0 and never runs beside vout in c1. Mdum is drawn
# as a copy of Msw, because its coupling from vin_other must match that of Msw
# from vin to cancel the feedthrough.
set shared {Msw Min Mdum}
set hv_row {
    {Mgp     nvhv  16.0 0.5  vdd       gp        g        2}
}
set p_row {
    {Mp_inv  pfet  2.0  0.15 sample    sample_n  vdd      1}
    {Mp_dl1  pfet  0.84 0.5  sample    sample_d1 vdd      1}
    {Mp_dl2  pfet  1.68 0.5  sample_d1 sample_d  vdd      1}
    {Mpa_bot pfet  2.0  0.15 sample_d  vdd       bot_mid  1}
    {Mpb_bot pfet  2.0  0.15 sample_d  bot_mid   bot_en   1}
    {Mxu     pfet  1.0  0.15 sample    x         vdd      1}
}
set bt_row {
    {Mchg    pfet  4.0  0.15 g         vdd       bt       1}
    {Mpass   pfet  8.0  0.15 x         bt        g        2}
}

# DRAWING RULES (um)
set grid 0.005
set device_gap 0.6          ;# diffusion to diffusion within a row
set hv_gap 2.0              ;# thin devices to the thick-oxide Mgp
set well_gap 1.5            ;# between the vdd and bt wells, over 1.27
set track_pitch 0.5
set track_w 0.3
set stub_w 0.26
set tap_w 0.5
set row_edge 0.5            ;# gate pad or diffusion to the tap strip or first track
set trunk_pitch 1.0
set trunk_w 0.4

set gds_out build/layout/bootstrap_switch.gds
if {[info exists env(BOOTSTRAP_SWITCH_GDS)]} {set gds_out $env(BOOTSTRAP_SWITCH_GDS)}

# HELPERS

source layout/paint.tcl

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
}

# Gate contact centre beyond the diffusion edge, as the kit's generators place it.
proc gate_offset {model} {
    return [expr {$model eq "pfet" ? 0.32 : 0.275}]
}

# One generated cell for each size, centred on its channel.
set cells [dict create]
proc device_cell {model w l gates_up nf} {
    global cells grid
    set key [list $model $w $l $gates_up $nf]
    if {![dict exists $cells $key]} {
        set generator [dict get {nfet sky130::sky130_fd_pr__nfet_01v8 pfet sky130::sky130_fd_pr__pfet_01v8
                                 nvhv sky130::sky130_fd_pr__nfet_g5v0d10v5} $model]
        # Gate contacts of a multi-finger device stop at local interconnect,
        # so that source and drain stubs can cross them on metal1.
        set viagate [expr {$nf > 1 ? 0 : 100}]
        set name [magic::gencell_makecell $generator w $w l $l nf $nf m 1 guard 0 \
            topc $gates_up botc [expr {1 - $gates_up}] full_metal 1 viasrc 100 viadrn 100 viagate $viagate]
        load $name
        box values -100000 -100000 100000 100000
        select clear
        select area [dict get {nfet nfet pfet pfet nvhv mvnfet} $model]
        lassign [select bbox] x1 y1 x2 y2
        select clear
        dict set cells $key [list $name [expr {($x1 + $x2) / 2.0 * $grid}] [expr {($y1 + $y2) / 2.0 * $grid}]]
        load bootstrap_switch
    }
    return [dict get $cells $key]
}

# TERMINALS
# {net x y channel}: a stub runs from (x, y) to the net's track in the channel.
set terminals {}
set instances {}
set device_left [dict create]   ;# left diffusion edge of each device

# Devices of a row from x0 rightward; returns the row's right diffusion edge.
proc place_row {devices x0 y gates_up gate_channel sd_channel} {
    global terminals instances device_gap shared device_left
    set x $x0
    set sign [expr {$gates_up ? 1 : -1}]
    foreach device $devices {
        lassign $device name model w l gate left right fingers
        set part [expr {$w / $fingers}]
        set gate_y [expr {$part / 2.0 + [gate_offset $model]}]
        dict set device_left $name $x
        if {[lsearch $shared $name] >= 0} {
            set x [place_shared $model $part $l $fingers $gate $left $right $x $y $gates_up \
                       $gate_channel $sd_channel]
            continue
        }
        set half [expr {$l / 2.0 + 0.29}]
        for {set k 0} {$k < $fingers} {incr k} {
            set x [expr {$x + $half}]
            lappend instances [list $model $part $l $gates_up 1 $x $y]
            set sd [expr {$l / 2.0 + 0.145}]
            lappend terminals [list $gate $x [expr {$y + $sign * $gate_y}] $gate_channel]
            lappend terminals [list $left [expr {$x - $sd}] $y $sd_channel]
            lappend terminals [list $right [expr {$x + $sd}] $y $sd_channel]
            set x [expr {$x + $half + $device_gap}]
        }
    }
    return [expr {$x - $device_gap}]
}

# A multi-finger device in one diffusion. The generator puts the gate contacts
# of alternate fingers on opposite sides, so both rows of contacts are joined
# by local interconnect bars and a riser at the right end, where one contact
# takes the gate to its channel. Columns alternate left and right net. The
# right net leaves through the gate channel, so that its stubs never run
# beside those of the left net: on Msw this keeps vout off vin.
proc place_shared {model w l fingers gate left right x y gates_up gate_channel sd_channel} {
    global terminals instances device_gap
    set pitch [expr {$l + 0.33}]
    set span [expr {$fingers / 2.0 * $pitch}]
    set xc [expr {$x + $span + 0.145}]
    lappend instances [list $model $w $l $gates_up $fingers $xc $y]
    for {set k 0} {$k <= $fingers} {incr k} {
        set column [expr {$xc - $span + $k * $pitch}]
        if {$k % 2} {
            lappend terminals [list $right $column $y $gate_channel]
        } else {
            lappend terminals [list $left $column $y $sd_channel]
        }
    }
    set gate_y [expr {$w / 2.0 + 0.275}]
    set first [expr {$xc - $span + $pitch / 2.0}]
    set riser [expr {$xc + $span + 0.45}]
    foreach side {1 -1} {
        set bar [expr {$y + $side * $gate_y}]
        rect li [expr {$first - 0.165}] [expr {$bar - 0.085}] [expr {$riser + 0.085}] [expr {$bar + 0.085}]
    }
    rect li [expr {$riser - 0.085}] [expr {$y - $gate_y - 0.085}] [expr {$riser + 0.085}] [expr {$y + $gate_y + 0.085}]
    set sign [expr {$gates_up ? 1 : -1}]
    set contact_y [expr {$y + $sign * $gate_y}]
    square mcon $riser $contact_y 0.17
    rect m1 [expr {$riser - 0.145}] [expr {$contact_y - 0.115}] [expr {$riser + 0.145}] [expr {$contact_y + 0.115}]
    lappend terminals [list $gate $riser $contact_y $gate_channel]
    return [expr {$riser + 0.145 + $device_gap}]
}

proc row_reach {devices} {
    set reach 0
    foreach device $devices {
        lassign $device name model w l gate left right fingers
        set reach [expr {max($reach, $w / $fingers / 2.0)}]
    }
    return $reach
}

# FLOORPLAN
# Bottom to top: channel c0 (n sources and drains), the n row with Mgp at its
# right end, the substrate tap, channel c1 (n gates), channel c2 (p gates),
# the well taps, the p row, channel c3 (p sources and drains).
cellname create bootstrap_switch
load bootstrap_switch
tech unlock *
snap internal

set lines [dict create c0 13 c1 11 c2 8 c3 10]
set reach_n [expr {max([row_reach $n_row], [row_reach $hv_row])}]
set reach_p [row_reach [concat $p_row $bt_row]]

set y_c0 0.0
set y_n [expr {$y_c0 + ([dict get $lines c0] - 1) * $track_pitch + $row_edge + $reach_n}]
set y_tap_n [expr {$y_n + $reach_n + 0.6 + $row_edge}]
set y_c1 [expr {$y_tap_n + $tap_w / 2.0 + $row_edge}]
set y_c2 [expr {$y_c1 + ([dict get $lines c1] - 1) * $track_pitch + 1.0}]
set y_tap_p [expr {$y_c2 + ([dict get $lines c2] - 1) * $track_pitch + $row_edge + $tap_w / 2.0}]
set y_p [expr {$y_tap_p + $tap_w / 2.0 + $row_edge + 0.6 + $reach_p}]
set y_c3 [expr {$y_p + $reach_p + $row_edge}]
set channel_y [dict create c0 $y_c0 c1 $y_c1 c2 $y_c2 c3 $y_c3]

set n_end [place_row $n_row 0.0 $y_n 1 c1 c0]
set hv_start [expr {$n_end + $hv_gap}]
set hv_end [place_row $hv_row $hv_start $y_n 1 c1 c0]
set p_end [place_row $p_row 0.0 $y_p 0 c2 c3]
set bt_start [expr {$p_end + 2.0 + $well_gap}]
set bt_end [place_row $bt_row $bt_start $y_p 0 c2 c3]
set right_edge [expr {max($hv_end, $bt_end)}]

# TAPS
# Substrate and well taps are strips of diffusion and local interconnect, met
# by a single contact at their left end, so that stubs cross them on metal1.
proc tap_strip {diff contact x1 x2 y net channel} {
    global tap_w terminals
    rect $diff $x1 [expr {$y - $tap_w / 2.0}] $x2 [expr {$y + $tap_w / 2.0}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.5}]} {
        square $contact $x $y 0.17
    }
    square mcon [expr {$x1 + 0.3}] $y 0.17
    square m1 [expr {$x1 + 0.3}] $y 0.29
    lappend terminals [list $net [expr {$x1 + 0.3}] $y $channel]
}
tap_strip psd psc -0.6 [expr {$n_end + 0.6}] $y_tap_n vss c1
tap_strip nsd nsc -0.6 [expr {$p_end + 0.6}] $y_tap_p vdd c2
tap_strip nsd nsc [expr {$bt_start - 0.6}] [expr {$bt_end + 0.6}] $y_tap_p bt c2

# wells
set well_bottom [expr {$y_tap_p - $tap_w / 2.0 - 0.4}]
set well_top [expr {$y_p + $reach_p + 0.4}]
rect nwell -1.0 $well_bottom [expr {$p_end + 1.0}] $well_top
rect nwell [expr {$bt_start - 1.0}] $well_bottom [expr {$bt_end + 1.0}] $well_top

# devices
foreach instance $instances {
    lassign $instance model w l gates_up nf x y
    lassign [device_cell $model $w $l $gates_up $nf] cell dx dy
    place $cell [expr {$x - $dx}] [expr {$y - $dy}]
}

# BOOST AND DELAY CAPACITORS
# MIM over the devices, stacked, each with its plates brought out on metal4:
# the bottom plate from the generator's strip at the right edge, the top plate
# over the cap's upper edge so that it clears that strip. The stack ends 1 um
# short of Min, because bb under a plate over Msw would couple into vout
# (1 mV of droop in hold with the plates over the whole row).
set caps {
    {Cdelay  6.0  sample_d vss}
    {Cboost1 17.0 bt       bb}
    {Cboost2 17.0 bt       bb}
}
set cap_routes {}     ;# {net y x}, a metal4 run from x to the net's trunk at height y
set cap_right 0.0
set y_cap 0.0
foreach cap $caps {
    lassign $cap name size top bottom
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size \
        val [expr {2.0 * $size * $size}] carea 2.00 cperi 0.19 nx 1 ny 1 dummy 0 square 0 \
        lmin 2.00 wmin 2.00 lmax 30.0 wmax 30.0 dc 0 bconnect 1 tconnect 1 ccov 100]
    load bootstrap_switch
    set half_w [expr {$size / 2.0 + 1.43}]
    set half_h [expr {$size / 2.0 + 0.2}]
    set x [expr {[dict get $device_left Min] - 1.0 - $half_w}]
    set y [expr {$y_cap + $half_h}]
    place $cell $x $y
    # the generator's bottom-plate strip starts 0.43 um right of the top plate
    set strip [expr {$x + $size / 2.0 + 0.43}]
    lappend cap_routes [list $bottom $y $strip]
    set route_y [expr {$y + $half_h + 0.6}]
    rect m4 [expr {$x - 1.0}] [expr {$y + $size / 2.0 - 0.4}] [expr {$x + 1.0}] [expr {$route_y + 0.3}]
    lappend cap_routes [list $top $route_y [expr {$x - 1.0}]]
    set cap_right [expr {max($cap_right, $x + $half_w)}]
    set y_cap [expr {$route_y + 1.5}]
}

# TRACKS
# One metal2 track a net in each channel, in a fixed order.
# vout takes the first line of c1, so its stubs stay short and cross no other
# track.
# sample_d sits between the supplies, away from sample_d1 and bot_en, whose
# edges would otherwise kick it past the rails through the long parallel runs.
set order {vout sample_d1 vss sample_d vdd bot_en sample sample_n bot_mid x g gp bb bt vin vin_other}
set channel_nets [dict create]
foreach terminal $terminals {
    lassign $terminal net x y channel
    if {![dict exists $channel_nets $channel] || [lsearch [dict get $channel_nets $channel] $net] < 0} {
        dict lappend channel_nets $channel $net
    }
}
set track_line [dict create]
dict for {channel nets} $channel_nets {
    set sorted [lsort -command {apply {{a b} {
        global order
        return [expr {[lsearch $order $a] - [lsearch $order $b]}]
    }}} $nets]
    if {[llength $sorted] > [dict get $lines $channel]} {
        error "channel $channel needs [llength $sorted] lines"
    }
    set index 0
    foreach net $sorted {
        dict set track_line $channel,$net $index
        incr index
    }
}
proc track_y {channel net} {
    global channel_y track_line track_pitch
    return [expr {[dict get $channel_y $channel] + [dict get $track_line $channel,$net] * $track_pitch}]
}

# trunks: every net in more than one channel or on a capacitor, one metal3 column each
set trunk_x [dict create]
set column 0
set trunk_start [expr {max($right_edge, $cap_right) + 1.5}]
# g and bt take the first columns, so that their tracks are the shortest. Their
# wiring takes from the boost and so adds to the on-resistance of Msw.
foreach net [list g bt {*}$order] {
    if {[dict exists $trunk_x $net]} continue
    set count 0
    dict for {channel nets} $channel_nets {
        if {[lsearch $nets $net] >= 0} {incr count}
    }
    if {$count > 1 || [lsearch -index 0 $cap_routes $net] >= 0} {
        dict set trunk_x $net [expr {$trunk_start + $column * $trunk_pitch}]
        incr column
    }
}

# stubs and vias
foreach terminal $terminals {
    lassign $terminal net x y channel
    set ytrack [track_y $channel $net]
    set dir [expr {$ytrack > $y ? 1 : -1}]
    set half [expr {$stub_w / 2.0}]
    rect m1 [expr {$x - $half}] [expr {min($y, $ytrack + $dir * 0.16)}] \
            [expr {$x + $half}] [expr {max($y, $ytrack + $dir * 0.16)}]
    square via1 $x $ytrack 0.26
}

# tracks and trunks
set trunk_ys [dict create]
dict for {channel nets} $channel_nets {
    foreach net $nets {
        set xs {}
        foreach terminal $terminals {
            if {[lindex $terminal 0] eq $net && [lindex $terminal 3] eq $channel} {lappend xs [lindex $terminal 1]}
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        set ytrack [track_y $channel $net]
        if {[dict exists $trunk_x $net]} {
            set x2 [expr {[dict get $trunk_x $net] + 0.2}]
            square via2 [dict get $trunk_x $net] $ytrack 0.28
            dict lappend trunk_ys $net $ytrack
        }
        rect m2 $x1 [expr {$ytrack - $track_w / 2.0}] $x2 [expr {$ytrack + $track_w / 2.0}]
    }
}
foreach route $cap_routes {
    lassign $route net y x1
    set x [dict get $trunk_x $net]
    rect m4 $x1 [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    square via3 $x $y 0.32
    dict lappend trunk_ys $net $y
}
dict for {net x} $trunk_x {
    set ys [dict get $trunk_ys $net]
    set half [expr {$trunk_w / 2.0}]
    rect m3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# FLATTEN, LABELS, PORTS
flatten bootstrap_switch_flat
load bootstrap_switch_flat
cellname delete bootstrap_switch
cellname rename bootstrap_switch_flat bootstrap_switch
load bootstrap_switch

# Inner nets that the sampler bench probes are labelled as well.
proc label_net {net} {
    global channel_nets terminals
    dict for {channel nets} $channel_nets {
        if {[lsearch $nets $net] < 0} continue
        set xs {}
        foreach terminal $terminals {
            if {[lindex $terminal 0] eq $net && [lindex $terminal 3] eq $channel} {lappend xs [lindex $terminal 1]}
        }
        set x [on_grid [expr {[tcl::mathfunc::min {*}$xs] - 0.24}]]
        set ytrack [on_grid [track_y $channel $net]]
        box values ${x}um ${ytrack}um ${x}um ${ytrack}um
        label $net c m2
        return
    }
    error "no track to label $net"
}
set index 0
foreach net {vin vin_other vout sample vdd vss} {
    label_net $net
    port make [incr index]
}
foreach net {g bt bb x gp sample_n sample_d bot_en} {
    label_net $net
}

select top cell
puts "bootstrap_switch: [box width] x [box height] (internal units)"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
