#!/usr/bin/env tclsh
# Area model against Magic over the sizing grid

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require iss

foreach {name value} {PDK_ROOT /opt/pdk PDK sky130A} {
    if {![info exists env($name)] || $env($name) eq ""} {
        set env($name) $value
    }
}

set base [file join $root design csa params.tcl]
set scratch [file join $root build draw_grid]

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
        set pattern "^set $name (?:\[-0-9.\]+|row|sink)(\[ \t\]*(;#\[^\n\]*)?)$"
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

# List the grid points: each value alone, then the extremes together
set today [sizes_of $base]
set points {}
foreach fingers {2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {
    lappend points m1_nf$fingers [m1 $fingers [dict get $today M1_L]]
}
foreach length {0.5 1 2} {
    lappend points m1_l$length [m1 [dict get $today M1_NF] $length]
}
foreach length {1 2 4 8} {
    lappend points sink_l$length [sink $length [dict get $today M3_M]]
}
foreach units {3 4 5 6 7 8} {
    lappend points sink_m$units [sink [dict get $today M3_L] $units]
}
foreach units {1 2} {
    lappend points m4_m$units [list M4_M $units]
}
lappend points m2_8_2 {M2_W 8.0 M2_L 0.5 M2_NF 2} m2_4_1 {M2_W 4.0 M2_L 0.5 M2_NF 1}
foreach count {0 1 2} {
    foreach width {5 10} {
        foreach length {10 20} {
            lappend points mc_row_${count}_${width}_$length \
                [list MC_PLACE row MC_M $count MC_W $width MC_L $length]
        }
    }
}
foreach count {1 2 3 4} {
    foreach length {4 8} {
        lappend points mc_sink_${count}_$length \
            [list MC_PLACE sink MC_M $count MC_W [dict get $today M3_W] MC_L $length]
    }
}
foreach side {2.8 2.9 3.0 3.05 3.1 3.2 3.3 3.4} {
    lappend points cf_$side [list CF_SIDE $side]
}
set least [concat [m1 2 0.5] [sink 1 3] {M4_M 1 M2_W 4.0 M2_L 0.5 M2_NF 1 CF_SIDE 2.8}]
set most [concat [m1 16 2] [sink 8 8] {M4_M 2 M2_W 8.0 M2_L 0.5 M2_NF 2 CF_SIDE 3.4}]
lappend points \
    least_mc0 [concat $least {MC_PLACE row MC_M 0}] \
    least_sink [concat $least {MC_PLACE sink MC_M 1 MC_L 4} MC_W [dict get $today M3_W]] \
    most_row [concat $most {MC_PLACE row MC_M 2 MC_W 10 MC_L 20}] \
    most_sink [concat $most {MC_PLACE sink MC_M 4 MC_L 8} MC_W [dict get $today M3_W]] \
    wide_m1_short_sink [concat [m1 16 2] [sink 1 3] {M4_M 1 CF_SIDE 3.4}] \
    narrow_m1_long_sink [concat [m1 2 0.5] [sink 8 8] {M4_M 2 CF_SIDE 2.8}]

# Draw each point and hold the model against it
set text [read_text $base]
set count 0
set failed {}
set worst 0.0
set worst_name {}
set off_box {}
set missed {}
puts [format "%-22s %10s %10s %8s %8s" point model_um2 magic_um2 error_% ms_model]
foreach {name changes} $points {
    set work [file join $scratch $name]
    set file [file join $work sizes.tcl]
    write_text $file [override $text $changes]
    set sizes [sizes_of $file]

    if {[catch {iss::area::estimate $sizes} estimate]} {
        puts [format "%-22s model failed: %s" $name $estimate]
        set estimate {}
    }
    if {[catch {iss::area::magic $file $work} drawn]} {
        puts [format "%-22s FAILED TO DRAW: %s" $name [lindex [split $drawn \n] 0]]
        lappend failed $name
        continue
    }
    incr count

    # Check that the GDS box is Magic's box grown by 0.165 um
    if {![regexp {csa bbox_um = (\S+) (\S+) (\S+) (\S+)} [read_text [file join $work magic.log]] \
            -> x0 y0 x1 y1]} {
        puts [format "%-22s Magic reported no box" $name]
        lappend failed $name
        continue
    }
    set gds [iss::area::gds_box [file join $work csa.gds]]
    foreach edge [list [expr {$x0 - 0.165}] [expr {$y0 - 0.165}] [expr {$x1 + 0.165}] [expr {$y1 + 0.165}]] \
            gds_edge $gds {
        if {abs($edge - $gds_edge) > 0.001} {
            lappend off_box $name
            break
        }
    }

    if {$estimate eq {}} {
        puts [format "%-22s %10s %10.1f" $name - $drawn]
        lappend failed $name
        continue
    }
    set model [dict get $estimate area]
    set error [expr {100.0 * ($model - $drawn) / $drawn}]
    set speed [lindex [time {iss::area::estimate $sizes} 20] 0]
    puts [format "%-22s %10.1f %10.1f %8.3f %8.3f" $name $model $drawn $error [expr {$speed / 1000.0}]]
    if {abs($error) >= abs($worst)} {
        set worst $error
        set worst_name $name
    }
    if {![iss::area::agrees $model $drawn]} {
        lappend missed $name
    }
}

puts [format "draw_grid: %d drawn, worst model error %.3f%% (%s), %d failed to draw or to model%s" \
    $count $worst $worst_name [llength $failed] \
    [expr {[llength $failed] ? ": [join $failed {, }]" : ""}]]
if {[llength $off_box]} {
    puts "draw_grid: the GDS box is not Magic's box grown by 0.165 um for [join $off_box {, }]"
}
if {[llength $missed]} {
    puts "draw_grid: the model misses Magic by more than [expr {100.0 * $iss::area::tolerance}]% at [join $missed {, }]"
}
exit [expr {[llength $failed] || [llength $off_box] || [llength $missed]}]
