#!/usr/bin/env tclsh
# Floor plan against Magic and signoff over the sizing grid and the placement choices

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require iss

iss::kit::environment

set base [file join $root design csa params.tcl]
set scratch [file join $root build draw_grid]
set jobs [expr {max(1, [lindex [exec nproc] 0] / 2)}]

proc read_text {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Evaluate a params file into a dict of every variable
proc sizes_of {file} {
    set interpreter [interp create -safe]
    interp eval $interpreter [read_text $file]
    set values {}
    foreach name [interp eval $interpreter {info vars}] {
        if {[interp eval $interpreter [list array exists $name]]} continue
        dict set values $name [interp eval $interpreter [list set $name]]
    }
    interp delete $interpreter
    return $values
}

# Replace the literal value of each named size
# A size that params.tcl already derives from another (MB2_L from MB1_L,
# for example) is left to follow it.
proc override {text changes} {
    foreach {name value} $changes {
        set pattern "^set $name (?:\[-0-9.\]+|\[a-z\]+)(\[ \t\]*(;#\[^\n\]*)?)$"
        set count [regsub -line $pattern $text "set $name $value\\1" text]
        if {$count == 0 && $name ni {MB2_L MB6_L DN1_L}} {
            error "params.tcl has no literal line for $name"
        }
    }
    return $text
}

# Sizes of one grid point: M1 by fingers of 2 um, the sink with its reference
proc m1 {fingers length} {
    return [list M1_NF $fingers M1_W [expr {2.0 * $fingers}] M1_L $length]
}
proc sink {length units} {
    return [list M3_L $length MB1_L $length MB2_L $length MB6_L $length DN1_L $length M3_M $units]
}

# List the points: each value of the grid alone, every MC of the fine grid,
# the placement choices at their extremes, then extremes together. A point
# without a placement takes the one that the sizer would pick.
set today [sizes_of $base]
set points [list today {}]
foreach fingers {2 4 6 8 10 12 14 16} {
    lappend points m1_nf$fingers [m1 $fingers [dict get $today M1_L]]
}
foreach length {0.5 1 2} {
    lappend points m1_l$length [m1 [dict get $today M1_NF] $length]
}
foreach length {1 2 4 8} {
    lappend points sink_l$length [sink $length [dict get $today M3_M]]
}
foreach units {4 6 8} {
    lappend points sink_m$units [sink [dict get $today M3_L] $units]
}
foreach value [dict get $iss::size::fine MC] {
    lappend points mc_[string map {: _} $value] [iss::size::mc_sizes $value]
}
foreach side {2.8 3.0 3.2 3.4} {
    lappend points cf_$side [list CF_SIDE $side]
}
set choices [floorplan::choices $today]
set widths [lsort -integer -unique [lmap choice $choices {dict get $choice FP_WIDTH}]]
foreach width [list [lindex $widths 0] [lindex $widths end]] {
    foreach fold {no yes} {
        foreach order {flow size height} {
            lappend points choice_${width}_${fold}_$order [list FP_WIDTH $width FP_FOLD $fold FP_ORDER $order]
        }
    }
}
set least [concat [m1 2 0.5] [sink 1 4] {CF_SIDE 2.8}]
set most [concat [m1 16 2] [sink 8 8] {CF_SIDE 3.4}]
lappend points \
    least_mc0 [concat $least [iss::size::mc_sizes none]] \
    least_fill [concat $least [iss::size::mc_sizes fill:4:8:mim]] \
    most_row [concat $most [iss::size::mc_sizes row:3:10:20:mim]] \
    most_fill [concat $most [iss::size::mc_sizes fill:4:8]] \
    wide_m1_short_sink [concat [m1 16 2] [sink 1 4] {CF_SIDE 3.4}] \
    narrow_m1_long_sink [concat [m1 2 0.5] [sink 8 8] {CF_SIDE 2.8}]

# Write each point's sizes, with a placement, into a copy of the project
set text [read_text $base]
set planned {}
set refused {}
puts "draw_grid: [expr {[llength $points] / 2}] points, $jobs at a time"
foreach {name changes} $points {
    set work [file join $scratch $name]
    file delete -force $work
    set sizes [sizes_of [apply {{file text} {write_text $file $text; return $file}} \
        [file join $scratch $name.tcl] [override $text $changes]]]
    if {![dict exists $changes FP_WIDTH]} {
        if {[catch {iss::area::place $sizes} placed]} {
            puts [format "%-26s no placement routes: %s" $name $placed]
            lappend refused $name
            continue
        }
        set changes [concat $changes [dict get $placed choice]]
        set sizes [dict merge $sizes [dict get $placed choice]]
    }
    if {[catch {floorplan::plan $sizes} plan]} {
        puts [format "%-26s refused by the placer: %s" $name $plan]
        lappend refused $name
        continue
    }
    file mkdir $work
    foreach item {Makefile design benches signoff} {
        file copy $item $work
    }
    write_text [file join $work design csa params.tcl] [override $text $changes]
    dict set planned $name [list [lmap n [dict get $plan box] {expr {$n / 200.0}}] \
        [lmap n [dict get $plan gds_box] {expr {$n / 200.0}}] [dict get $changes]]
}

# Build and judge each copy: make, then signoff's drc and lvs
set queue [dict keys $planned]
set running {}
set started [clock seconds]
while {[llength $queue] || [llength $running]} {
    while {[llength $queue] && [llength $running] < $jobs} {
        set queue [lassign $queue name]
        set work [file join $scratch $name]
        exec sh -c "cd '$work' && make netlist layout > make.log 2>&1 \
            && signoff run signoff/csa.toml --only drc,lvs > signoff.log 2>&1; echo \$? > status" &
        lappend running $name
    }
    after 500
    set still {}
    foreach name $running {
        if {![file exists [file join $scratch $name status]]} {lappend still $name}
    }
    set running $still
}

# Hold each drawing to its floor plan and to signoff
set count 0
set failed {}
set off {}
puts [format "%-26s %10s %10s %8s  %s" point plan_um2 gds_um2 error_% signoff]
foreach name [dict keys $planned] {
    lassign [dict get $planned $name] plan_box plan_gds
    set work [file join $scratch $name]
    set gds [file join $work build layout csa.gds]
    set log [file join $work make.log]
    if {![file exists $gds] || ![regexp {csa bbox_um = (\S+) (\S+) (\S+) (\S+)} [read_text $log] -> x0 y0 x1 y1]} {
        puts [format "%-26s FAILED TO DRAW, see %s" $name $log]
        lappend failed $name
        continue
    }
    incr count
    set box [iss::area::gds_box $gds]
    lassign $box g0 g1 g2 g3
    lassign $plan_gds p0 p1 p2 p3
    set model [expr {($p2 - $p0) * ($p3 - $p1)}]
    set drawn [expr {($g2 - $g0) * ($g3 - $g1)}]
    set error [expr {100.0 * ($model - $drawn) / $drawn}]
    set verdict [lindex [split [string trim [read_text [file join $work signoff.log]]] \n] end]
    puts [format "%-26s %10.1f %10.1f %8.3f  %s" $name $model $drawn $error $verdict]

    # the pins reach the west, south and north edges, and the east keeps
    # the hvi margin past Magic's box
    foreach edge [list $x0 $y0 [expr {$x1 + 0.165}] $y1] drawn_edge $box planned_edge $plan_gds {
        if {abs($edge - $drawn_edge) > 0.001 || abs($drawn_edge - $planned_edge) > 0.001} {
            lappend off $name
            break
        }
    }
    if {![string match "SIGNOFF PARTIAL*" $verdict] || [regexp {FAIL} [read_text [file join $work signoff.log]]]} {
        lappend failed $name
    }
}

puts [format "draw_grid: %d drawn in %d s, %d refused by the placer, %d failed to draw or in drc or lvs%s" \
    $count [expr {[clock seconds] - $started}] [llength $refused] [llength $failed] \
    [expr {[llength $failed] ? ": [join $failed {, }]" : ""}]]
if {[llength $refused]} {
    puts "draw_grid: refused, so never picked: [join $refused {, }]"
}
if {[llength $off]} {
    puts "draw_grid: the GDS box is not the floor plan's, or its edges are not Magic's box with the pins and the east margin, for [join $off {, }]"
}
exit [expr {[llength $failed] || [llength $off]}]
