# Paint, device and channel routing helpers

namespace eval route {
    variable grid 0.005
    variable track_pitch 0.7
    variable spine_pitch 0.8
    variable stub_clear 0.42
    variable magdir ""
}

# Snap a coordinate to the manufacturing grid
proc route::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc route::rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Draw the vias that stack from one layer to the next
proc route::mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc route::via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc route::via1_wide {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc route::via2 {x y} {
    set xa [snap [expr {$x - 0.14}]]
    set ya [snap [expr {$y - 0.14}]]
    set xb [snap [expr {$x + 0.14}]]
    set yb [snap [expr {$y + 0.14}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    sky130::via2_draw
}

proc route::via3 {x y} {
    set xa [snap [expr {$x - 0.16}]]
    set ya [snap [expr {$y - 0.16}]]
    set xb [snap [expr {$x + 0.16}]]
    set yb [snap [expr {$y + 0.16}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    sky130::via3_draw
}

# Read the rectangles of one layer from a saved cell
proc route::mag_rects {path} {
    variable grid
    set handle [open $path]
    set text [read $handle]
    close $handle
    set layers [dict create]
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * $grid}] [expr {$y1 * $grid}] \
                [expr {$x2 * $grid}] [expr {$y2 * $grid}]]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set layers fixed_bbox [list [list [expr {$x1 * $grid}] [expr {$y1 * $grid}] \
                [expr {$x2 * $grid}] [expr {$y2 * $grid}]]]
        }
    }
    return $layers
}

proc route::layer_rects {layers names} {
    set result {}
    foreach name $names {
        if {[dict exists $layers $name]} {
            lappend result {*}[dict get $layers $name]
        }
    }
    return $result
}

proc route::centre {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Draw one kit device into its own cell and note where its terminals are
proc route::device {name kind params} {
    variable magdir
    load $name -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    save $name
    set layers [mag_rects $magdir/$name.mag]

    # Bounding box without the checkpaint halo
    set xs {}
    set ys {}
    dict for {layer rects} $layers {
        if {$layer in {checkpaint fixed_bbox properties}} continue
        foreach r $rects {
            lassign $r x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    set bbox [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    set info [dict create name $name bbox $bbox]

    # Diffusion contacts, one for each strip, left to right
    set strips {}
    foreach r [layer_rects $layers {ndiffc pdiffc}] {
        lappend strips [list {*}[centre $r] {*}$r]
    }
    dict set info strips [lsort -real -index 0 $strips]

    # Top gate contacts
    set gates {}
    set ymid [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    foreach r [layer_rects $layers {polycont}] {
        lassign [centre $r] gx gy
        if {$gy > $ymid - 0.5} {
            lappend gates [list $gx $gy {*}$r]
        }
    }
    dict set info gates [lsort -real -index 0 $gates]

    # Guard ring corner on its lower left
    set ring [layer_rects $layers {psubdiffcont nsubdiffcont}]
    if {[llength $ring] > 0} {
        set left [lindex [lsort -real -index 0 $ring] 0]
        set bottom [lindex [lsort -real -index 1 $ring] 0]
        set rx [lindex [centre $left] 0]
        set ry [lindex [centre $bottom] 1]
        dict set info ring [list $rx $ry]
    }

    # Resistor end contacts
    set ends {}
    foreach r [layer_rects $layers {xpolycontact}] {
        lappend ends [centre $r]
    }
    dict set info ends [lsort -real -index 1 $ends]
    return $info
}

# Place a device cell with its origin at x y
proc route::place {name x y} {
    set xa [snap $x]
    set ya [snap $y]
    box ${xa}um ${ya}um ${xa}um ${ya}um
    getcell $name child 0 0
}

# Terminals are {net x y layer direction}, direction up or down
namespace eval route {
    variable rows {}
}

proc route::add_row {items terminals height bottom_offset} {
    variable rows
    lappend rows [dict create items $items terminals $terminals \
        height $height bottom $bottom_offset]
}

# Order the nets of one channel so that no two stubs of different nets cross
proc route::order_tracks {below above} {
    variable stub_clear
    set nets {}
    foreach t [concat $below $above] {
        set net [lindex $t 0]
        if {$net ni $nets} {lappend nets $net}
    }
    set edges [dict create]
    foreach net $nets {dict set edges $net {}}
    foreach a $below {
        lassign $a net_a xa
        foreach b $above {
            lassign $b net_b xb
            if {$net_a eq $net_b} continue
            if {abs($xa - $xb) < $stub_clear} {
                set list [dict get $edges $net_a]
                if {$net_b ni $list} {dict lappend edges $net_a $net_b}
            }
        }
    }

    # Sort so that every net lies below the nets it must pass under
    set indegree [dict create]
    foreach net $nets {dict set indegree $net 0}
    dict for {net targets} $edges {
        foreach target $targets {dict incr indegree $target}
    }
    set order {}
    set ready {}
    foreach net $nets {
        if {[dict get $indegree $net] == 0} {lappend ready $net}
    }
    while {[llength $ready] > 0} {
        set net [lindex $ready 0]
        set ready [lrange $ready 1 end]
        lappend order $net
        foreach target [dict get $edges $net] {
            dict incr indegree $target -1
            if {[dict get $indegree $target] == 0} {lappend ready $target}
        }
    }
    if {[llength $order] != [llength $nets]} {
        set left {}
        foreach net $nets {
            if {$net ni $order} {lappend left $net}
        }
        error "channel has crossing stubs that no track order resolves: $left"
    }
    return $order
}

# Stack rows and channels, then draw stubs, tracks and spines
proc route::build {} {
    variable rows
    variable track_pitch
    variable spine_pitch
    set row_count [llength $rows]

    # Collect the stubs that enter each channel
    set channels {}
    for {set c 0} {$c <= $row_count} {incr c} {
        set below {}
        set above {}
        if {$c > 0} {
            foreach t [dict get [lindex $rows [expr {$c - 1}]] terminals] {
                if {[lindex $t 4] eq "up"} {lappend below $t}
            }
        }
        if {$c < $row_count} {
            foreach t [dict get [lindex $rows $c] terminals] {
                if {[lindex $t 4] eq "down"} {lappend above $t}
            }
        }
        set order [order_tracks $below $above]
        puts "route: channel $c has [llength $order] tracks"
        lappend channels [dict create below $below above $above \
            order $order]
    }

    # Give every channel and row its height
    set y 0.0
    set row_base {}
    set track_y [dict create]
    for {set c 0} {$c <= $row_count} {incr c} {
        set order [dict get [lindex $channels $c] order]
        set y [expr {$y + 0.6}]
        foreach net $order {
            dict set track_y $c $net $y
            set y [expr {$y + $track_pitch}]
        }
        set y [expr {$y - $track_pitch + 0.6}]
        if {$c < $row_count} {
            set row [lindex $rows $c]
            lappend row_base $y
            set y [expr {$y + [dict get $row height]}]
        }
    }
    set top $y

    # Place the row contents
    for {set r 0} {$r < $row_count} {incr r} {
        set row [lindex $rows $r]
        set base [expr {[lindex $row_base $r] + [dict get $row bottom]}]
        foreach item [dict get $row items] {
            lassign $item kind name x y
            if {$kind eq "cell"} {
                place $name $x [expr {$base + $y}]
            } else {
                uplevel #0 [linsert $name end $x [expr {$base + $y}]]
            }
        }
    }

    # Draw stubs from terminals to tracks
    set extent [dict create]
    set via_x [dict create]
    set xmin 1e9
    set xmax -1e9
    for {set r 0} {$r < $row_count} {incr r} {
        set row [lindex $rows $r]
        set base [expr {[lindex $row_base $r] + [dict get $row bottom]}]
        foreach t [dict get $row terminals] {
            lassign $t net x ty layer direction
            set ty [expr {$base + $ty}]
            set c [expr {$direction eq "up" ? $r + 1 : $r}]
            set yt [dict get $track_y $c $net]
            switch $layer {
                li {mcon $x $ty; via1 $x $ty}
                m1 {via1 $x $ty}
            }
            rect m2 [expr {$x - 0.13}] $ty [expr {$x + 0.13}] $yt

            # Share one via where stubs of a net land close together
            set near ""
            if {[dict exists $via_x "$c $net"]} {
                foreach vx [dict get $via_x "$c $net"] {
                    if {abs($vx - $x) < 0.5} {set near $vx}
                }
            }
            if {$near eq ""} {
                via2 $x $yt
                dict lappend via_x "$c $net" $x
            } else {
                rect m2 [expr {min($x, $near) - 0.14}] [expr {$yt - 0.19}] [expr {max($x, $near) + 0.14}] [expr {$yt + 0.19}]
            }
            dict lappend extent "$c $net" $x
            set xmin [expr {min($xmin, $x)}]
            set xmax [expr {max($xmax, $x)}]
        }
    }

    # Choose a spine for each net that uses more than one channel
    set channels_of [dict create]
    dict for {key xs} $extent {
        lassign $key c net
        dict lappend channels_of $net $c
    }
    set spines [dict create]
    set taken {}
    dict for {net used} $channels_of {
        if {[llength $used] < 2} continue
        set xs {}
        foreach c $used {lappend xs {*}[dict get $extent "$c $net"]}
        set want [expr {round(([tcl::mathop::+ {*}$xs] / [llength $xs] - $xmin) / $spine_pitch)}]
        set slot ""
        for {set step 0} {$slot eq ""} {incr step} {
            foreach candidate [list [expr {$want + $step}] [expr {$want - $step}]] {
                if {$candidate >= 0 && $candidate ni $taken} {
                    set slot $candidate
                    break
                }
            }
        }
        lappend taken $slot
        dict set spines $net [expr {$xmin + $slot * $spine_pitch}]
    }

    # Draw tracks, spines and their vias
    set spine_span [dict create]
    set labels [dict create]
    dict for {key xs} $extent {
        lassign $key c net
        set yt [dict get $track_y $c $net]
        if {[dict exists $spines $net]} {
            set sx [dict get $spines $net]
            lappend xs $sx
            via3 $sx $yt
            dict lappend spine_span $net $yt
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.4)}]
        rect m3 [expr {$x1 - 0.25}] [expr {$yt - 0.2}] [expr {$x2 + 0.25}] [expr {$yt + 0.2}]
        if {![dict exists $labels $net]} {
            dict set labels $net [list metal3 [expr {$x1 - 0.2}] $yt]
        }
    }
    dict for {net ys} $spine_span {
        set sx [dict get $spines $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        rect m4 [expr {$sx - 0.2}] [expr {$y1 - 0.2}] [expr {$sx + 0.2}] [expr {$y2 + 0.2}]
        dict set labels $net [list metal4 $sx [expr {$y1 - 0.19}]]
    }
    return [dict create top $top labels $labels track_y $track_y extent $extent \
        xmin $xmin xmax $xmax]
}
