# Comparator core layout

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here route.tcl]

set out_dir [file join $root build layout]
set route::magdir [file join $out_dir mag]
file delete -force $route::magdir
file mkdir $route::magdir
cd $route::magdir

snap internal
puts "comparator: drawing devices"

# Draw the kit devices
set dev(long) [route::device dac_long sky130_fd_pr__pfet_01v8 {w 0.42 l 20 guard 0 botc 0}]
set dev(switch) [route::device dac_switch sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 guard 0 botc 0}]
set dev(inv_p) [route::device inv_p sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 guard 1 botc 0}]
set dev(inv_n) [route::device inv_n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 guard 1 botc 0}]
set dev(pass_n) [route::device pass_n sky130_fd_pr__nfet_01v8 {w 1 l 0.15 guard 1 botc 0}]
set dev(pass_p) [route::device pass_p sky130_fd_pr__pfet_01v8 {w 1 l 0.15 guard 1 botc 0}]
set dev(hold_n) [route::device hold_n sky130_fd_pr__nfet_01v8 {w 4 l 8 nf 2 guard 1 botc 0}]
set dev(load_p) [route::device load_p sky130_fd_pr__pfet_01v8 {w 4 l 2 guard 1 botc 0}]
set dev(out_p) [route::device out_p sky130_fd_pr__pfet_01v8 {w 1 l 0.5 guard 1 botc 0}]
set dev(fold_n) [route::device fold_n sky130_fd_pr__nfet_01v8 {w 2 l 2 guard 1 botc 0}]
set dev(pair_n) [route::device pair_n sky130_fd_pr__nfet_01v8 {w 4 l 1 guard 1 botc 0}]
set dev(tail_n) [route::device tail_n sky130_fd_pr__nfet_01v8 {w 1 l 4 nf 12 guard 1 botc 0}]
set dev(diode_n) [route::device diode_n sky130_fd_pr__nfet_01v8 {w 1 l 4 nf 5 guard 1 botc 0}]
set dev(unit_n) [route::device unit_n sky130_fd_pr__nfet_01v8 {w 1 l 4 nf 1 guard 1 botc 0}]
set dev(out_n) [route::device out_n sky130_fd_pr__nfet_01v8 {w 1 l 4 nf 3 guard 1 botc 0}]
set dev(res) [route::device res_bar sky130_fd_pr__res_high_po_0p35 {w 0.35 l 9 guard 0}]

load comparator -silent
box values 0 0 0 0

# Join the gate contacts of the fingers from first to last
proc gate_bar {info first last x y} {
    set gates [dict get $info gates]
    lassign [lindex $gates $first] -> -> x1 y1
    lassign [lindex $gates $last] -> -> -> -> x2 y2
    route::rect m1 [expr {$x + $x1}] [expr {$y + $y1 - 0.03}] [expr {$x + $x2}] [expr {$y + $y2 + 0.03}]
}

# Raise a gate contact so that its via clears the diffusion vias
proc gate_riser {gx gy x y} {
    route::rect m1 [expr {$x + $gx - 0.13}] [expr {$y + $gy}] [expr {$x + $gx + 0.13}] [expr {$y + $gy + 0.43}]
}

# Place one MOS in a row and list its terminals
# Fingers named in bars share one gate net through a metal 1 bar.
proc mos_item {x_left key gates strips ring {bars {}}} {
    global dev
    set info $dev($key)
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    set ox [expr {$x_left - $bx1}]
    set oy [expr {-$by1}]
    set items [list [list cell [dict get $info name] $ox $oy]]
    set terms {}
    set barred {}
    foreach {net first last} $bars {
        lappend items [list call [list gate_bar $info $first $last] $ox $oy]
        set mid [expr {($first + $last) / 2}]
        lassign [lindex [dict get $info gates] $mid] gx gy
        lappend items [list call [list gate_riser $gx $gy] $ox $oy]
        lappend terms [list $net [expr {$ox + $gx}] [expr {$oy + $gy + 0.25}] m1 up]
        for {set i $first} {$i <= $last} {incr i} {lappend barred $i}
    }
    set index 0
    foreach gate [dict get $info gates] net $gates {
        if {$index ni $barred && $net ne ""} {
            lassign $gate gx gy
            lappend items [list call [list gate_riser $gx $gy] $ox $oy]
            lappend terms [list $net [expr {$ox + $gx}] [expr {$oy + $gy + 0.25}] m1 up]
        }
        incr index
    }
    foreach strip [dict get $info strips] net $strips {
        lassign $strip sx sy
        lappend terms [list $net [expr {$ox + $sx}] [expr {$oy + $sy}] m1 down]
    }
    if {$ring ne ""} {
        lassign [dict get $info ring] rx ry
        lappend terms [list $ring [expr {$ox + $rx}] [expr {$oy + $ry}] li down]
    }
    return [list $items $terms [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
}

# Resistor bar with its top and bottom nets
proc res_item {x_left top bottom} {
    global dev
    set info $dev(res)
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    set ox [expr {$x_left - $bx1}]
    set oy [expr {-$by1}]
    lassign [dict get $info ends] low high
    set terms [list \
        [list $bottom [expr {$ox + [lindex $low 0]}] [expr {$oy + [lindex $low 1]}] m1 down] \
        [list $top [expr {$ox + [lindex $high 0]}] [expr {$oy + [lindex $high 1]}] m1 up]]
    return [list [list [list cell [dict get $info name] $ox $oy]] $terms [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
}

# Collect items into a row, left to right with a gap, skipping keepouts
proc build_row {specs {gap 0.6} {start 0.0} {keepouts {}}} {
    set x $start
    set items {}
    set terms {}
    set height 0.0
    set well_groups {}
    foreach spec $specs {
        if {[lindex $spec 0] eq "space"} {
            set x [expr {$x + [lindex $spec 1]}]
            continue
        }
        set probe [{*}[linsert $spec 1 $x]]
        set width [lindex $probe 2]
        foreach keepout $keepouts {
            lassign $keepout k1 k2
            if {$x < $k2 && $x + $width > $k1} {set x $k2}
        }
        lassign [{*}[linsert $spec 1 $x]] new_items new_terms width h
        lappend items {*}$new_items
        lappend terms {*}$new_terms
        set height [expr {max($height, $h)}]
        set x [expr {$x + $width + $gap}]
    }
    return [list $items $terms $height $x]
}

# Cover a group of p-channel devices with one well
proc well_cover {x1 x2 y1 y2 ox oy} {
    route::rect nwell [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
}

# ---- Trim DAC array

set long $dev(long)
set switch $dev(switch)
lassign [lindex [dict get $long strips] 0] long_src long_yd
lassign [lindex [dict get $long strips] 1] long_drn
lassign [lindex [dict get $long gates] 0] -> long_yg long_gx1 -> long_gx2
lassign [lindex [dict get $switch strips] 0] sw_left
lassign [lindex [dict get $switch strips] 1] sw_right
lassign [lindex [dict get $switch gates] 0] -> sw_yg sw_gx1 -> sw_gx2
set long_diff_right [expr {$long_drn + 0.145}]
set long_diff_left [expr {$long_src - 0.145}]
set sw_diff [expr {$sw_right + 0.145}]

set slot_pitch 1.8
set slot_rows 23
set c3 [expr {$long_diff_right + 0.27 + 0.1 + $sw_diff}]
set c4 [expr {$c3 + 1.1}]
set x_tap [expr {$long_diff_left - 0.27 - 0.145 - 0.05}]
set x_bias -5.0
set x_side_in [expr {$c3 + $sw_right}]
set x_side_ref [expr {$c4 + $sw_right}]
set bus_nets {T0 T0N T1 T1N T2 T2N T3 T3N T4 T4N CAL CALN}
set x_right_tap [expr {$c4 + $sw_diff + 0.27 + 0.145 + 0.05}]
set bus_x0 [expr {$x_right_tap + 0.5}]
set bus_pitch 0.5
set column_left [expr {$x_tap - 0.145 - 0.2}]
set column_right [expr {$bus_x0 + ([llength $bus_nets] - 1) * $bus_pitch + 0.13}]
set column_width [expr {$column_right - $column_left}]
set dac_bottom [expr {$long_yd - 1.0}]
set dac_top [expr {($slot_rows - 1) * $slot_pitch + $long_yg + 0.9}]

proc bus_x {net} {
    global bus_nets bus_x0 bus_pitch
    return [expr {$bus_x0 + [lsearch $bus_nets $net] * $bus_pitch}]
}

# Slot kinds: unit, bias, dummy, half_switch (upper long device of the half unit), half_source
set slot_map [dict create]
for {set c 0} {$c < 2} {incr c} {
    dict set slot_map "$c 0" dummy
    dict set slot_map "$c [expr {$slot_rows - 1}]" dummy
}

# Spread the bits over point-symmetric pairs about the array centre
set pair_bits {T4 T3 T4 bias T4 T2 T4 T3 bias T4 T1 T4 T3 bias T4 T2 T4 T3 bias}
set pair_slots {}
for {set r 0} {$r <= 8} {incr r} {
    lappend pair_slots [list 0 $r] [list 1 $r]
}
lappend pair_slots [list 1 9]
foreach slot $pair_slots bit $pair_bits {
    lassign $slot c r
    set mirror [list [expr {1 - $c}] [expr {20 - $r}]]
    foreach place [list $slot $mirror] {
        lassign $place pc pr
        dict set slot_map "$pc [expr {$pr + 1}]" $bit
    }
}
dict set slot_map "0 10" bias
dict set slot_map "0 11" T0
dict set slot_map "1 11" half_switch
dict set slot_map "1 12" half_source

proc draw_slot {kind x y} {
    global long switch long_src long_drn long_yd long_yg long_gx1 long_gx2
    global sw_left sw_right sw_yg sw_gx1 sw_gx2 c3 c4 x_tap x_bias
    route::place dac_long $x $y
    set yd [expr {$y + $long_yd}]
    set yg [expr {$y + $long_yg}]
    set src [expr {$x + $long_src}]
    set drn [expr {$x + $long_drn}]

    # Source to the well tap line
    if {$kind ne "half_switch"} {
        route::rect m1 [expr {$x + $x_tap}] [expr {$yd - 0.1}] $src [expr {$yd + 0.1}]
    }

    # Gate to the bias trunk, or tie the dummy off
    if {$kind eq "dummy"} {
        route::rect m1 [expr {$src - 0.115}] $yd [expr {$x + $long_gx1 + 0.1}] [expr {$yg + 0.115}]
        route::rect m1 [expr {$x + $long_gx2 - 0.1}] $yd [expr {$drn + 0.115}] [expr {$yg + 0.115}]
        return
    }
    route::via1 [expr {$x + $x_bias}] $yg
    if {$kind eq "bias"} {
        route::rect m1 [expr {$x + $long_gx2 - 0.1}] $yd [expr {$drn + 0.115}] [expr {$yg + 0.115}]
        return
    }
    if {$kind eq "half_source"} {
        route::via1 $drn $yd
        route::via2 $drn $yd
        return
    }

    # Steering switches
    set steer_top [expr {$yd - 0.41}]
    set steer_bottom [expr {$yd - 0.55}]
    route::place dac_switch [expr {$x + $c3}] $y
    route::place dac_switch [expr {$x + $c4}] $y
    foreach sx [list $drn [expr {$x + $c3 + $sw_left}] [expr {$x + $c4 + $sw_left}]] {
        route::rect m1 [expr {$sx - 0.115}] $steer_bottom [expr {$sx + 0.115}] [expr {$yd - 0.2}]
    }
    route::rect m1 [expr {$drn - 0.115}] $steer_bottom [expr {$x + $c4 + $sw_left + 0.115}] $steer_top
    route::via1 [expr {$x + $c3 + $sw_right}] $yd
    route::via1 [expr {$x + $c4 + $sw_right}] $yd

    # The upper device of the half unit takes its source from the lower one through metal 3
    if {$kind eq "half_switch"} {
        set hop [expr {$x - 9.0}]
        set hop_y [expr {$yd - 0.48}]
        route::rect m1 [expr {$src - 0.115}] $steer_bottom [expr {$src + 0.115}] [expr {$yd - 0.2}]
        route::rect m1 [expr {$src - 0.115}] $steer_bottom [expr {$hop + 0.13}] $steer_top
        route::via1 $hop $hop_y
        route::via2 $hop $hop_y
        set upper_yd [expr {$yd + $::slot_pitch}]
        route::rect m3 [expr {$hop - 0.2}] [expr {$hop_y - 0.15}] [expr {$drn + 0.15}] [expr {$hop_y + 0.15}]
        route::rect m3 [expr {$drn - 0.15}] [expr {$hop_y - 0.15}] [expr {$drn + 0.15}] [expr {$upper_yd + 0.15}]
    }
}

proc slot_select {kind} {
    if {[string match half* $kind]} {
        return {CALN CAL}
    }
    return [list $kind ${kind}N]
}

# Gate lines from the switches to the select bus
proc draw_select {kind x y} {
    global sw_yg sw_gx1 sw_gx2 c3 c4
    lassign [slot_select $kind] sel seln
    set yg [expr {$y + $sw_yg}]
    set upper [expr {$yg + 0.4}]
    set x_sel [expr {$x + [bus_x $sel]}]
    set x_seln [expr {$x + [bus_x $seln]}]
    route::rect m1 [expr {$x + $c4 + $sw_gx1 - 0.06}] [expr {$yg - 0.115}] $x_sel [expr {$yg + 0.115}]
    route::via1_wide $x_sel $yg
    route::rect m1 [expr {$x + $c3 + $sw_gx1 - 0.06}] [expr {$yg + 0.1}] [expr {$x + $c3 + $sw_gx2 + 0.06}] [expr {$upper + 0.07}]
    route::rect m1 [expr {$x + $c3 + $sw_gx1 - 0.06}] [expr {$upper - 0.07}] $x_seln [expr {$upper + 0.07}]
    route::via1_wide $x_seln $upper
}

proc draw_dac {x0 y0} {
    global slot_map slot_rows slot_pitch column_left column_width x_tap x_right_tap x_bias
    global x_side_in x_side_ref bus_nets dac_bottom dac_top c4 sw_right long_yd
    for {set c 0} {$c < 2} {incr c} {
        set x [expr {$x0 + $c * ($column_width + 1.0) - $column_left}]
        for {set r 0} {$r < $slot_rows} {incr r} {
            set y [expr {$y0 + $r * $slot_pitch}]
            set kind [dict get $slot_map "$c $r"]
            draw_slot $kind $x $y
            if {$kind ni {dummy bias half_source}} {
                draw_select $kind $x $y
            }
        }

        # Well, tap line and vertical trunks
        set yb [expr {$y0 + $dac_bottom}]
        set yt [expr {$y0 + $dac_top}]
        route::rect nwell [expr {$x + $column_left}] $yb [expr {$x + $x_right_tap + 0.145 + 0.2}] $yt
        foreach tx [list [expr {$x + $x_tap}] [expr {$x + $x_right_tap}]] {
            route::rect nsd [expr {$tx - 0.145}] [expr {$yb + 0.3}] [expr {$tx + 0.145}] [expr {$yt - 0.3}]
            route::rect nsc [expr {$tx - 0.085}] [expr {$yb + 0.4}] [expr {$tx + 0.085}] [expr {$yt - 0.4}]
            route::rect li [expr {$tx - 0.085}] [expr {$yb + 0.32}] [expr {$tx + 0.085}] [expr {$yt - 0.32}]
        }

        # The right tap line stays in local interconnect under the select lines
        set tx [expr {$x + $x_tap}]
        route::rect mcon [expr {$tx - 0.085}] [expr {$yb + 0.4}] [expr {$tx + 0.085}] [expr {$yt - 0.4}]
        route::rect m1 [expr {$tx - 0.115}] [expr {$yb + 0.34}] [expr {$tx + 0.115}] [expr {$yt - 0.34}]
        foreach tx [list $x_bias $x_side_in $x_side_ref] {
            route::rect m2 [expr {$x + $tx - 0.13}] $yb [expr {$x + $tx + 0.13}] $yt
        }
        foreach net $bus_nets {
            set bx [expr {$x + [bus_x $net]}]
            route::rect m2 [expr {$bx - 0.13}] $yb [expr {$bx + 0.13}] $yt
        }
    }
}

# DAC terminals at its lower and upper edges
proc dac_item {x_left} {
    global column_left column_width x_tap x_right_tap x_bias x_side_in x_side_ref bus_nets dac_bottom dac_top
    set terms {}
    set oy [expr {-$dac_bottom}]
    for {set c 0} {$c < 2} {incr c} {
        set x [expr {$x_left + $c * ($column_width + 1.0) - $column_left}]
        lappend terms [list VDD [expr {$x + $x_tap}] [expr {$oy + $dac_top - 0.6}] m1 up]
        lappend terms [list VDD [expr {$x + $x_right_tap}] [expr {$oy + $dac_top - 0.6}] li up]
        lappend terms [list dac_bias [expr {$x + $x_bias}] [expr {$oy + $dac_top}] m2 up]
        lappend terms [list side_in [expr {$x + $x_side_in}] [expr {$oy + $dac_top}] m2 up]
        lappend terms [list side_ref [expr {$x + $x_side_ref}] [expr {$oy + $dac_top}] m2 up]
        foreach net $bus_nets {
            lappend terms [list $net [expr {$x + [bus_x $net]}] [expr {$oy + $dac_bottom}] m2 down]
        }
    }
    set items [list [list call draw_dac $x_left $oy]]
    return [list $items $terms [expr {2 * $column_width + 1.0}] [expr {$dac_top - $dac_bottom}]]
}

# ---- Rows, bottom to top

puts "comparator: placing rows"
set dac_left 0.0
set dac_width [expr {2 * $column_width + 1.0}]
set keepouts {}
for {set c 0} {$c < 2} {incr c} {
    set x [expr {$dac_left + $c * ($column_width + 1.0) - $column_left}]
    lappend keepouts [list [expr {$x + $bus_x0 - 0.8}] [expr {$x + [bus_x CALN] + 0.8}]]
}

# Calibration mux and trim inverters
set specs {}
foreach {gate out} {CAL CALN T0 T0N T1 T1N T2 T2N T3 T3N T4 T4N} {
    lappend specs [list mos_item inv_p [list $gate] [list $out VDD] VDD]
}
lappend specs [list mos_item pass_p CAL {VTH ref} VDD]
lappend specs [list mos_item pass_p CALN {VBL ref} VDD]
lappend specs {space 1.0}
foreach {gate out} {CAL CALN T0 T0N T1 T1N T2 T2N T3 T3N T4 T4N} {
    lappend specs [list mos_item inv_n [list $gate] [list $out VSS] VSS]
}
lappend specs [list mos_item pass_n CALN {VTH ref} VSS]
lappend specs [list mos_item pass_n CAL {VBL ref} VSS]
lassign [build_row $specs 0.6 0.0 $keepouts] items terms height
set p_left 1e9
set p_right -1e9
set p_top 0.0
foreach item $items {
    lassign $item kind name x y
    if {$kind eq "cell" && $name in {inv_p pass_p}} {
        lassign [dict get $dev($name) bbox] bx1 by1 bx2 by2
        set p_left [expr {min($p_left, $x + $bx1)}]
        set p_right [expr {max($p_right, $x + $bx2)}]
        set p_top [expr {max($p_top, $by2 - $by1)}]
    }
}
lappend items [list call [list well_cover $p_left $p_right 0.0 $p_top] 0.0 0.0]
route::add_row $items $terms $height 0.0

# Trim DAC
lassign [dac_item $dac_left] items terms width height
route::add_row $items $terms $height 0.0

# Mirror loads, output stage and fold mirror
set specs {}
lappend specs [list mos_item load_p VDD {VDD VDD} VDD]
lappend specs [list mos_item load_p side_ref {stage1 VDD} VDD]
lappend specs [list mos_item load_p side_ref {side_ref VDD} VDD]
lappend specs [list mos_item load_p side_in {side_in VDD} VDD]
lappend specs [list mos_item load_p side_in {fold VDD} VDD]
lappend specs [list mos_item load_p VDD {VDD VDD} VDD]
lappend specs [list mos_item out_p stage1 {OUT VDD} VDD]
lappend specs {space 1.5}
lappend specs [list mos_item fold_n VSS {VSS VSS} VSS]
lappend specs [list mos_item fold_n fold {stage1 VSS} VSS]
lappend specs [list mos_item fold_n fold {fold VSS} VSS]
lappend specs [list mos_item fold_n VSS {VSS VSS} VSS]
lassign [build_row $specs 0.6 1.0] items terms height
set pfet_right 0.0
foreach item $items {
    lassign $item kind name x y
    if {$kind eq "cell" && $name in {load_p out_p}} {
        set pfet_right [expr {$x + [lindex [dict get $dev($name) bbox] 2]}]
    }
}
lassign [dict get $dev(load_p) bbox] -> -> -> load_top
lappend items [list call [list well_cover 0.6 [expr {$pfet_right + 0.4}] 0.0 [expr {$load_top - [lindex [dict get $dev(load_p) bbox] 1]}]] 0.0 0.0]
route::add_row $items $terms $height 0.0

# Input pair, common centroid, and its degeneration resistors
set specs {}
lappend specs [list mos_item pair_n VSS {VSS VSS} VSS]
lappend specs [list mos_item pair_n ref {side_ref source_ref} VSS]
lappend specs [list mos_item pair_n IN {side_in source_in} VSS]
lappend specs [list mos_item pair_n IN {side_in source_in} VSS]
lappend specs [list mos_item pair_n ref {side_ref source_ref} VSS]
lappend specs [list mos_item pair_n VSS {VSS VSS} VSS]
lappend specs {space 1.5}
foreach {top bottom} {
    VSS VSS  tail r1_1  tail r2_1  r2_2 r2_1  r1_2 r1_1
    r1_2 r1_3  r2_2 r2_3  source_in r2_3  source_ref r1_3  VSS VSS
} {
    lappend specs [list res_item $top $bottom]
}
lappend specs {space 1.5}
lappend specs [list mos_item hold_n {} {VSS VSS VSS} VSS {ref 0 1}]
lassign [build_row $specs 0.6 1.0] items terms height
route::add_row $items $terms $height 0.0

# Tail source with a dummy finger at each end
set strips {VSS VSS tail VSS tail VSS tail VSS tail VSS tail VSS VSS}
set gates {VSS {} {} {} {} {} {} {} {} {} {} VSS}
set specs [list [list mos_item tail_n $gates $strips VSS {IB 1 10}]]
lassign [build_row $specs 0.6 4.0] items terms height
route::add_row $items $terms $height 0.0

# Bias diodes, DAC bias and output current sources
set specs {}
lappend specs [list mos_item unit_n VSS {VSS VSS} VSS]
lappend specs [list mos_item diode_n {} {IB VSS IB VSS IB VSS} VSS {IB 0 4}]
lappend specs [list mos_item unit_n IB {dac_bias VSS} VSS]
lappend specs [list mos_item out_n {} {OUT VSS OUT VSS} VSS {IB 0 2}]
lappend specs [list mos_item unit_n VSS {VSS VSS} VSS]
lassign [build_row $specs 0.6 1.0] items terms height
route::add_row $items $terms $height 0.0

puts "comparator: routing"
set result [route::build]

# Label the ports on their own metal
set ports {VDD VSS IN VTH VBL CAL T0 T1 T2 T3 T4 OUT IB}
set labels [dict get $result labels]
foreach port $ports {
    if {![dict exists $labels $port]} {
        error "port $port has no wire to label"
    }
    lassign [dict get $labels $port] layer lx ly
    set lx [route::snap $lx]
    set ly [route::snap $ly]
    box ${lx}um ${ly}um ${lx}um ${ly}um
    label $port c $layer
    port make
}

save comparator
select top cell
lassign [select bbox] bx1 by1 bx2 by2
puts [format "comparator: size %.2f x %.2f um" [expr {($bx2 - $bx1) * 0.005}] [expr {($by2 - $by1) * 0.005}]]
gds write [file join $out_dir comparator.gds]
puts "comparator: wrote [file join $out_dir comparator.gds]"
quit -noprompt
