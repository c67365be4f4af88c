# iss plot

namespace eval iss::plot {}

proc iss::plot::command {arguments} {
    set arguments [lassign $arguments what]
    switch -- $what {
        tables {
            set options [iss::options $arguments {
                -dev {} -corner tt -temp 27 -tables build/tables -out build/plots
            }]
        }
        fits {
            set options [iss::options $arguments {
                -dev {} -corner tt -temp 27 -tables build/tables -fits build/fits -out build/plots
            }]
        }
        enc {
            set options [iss::options $arguments {
                -dev pfet_g5v0d10v5 -cd {} -tp {} -id {} -corner tt -temp 27 -cf 0 -ifb 0.1n
                -ileak 0 -excess none -sink none -tau 0 -fits build/fits -out build/plots
            }]
            return [enc $options]
        }
        sweep {
            set options [iss::options $arguments {-data {} -marks {} -out build/plots}]
            return [sweep $options]
        }
        default {
            iss::fail "unknown plot '$what' (known: tables, fits, enc, sweep)"
        }
    }
    set device [iss::kit::device [dict get $options -dev]]
    set corner [iss::kit::corner [dict get $options -corner]]
    set temperature [iss::kit::temperature [dict get $options -temp]]
    set name ${corner}_$temperature
    set table [iss::table::read [file join [dict get $options -tables] $device $name.csv]]
    set prefix [file join [dict get $options -out] ${device}_$name]
    if {$what eq "tables"} {
        tables $table $prefix
    } else {
        set fits [iss::fit::read [file join [dict get $options -fits] $device.json]]
        fits $table [iss::fit::pick $fits $corner $temperature] $prefix
    }
}

# Plot gm/ID against ID/W and Cgg/W against gm/ID, one curve per length.
# Points below the characterisation noise floor are left out, because
# leakage bends gm/ID there and folds the Cgg curve back on itself.
proc iss::plot::tables {table prefix} {
    set density [iss::table::index id_per_w]
    set efficiency [iss::table::index gm_over_id]
    set capacitance [iss::table::index cgg_per_w]
    lassign [blocks $table $prefix.dat [list apply {{density efficiency capacitance length row} {
        return "[lindex $row $density] [lindex $row $efficiency] [expr {[lindex $row $capacitance] * 1e15}]"
    }} $density $efficiency $capacitance]] data lengths title

    set curves1 {}
    set curves2 {}
    set index 0
    foreach length $lengths {
        lappend curves1 "'$data' index $index using 1:2 with lines title 'L = $length um'"
        lappend curves2 "'$data' index $index using 2:3 with lines title 'L = $length um'"
        incr index
    }
    set script [join [list \
        "set terminal pngcairo size 800,600 noenhanced" \
        "set grid" \
        "set key outside right" \
        "set output '$prefix\_gm_over_id.png'" \
        "set title '$title: gm/ID against ID/W'" \
        "set logscale x" \
        "set format x '%.0e'" \
        "set xlabel 'ID/W (A/um)'" \
        "set ylabel 'gm/ID (1/V)'" \
        "plot [join $curves1 {, }]" \
        "set output '$prefix\_cgg.png'" \
        "set title '$title: Cgg/W against gm/ID'" \
        "unset logscale x" \
        "set format x '%g'" \
        "set xlabel 'gm/ID (1/V)'" \
        "set ylabel 'Cgg/W (fF/um)'" \
        "plot [join $curves2 {, }]" \
        "unset output"] \n]
    gnuplot $script $data [list ${prefix}_gm_over_id.png ${prefix}_cgg.png]
}

# Plot gm/ID and Cgg/W of the table against IC as points, and the fit as
# lines, one colour per length
proc iss::plot::fits {table fit prefix} {
    set density [iss::table::index id_per_w]
    set efficiency [iss::table::index gm_over_id]
    set capacitance [iss::table::index cgg_per_w]

    # IC, then table and fit of both quantities
    lassign [blocks $table $prefix.fit.dat [list apply {{fit density efficiency capacitance length row} {
        set predicted [iss::fit::predict $fit $length [lindex $row $density]]
        return [format "%g %g %g %g %g" [dict get $predicted ic] \
            [lindex $row $efficiency] [dict get $predicted gm_over_id] \
            [expr {[lindex $row $capacitance] * 1e15}] [expr {[dict get $predicted cgg_per_w] * 1e15}]]
    }} $fit $density $efficiency $capacitance]] data lengths title

    set curves1 {}
    set curves2 {}
    set index 0
    foreach length $lengths {
        set colour "lc [expr {$index + 1}]"
        lappend curves1 "'$data' index $index using 1:2 with points pt 7 ps 0.4 $colour title 'table L = $length um'"
        lappend curves1 "'$data' index $index using 1:3 with lines lw 2 $colour title 'fit L = $length um'"
        lappend curves2 "'$data' index $index using 1:4 with points pt 7 ps 0.4 $colour title 'table L = $length um'"
        lappend curves2 "'$data' index $index using 1:5 with lines lw 2 $colour title 'fit L = $length um'"
        incr index
    }
    set script [join [list \
        "set terminal pngcairo size 900,600 noenhanced" \
        "set grid" \
        "set key outside right" \
        "set logscale x" \
        "set format x '%.0e'" \
        "set xlabel 'inversion coefficient IC'" \
        "set output '$prefix\_fit_gm.png'" \
        "set title '$title: gm/ID, table and EKV fit'" \
        "set ylabel 'gm/ID (1/V)'" \
        "plot [join $curves1 {, }]" \
        "set output '$prefix\_fit_cgg.png'" \
        "set title '$title: Cgg/W, table and EKV fit'" \
        "set ylabel 'Cgg/W (fF/um)'" \
        "plot [join $curves2 {, }]" \
        "unset output"] \n]
    gnuplot $script $data [list ${prefix}_fit_gm.png ${prefix}_fit_cgg.png]
}

# Plot ENC against width at every length of the fit, with the widths of
# the two textbook optima marked
proc iss::plot::enc {options} {
    lassign [iss::enc::setup $options] device fit design
    set name [dict get $fit corner]_[dict get $fit temp_c]
    set pad [format %g [expr {[dict get $design cd] * 1e15}]]f
    set png [file join [dict get $options -out] ${device}_${name}_enc_$pad.png]
    set data [file join [dict get $options -out] ${device}_${name}_enc_$pad.dat]
    file mkdir [dict get $options -out]

    # one block per length, then the white and the 1/f optima
    set channel [open $data w]
    set lengths {}
    set marks {white {} flicker {}}
    foreach entry [dict get $fit lengths] {
        set length [dict get $entry l_um]
        dict set design l_um $length
        lassign [iss::enc::width_range $fit $design] narrow wide
        set wide [expr {min($wide, 1000.0)}]
        if {$wide <= $narrow} continue
        lappend lengths $length
        puts $channel "# L = $length um"
        for {set step 0} {$step <= 60} {incr step} {
            set width [expr {$narrow * ($wide / $narrow) ** ($step / 60.0)}]
            puts $channel [format "%g %g" $width [dict get [iss::enc::evaluate $fit $design $width] enc]]
        }
        puts $channel "\n"
        dict for {kind row} [iss::enc::optima $fit $design] {
            if {[dict exists $row enc] && [dict get $row w_um] <= $wide} {
                dict lappend marks $kind [format "%g %g" [dict get $row w_um] [dict get $row enc]]
            }
        }
    }
    if {![llength $lengths]} {
        close $channel
        file delete $data
        iss::fail "no length of the fit has widths in the tables at [dict get $design id] A"
    }
    foreach kind {white flicker} {
        puts $channel "# optima $kind"
        puts $channel [join [concat [dict get $marks $kind] {{nan nan}}] \n]
        puts $channel "\n"
    }
    close $channel

    set curves {}
    set index 0
    foreach length $lengths {
        lappend curves "'$data' index $index using 1:2 with lines lw 2 title 'L = $length um'"
        incr index
    }
    lappend curves "'$data' index $index using 1:2 with points pt 7 ps 1.5 lc rgb 'black' title 'C_G = C_D/3'"
    lappend curves "'$data' index [expr {$index + 1}] using 1:2 with points pt 5 ps 1.5 lc rgb 'red' title 'C_G = C_D'"
    set script [join [list \
        "set terminal pngcairo size 900,600 noenhanced" \
        "set grid" \
        "set key outside right" \
        "set logscale xy" \
        "set xlabel 'W (um)'" \
        "set ylabel 'ENC (e- rms)'" \
        "set output '$png'" \
        [format "set title '%s %s %s C: ENC at C_D = %s, I_D = %g uA, T_p = %g ns'" $device \
            [dict get $fit corner] [dict get $fit temp_c] $pad [expr {[dict get $design id] * 1e6}] \
            [expr {[dict get $design tp] * 1e9}]] \
        "plot [join $curves {, }]" \
        "unset output"] \n]
    gnuplot $script $data [list $png]
}

# Plot the least model area against the ENC target, one curve per pad,
# with the marks of built blocks
proc iss::plot::sweep {options} {
    set dataFile [dict get $options -data]
    set marksFile [dict get $options -marks]
    set curves [sweep_data $dataFile]
    set marks [sweep_marks $marksFile]
    set out [dict get $options -out]
    file mkdir $out
    set png [file join $out enc_area.png]
    set data [file join $out enc_area.dat]

    # write one block per pad with a target met, then one per mark
    set channel [open $data w]
    set plots {}
    set index 0
    set colours {100f 1 400f 2}
    set unmet [lmap pad [dict keys $curves] {
        if {[llength [dict get $curves $pad]]} continue
        set pad
    }]
    dict for {pad points} $curves {
        if {![llength $points]} continue
        puts $channel "# $pad"
        puts $channel [join $points \n]
        puts $channel "\n"
        set colour "lc [dict get $colours $pad]"
        lappend plots "'$data' index $index using 1:2 with steps lw 2 $colour title '[pad_title $pad]'"
        lappend plots "'$data' index $index using 1:2 with points pt 7 ps 0.8 $colour notitle"
        incr index
    }
    if {![llength $plots]} {
        puts "  $dataFile: no target is met at any pad, so the plot holds the marks alone"
    } elseif {[llength $unmet]} {
        puts "  $dataFile: no target is met at [join $unmet { or }]"
    }
    set style 5
    foreach mark $marks {
        lassign $mark label pad enc area
        puts $channel "# $label, $pad"
        puts $channel "$enc $area\n\n"
        set title [string map {' ''} "$label, [pad_title $pad]"]
        lappend plots "'$data' index $index using 1:2 with points pt $style ps 2 lc [dict get $colours $pad] title '$title'"
        incr index
        incr style 2
    }
    close $channel
    if {![llength $plots]} {
        file delete $data
        iss::fail "nothing to plot: $dataFile meets no target and $marksFile holds no mark"
    }

    set script [join [list \
        "set terminal pngcairo size 900,600 noenhanced" \
        "set grid" \
        "set key outside right" \
        "set offsets graph 0.05, graph 0.05, graph 0.05, graph 0.05" \
        "set xlabel 'ENC target (e- rms)'" \
        "set ylabel 'least area (um^2)'" \
        "set output '$png'" \
        "set title 'Least model area of the CSA against the ENC target'" \
        "plot [join $plots {, }]" \
        "unset output"] \n]
    gnuplot $script $data [list $png]
}

proc iss::plot::pad_title {pad} {
    return "[string range $pad 0 end-1] fF"
}

# Read the CSV of the ENC sweep: dict from pad to its met targets as
# "target area" lines, by target
proc iss::plot::sweep_data {file} {
    set curves {100f {} 400f {}}
    set seen {}
    foreach entry [csv $file {pad target_e area_um2 enc_model_e from_target_e point}] {
        lassign $entry number pad target area enc from point
        set where "$file:$number"
        if {![dict exists $curves $pad]} {
            iss::fail "$where: unknown pad '$pad' (known: [join [dict keys $curves] {, }])"
        }
        if {![positive $target]} {
            iss::fail "$where: target '$target' is not a positive number"
        }
        if {[dict exists $seen $pad,$target]} {
            iss::fail "$where: $pad at $target e- is given twice"
        }
        dict set seen $pad,$target 1
        if {$area eq "none"} {
            if {$enc ne "none" || $from ne "none"} {
                iss::fail "$where: no area, but an ENC of '$enc' from the target '$from'"
            }
            continue
        }
        foreach {name value} [list area $area ENC $enc "source target" $from] {
            if {![positive $value]} {
                iss::fail "$where: $name '$value' is not a positive number"
            }
        }
        if {$from > $target} {
            iss::fail "$where: the pick at $target e- comes from the looser target $from e-"
        }
        dict lappend curves $pad [list $target $area $number]
    }

    # the least area never rises as the target loosens
    dict for {pad points} $curves {
        set points [lsort -real -index 0 $points]
        for {set index 1} {$index < [llength $points]} {incr index} {
            lassign [lindex $points $index] target area number
            set before [lindex $points [expr {$index - 1}]]
            if {$area > [lindex $before 1]} {
                iss::fail "$file:$number: $area um^2 at $target e- rises above [lindex $before 1] um^2 at [lindex $before 0] e-"
            }
        }
        dict set curves $pad [lmap point $points {lrange $point 0 1}]
    }
    return $curves
}

# Read the marks of built blocks: label, pad, ENC and area of each
proc iss::plot::sweep_marks {file} {
    set marks {}
    foreach entry [csv $file {label pad enc_e area_um2}] {
        lassign $entry number label pad enc area
        if {[string trim $label] eq ""} {
            iss::fail "$file:$number: the mark has no label"
        }
        if {$pad ni {100f 400f}} {
            iss::fail "$file:$number: unknown pad '$pad' (known: 100f, 400f)"
        }
        foreach {name value} [list ENC $enc area $area] {
            if {![positive $value]} {
                iss::fail "$file:$number: $name '$value' is not a positive number"
            }
        }
        lappend marks [list [string trim $label] $pad $enc $area]
    }
    return $marks
}

# Read a CSV of a comment line, a header of the given columns and rows
# of as many fields: each row as its line number and fields
proc iss::plot::csv {file columns} {
    if {![file isfile $file] || ![file readable $file]} {
        iss::fail "no CSV at $file"
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    if {[string index [lindex $lines 0] 0] ne "#"} {
        iss::fail "$file:1: the first line is not a comment naming its generator"
    }
    if {[string trim [lindex $lines 1]] ne [join $columns ,]} {
        iss::fail "$file:2: the header is '[lindex $lines 1]', not '[join $columns ,]'"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [split [string trimright $line \r] ,]
        if {[llength $fields] != [llength $columns]} {
            iss::fail "$file:$number: [llength $fields] fields for the [llength $columns] columns [join $columns ,]"
        }
        lappend rows [list $number {*}$fields]
    }
    return $rows
}

proc iss::plot::positive {value} {
    return [expr {[iss::spec::finite $value] && $value > 0}]
}

# Write one gnuplot data block per length, one line per point above the
# noise floor made by the command prefix LINE from the length and the row.
# Returns the data file, the lengths and a title.
proc iss::plot::blocks {table data line} {
    file mkdir [file dirname $data]
    set channel [open $data w]
    set density [iss::table::index id_per_w]
    set lengths [iss::table::lengths $table]
    foreach length $lengths {
        puts $channel "# L = $length um"
        foreach row [iss::table::rows_at $table $length] {
            if {[lindex $row $density] < $iss::characterise::noiseFloor} continue
            puts $channel [{*}$line $length $row]
        }
        puts $channel "\n"
    }
    close $channel
    set header [dict get $table header]
    return [list $data $lengths "[dict get $header device] [dict get $header corner] [dict get $header temp_c] C"]
}

# Run a gnuplot script, drop its data file and check every PNG it writes
proc iss::plot::gnuplot {script data pngs} {
    if {[auto_execok gnuplot] eq ""} {
        file delete $data
        iss::fail "gnuplot is not on the PATH"
    }
    set code [catch {exec gnuplot << $script 2>@1} message]
    file delete $data
    if {$code} {
        iss::fail "gnuplot failed: $message"
    }
    foreach png $pngs {
        if {![file exists $png] || ![file size $png]} {
            iss::fail "gnuplot wrote no $png"
        }
        puts "  wrote $png"
    }
}
