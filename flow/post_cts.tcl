# ORFS has unset SDC_FILE by this step, so the path comes as FLENSAR_SDC.
set ::clock_tree_built 1
source $::env(FLENSAR_SDC)

# FLAT CLOCK TREE
# TritonCTS puts a root buffer above its leaf buffers even for 50 sinks, and that
# level costs 0.3 ns of the 1.5 ns output budget at the slow corner. The root is
# removed, so clk drives the leaf buffers itself.
set root [get_cells -quiet clkbuf_0_clk]
if {[llength $root] != 1} {
    error "no clock tree root clkbuf_0_clk to remove"
}
remove_buffers $root

# LEAF BUFFERS
# TritonCTS gives a leaf at most 15 sinks, so the 76 flops that the mode inputs'
# synchronisers bring get eight clkbuf_16 leaves, where the 50 flops before had
# four. Driven by clk itself, the eight gave 0.55 ns of slew at the pin from the
# testbenches' clkbuf_4, over the SDC's 0.36 ns; as clkbuf_8 they still gave
# 0.38 ns, and missed setup by 0.03 ns. So each pair of sibling leaves (the
# H-tree's last split, neighbours on the die) becomes one, and clk drives four
# clkbuf_16 as before, of 25 flops or fewer each. The dummy loads that TritonCTS
# hung on the lighter leaves to balance the eight go with them.
proc leaf_index {name} {
    if {![regexp {^clkbuf_(\d+)_(\d+)__f_clk$} $name -> level index]} {
        error "clock tree buffer $name is not a leaf clkbuf_L_I__f_clk"
    }
    return [list $level $index]
}

set block [ord::get_db_block]
set leaves [dict create]
foreach leaf [get_cells -quiet clkbuf_*__f_clk] {
    lassign [leaf_index [get_full_name $leaf]] level index
    dict set leaves $index [$block findInst [get_full_name $leaf]]
}
if {[dict size $leaves] == 0} {
    error "no clock tree leaf buffers clkbuf_L_I__f_clk"
}

# The dummy loads, which TritonCTS names clkload*.
foreach load [get_cells -quiet clkload*] {
    odb::dbInst_destroy [$block findInst [get_full_name $load]]
}

set groups [expr {max(1, [dict size $leaves] / 4)}]
dict for {index inst} $leaves {
    set kept [dict get $leaves [expr {$index - $index % $groups}]]
    if {$inst eq $kept} {
        continue
    }
    set kept_net [[$kept findITerm X] getNet]
    set net [[$inst findITerm X] getNet]
    foreach iterm [$net getITerms] {
        if {[$iterm getInst] ne $inst} {
            $iterm disconnect
            $iterm connect $kept_net
        }
    }
    odb::dbInst_destroy $inst
    odb::dbNet_destroy $net
}
set remaining [llength [get_cells -quiet clkbuf_*__f_clk]]
if {$remaining > 4} {
    error "$remaining clock tree leaves remain after merging, more than 4"
}

# BIT-8 AND BIT-7 DAC LINES
# These four outputs carry the largest loads (28 fF) and, on leaves of up to 25
# flops, reached their ports 1.504 ns after the clock pin, over the 1.5 ns
# budget; the kit's dfrtp_4 is slower there than the dfrtp_2 in use (1.24 ns
# against 1.06 ns from its clock). So their four flops get a leaf of their own,
# a clkbuf_4 on clk placed among them, which adds 2 fF to clk and leaves the
# other leaves as they were.
set dac_flops {}
foreach port {dac_hi[8] dac_hi[7] dac_lo[8] dac_lo[7]} {
    set drivers {}
    foreach iterm [[[$block findBTerm $port] getNet] getITerms] {
        if {[$iterm isOutputSignal]} {
            lappend drivers [$iterm getInst]
        }
    }
    if {[llength $drivers] != 1} {
        error "$port has [llength $drivers] drivers, not one flop"
    }
    set inst [lindex $drivers 0]
    if {[$inst findITerm CLK] eq "NULL"} {
        error "$port is not driven by a flop: [$inst getName]"
    }
    lappend dac_flops $inst
}
set master [[ord::get_db] findMaster sky130_fd_sc_hd__clkbuf_4]
set dac_buffer [odb::dbInst_create $block $master clkbuf_dac_clk]
set dac_net [odb::dbNet_create $block clknet_dac_clk]
$dac_net setSigType CLOCK
[$dac_buffer findITerm A] connect [$block findNet clk]
[$dac_buffer findITerm X] connect $dac_net
set x 0
set y 0
foreach inst $dac_flops {
    set clock_pin [$inst findITerm CLK]
    $clock_pin disconnect
    $clock_pin connect $dac_net
    lassign [$inst getLocation] flop_x flop_y
    incr x $flop_x
    incr y $flop_y
}
$dac_buffer setLocation [expr {$x / 4}] [expr {$y / 4}]
$dac_buffer setPlacementStatus PLACED
estimate_parasitics -placement

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
