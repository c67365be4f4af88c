# ENC sweep tests

lappend auto_path [file join $root lib]
package require iss

set sweepDir [file normalize [file join build tests sweep]]

# Options of iss size csa for a sweep into a folder of its own
proc sweep_options {name targets} {
    set folder [file join $::sweepDir $name]
    return [dict create -cd 100f -tp 50n -spec specs/csa.yaml -minimise area -enc none -evals 10 \
        -fits build/finger/fits -tables build/finger/tables -extraction specs/csa_extraction.txt \
        -signed specs/csa_signed.txt \
        -corrections specs/csa_corrections.txt -derived lib/iss/params_derived.tcl \
        -locked {signoff/csa.limits.toml signoff/csa.toml} -out [file join $folder params.tcl] \
        -work [file join $folder work] -draw no -sweep-enc $targets \
        -sweep-out [file join $folder enc_area.csv]]
}

# Run the sweep with the stand-in sizer of tests/cases
proc sweep_stand_in {options} {
    set saved $iss::sweep::sizer
    set iss::sweep::sizer [list [info nameofexecutable] [file normalize tests/cases/sweep_sizer.tcl] size csa]
    file delete -force [file dirname [dict get $options -sweep-out]]
    try {
        return [iss::sweep::command $options]
    } finally {
        set iss::sweep::sizer $saved
    }
}

# Print a curve and check that its area never rises as the target loosens
proc sweep_expect_falling {curve} {
    set before {}
    foreach entry $curve {
        lassign $entry target area point from
        puts [format "    %6s e-: %8s um^2 from %s" $target [expr {$area eq "" ? "none" : $area}] \
            [expr {$from eq "" ? "none" : "$from e-"}]]
        if {$area eq ""} {
            expect {$before eq ""} "$target e- lost the pick of a tighter target"
            continue
        }
        if {$before ne ""} {
            expect {$area <= $before} "$area um^2 at $target e- rises above $before um^2"
        }
        set before $area
    }
}

# Targets, areas and source targets of a curve
proc sweep_summary {curve} {
    return [lmap entry $curve {list [lindex $entry 0] [lindex $entry 1] [lindex $entry 3]}]
}

case sweep_curve_never_rises_both_orders {
    # a looser target with a larger raw area than the tighter one
    set curve [iss::sweep::curve {{100 2500.0 a} {150 2600.0 b} {200 2300.0 c}}]
    sweep_expect_falling $curve
    expect {[sweep_summary $curve] eq {{100 2500.0 100} {150 2500.0 100} {200 2300.0 200}}} \
        "larger at the looser target: [sweep_summary $curve]"
    expect {[lindex $curve 1 2] eq "a"} "150 e- keeps the point [lindex $curve 1 2], not a"

    # and with a smaller one
    set curve [iss::sweep::curve {{100 2600.0 a} {150 2500.0 b} {200 2300.0 c}}]
    sweep_expect_falling $curve
    expect {[sweep_summary $curve] eq {{100 2600.0 100} {150 2500.0 150} {200 2300.0 200}}} \
        "smaller at the looser target: [sweep_summary $curve]"

    # an equal area keeps the target's own pick
    set curve [iss::sweep::curve {{100 2500.0 a} {150 2500.0 b}}]
    sweep_expect_falling $curve
    expect {[lindex $curve 1 3] == 150 && [lindex $curve 1 2] eq "b"} "an equal area came from [lindex $curve 1 3]"
}

case sweep_curve_same_for_any_order {
    set ordered {{80 3100.0 a} {100 2600.0 b} {150 2700.0 c} {200 2300.0 d} {300 2400.0 e}}
    set expected [iss::sweep::curve $ordered]
    sweep_expect_falling $expected
    foreach order {{4 3 2 1 0} {2 0 4 1 3} {1 4 0 3 2}} {
        set shuffled [lmap index $order {lindex $ordered $index}]
        set curve [iss::sweep::curve $shuffled]
        puts "    targets [lmap result $shuffled {lindex $result 0}]: [sweep_summary $curve]"
        expect {$curve eq $expected} "the order [lmap result $shuffled {lindex $result 0}] gave [sweep_summary $curve]"
    }

    # targets that sort as numbers, not as text
    set curve [iss::sweep::curve {{1.5e2 2400.0 c} {100 2500.0 b} {20 {} x} {90 2600.0 a}}]
    expect {[lmap entry $curve {lindex $entry 0}] eq {20 90 100 1.5e2}} \
        "targets sorted as [lmap entry $curve {lindex $entry 0}]"
}

case sweep_curve_infeasible_tight_target {
    set refusal "no candidate meets the spec in 10 evaluations"
    set curve [iss::sweep::curve [list [list 100 2500.0 a] [list 60 {} $refusal] [list 150 2400.0 b] [list 80 {} $refusal]]]
    sweep_expect_falling $curve
    expect {[sweep_summary $curve] eq {{60 {} {}} {80 {} {}} {100 2500.0 100} {150 2400.0 150}}} \
        "infeasible tight targets: [sweep_summary $curve]"
    expect {[lindex $curve 0 2] eq $refusal} "the infeasible target lost its message: [lindex $curve 0 2]"

    # a looser target that found nothing takes the tighter pick
    set curve [iss::sweep::curve [list [list 100 2500.0 a] [list 150 {} $refusal] [list 200 2300.0 c]]]
    sweep_expect_falling $curve
    expect {[sweep_summary $curve] eq {{100 2500.0 100} {150 2500.0 100} {200 2300.0 200}}} \
        "infeasible looser target: [sweep_summary $curve]"

    # garbled results fail
    foreach {label results pattern} {
        "a word for an area" {{100 big a}} "*area 'big'*"
        "a zero area" {{100 0 a}} "*area '0'*"
        "a word for a target" {{many 2500.0 a}} "*target 'many'*"
        "a target given twice" {{100 2500.0 a} {100.0 2400.0 b}} "*given twice*"
        "a result without a point" {{100 2500.0}} "*target, area and point*"
    } {
        expect_error $label {iss::sweep::curve $results} $pattern
    }
}

case sweep_collect_worst_enc_both_orders {
    set folder [file join $::sweepDir collect]
    file delete -force $folder

    # the committed record lists the worse corner first at 100 fF and second at 400 fF
    set record [read_text tests/cases/sweep_pick.txt]
    foreach {name text} [list forward $record reversed [join [lreverse [split [string trim $record] \n]] \n]\n] {
        write_text [file join $folder $name pick.txt] $text
        foreach {pad enc} {100f 121.7 400f 271.8} {
            set pick [iss::sweep::collect [file join $folder $name] $pad]
            puts "    $name, $pad: area [dict get $pick area] um^2, worst ENC [dict get $pick enc] e-"
            expect {[dict get $pick area] == 2210.4} "area [dict get $pick area] in the $name record"
            expect {[dict get $pick enc] == $enc} "worst ENC [dict get $pick enc] at $pad in the $name record, not $enc"
            expect {[dict get $pick point] eq "M1_L=1 M1_NF=6 UNIT_L=4 M3_M=5 M4_M=2 MC=row:1:10:20 CF_SIDE=2.95"} \
                "point '[dict get $pick point]'"
        }
    }

    # a missing file and garbled lines fail
    expect_error "a missing record" {iss::sweep::collect [file join $folder none] 100f} "no record at *"
    foreach {name from to pattern} {
        garbled {row area all 2210.4 0.7237} {row area all big 0.7237} "*pick.txt:7:*"
        short {row area all 2210.4 0.7237} {row area all 2210.4} "*pick.txt:7:*"
        noarea {row area all 2210.4 0.7237} {} "*holds no row area*"
        twice {row area all 2210.4 0.7237} "row area all 2210.4 0.7237\nrow area all 2300.0 0.7" "*second area row*"
        corner {row area all 2210.4 0.7237} {row area tt 2210.4 0.7237} "*not all*"
        enc {row enc_100f tt 104.2 0.2281} {row enc_100f tt high 0.2281} "*pick.txt:9:*"
        noenc {row enc_100f ss_hot 121.7 0.0985} {} "*"
        nopoint {point M1_L=1} {dot M1_L=1} "*holds no point line*"
    } {
        set text [string map [list $from $to] $record]
        if {$name eq "noenc"} {
            set text [regsub -all -line {^row enc_100f .*$} $record {}]
            set pattern "*holds no row enc_100f*"
        }
        write_text [file join $folder $name pick.txt] $text
        expect_error "a record with $name" {iss::sweep::collect [file join $folder $name] 100f} $pattern
    }
    expect_error "an unknown pad" {iss::sweep::collect [file join $folder forward] 200f} "*pad '200f'*"
}

case sweep_rejects_bad_targets {
    # just inside each limit
    foreach text {{300} {0.01} {100 200 300}} {
        expect {[iss::sweep::targets $text 300] eq $text} "the targets $text were refused"
        puts "    $text: accepted"
    }
    foreach {label text pattern} {
        "a zero target" {0} "*'0' is not a positive*"
        "a negative target" {150 -5} "*'-5' is not a positive*"
        "a word" {many} "*'many' is not a positive*"
        "a target above the limit" {350} "*350 is looser than the spec's limit of 300*"
        "a target just above the limit" {300.01} "*300.01 is looser*"
        "no target" {} "*list of ENC targets*"
        "an unclosed brace" "150 \{200" "*list of ENC targets*"
        "a target given twice" {150 150.0} "*150.0 twice*"
    } {
        expect_error $label {iss::sweep::targets $text 300} $pattern
    }

    # the sweep refuses them before any run
    foreach text {0 -5 many 350} {
        set options [sweep_options refuse $text]
        expect_error "-sweep-enc $text" {sweep_stand_in $options} "*-sweep-enc target*"
        expect {![file exists [dict get $options -work]]} "the sweep ran at -sweep-enc $text"
    }
    expect_error "-enc beside -sweep-enc" {sweep_stand_in [dict replace [sweep_options refuse 150] -enc 120]} \
        "*-enc 120 and -sweep-enc*"
}

case sweep_runs_with_stand_in {
    set options [sweep_options run {150 40 120 60}]
    sweep_stand_in $options
    set lines [split [string trim [read_text [dict get $options -sweep-out]]] \n]
    set expected {
        pad,target_e,area_um2,enc_model_e,from_target_e,point
        100f,40,none,none,none,
        100f,60,3333.3,51.0,60,M1_L=1 M1_NF=60 CF_SIDE=3.00
        100f,120,1666.7,102.0,120,M1_L=1 M1_NF=120 CF_SIDE=3.00
        100f,150,1666.7,102.0,120,M1_L=1 M1_NF=120 CF_SIDE=3.00
        400f,40,none,none,none,
        400f,60,8333.3,51.0,60,M1_L=1 M1_NF=60 CF_SIDE=3.00
        400f,120,4166.7,102.0,120,M1_L=1 M1_NF=120 CF_SIDE=3.00
        400f,150,3333.3,127.5,150,M1_L=1 M1_NF=150 CF_SIDE=3.00
    }
    expect {[string match "# Generated by iss size csa -sweep-enc {150 40 120 60}: least model area *" [lindex $lines 0]]} \
        "first line: [lindex $lines 0]"
    set index 0
    foreach line [split [string trim $expected] \n] {
        incr index
        set line [string trim $line]
        expect {[lindex $lines $index] eq $line} "line [expr {$index + 1}] is '[lindex $lines $index]', not '$line'"
    }
    expect {[llength $lines] == $index + 1} "[llength $lines] lines, not [expr {$index + 1}]"

    # the run at 400 fF and 60 e- had the options passed through
    set folder [file join [dict get $options -work] sweep 400f_60]
    set arguments [read_text [file join $folder arguments.txt]]
    puts "    400f_60: $arguments"
    set given [dict create {*}$arguments]
    foreach {name value} [list -cd 100f -tp 50n -spec specs/csa.yaml -minimise area -evals 10 \
            -corrections specs/csa_corrections.txt -locked {signoff/csa.limits.toml signoff/csa.toml} \
            -enc 60 -enc-at 400f -rounds 0 -extract 0 -draw no -out [file join $folder params.tcl] -work $folder] {
        expect {[dict exists $given $name] && [dict get $given $name] eq $value} "the run was not given $name $value"
    }
    foreach {name count} {-sweep-enc 0 -sweep-out 0 -enc 1 -work 1 -out 1} {
        set given [llength [lsearch -all -exact $arguments $name]]
        expect {$given == $count} "the run was given $name $given times"
    }
}

case sweep_stops_on_failed_run {
    foreach {label targets pattern} {
        "an internal error" {60 77} "*2 of 4 sweep runs failed, and 0 were not started*100f at 77 e-: exit 1*internal error*400f at 77 e-*"
        "no record" {88} "*no record at *100f_88*"
        "a pick above its target" {99} "*100f at 99 e-*e- at 100f, above its target*"
    } {
        set options [sweep_options stop $targets]
        expect_error $label {sweep_stand_in $options} $pattern
        expect {![file exists [dict get $options -sweep-out]]} "$label wrote [dict get $options -sweep-out]"
    }

    # one run at a time starts none after the first failure
    set options [sweep_options serial {77 60}]
    set saved $iss::sweep::sizer
    set iss::sweep::sizer [list [info nameofexecutable] [file normalize tests/cases/sweep_sizer.tcl] size csa]
    try {
        set jobs [lmap target {77 60} {list 100f $target {*}[iss::sweep::child $options 100f $target]}]
        set outcomes [iss::sweep::run $jobs 1]
    } finally {
        set iss::sweep::sizer $saved
    }
    puts "    one at a time: [dict keys $outcomes] ran"
    expect {[dict keys $outcomes] eq {100f,77} && [dict get $outcomes 100f,77 kind] eq "failed"} \
        "runs after the failure at 77 e-: [dict keys $outcomes]"
    expect_error "zero runs at a time" {iss::sweep::run $jobs 0} "*whole number of runs*"

    # a record left by an earlier sweep does not stand in for a missing one
    set options [sweep_options stale 88]
    set folder [file join [dict get $options -work] sweep 100f_88]
    write_text [file join $folder pick.txt] [read_text tests/cases/sweep_pick.txt]
    set saved $iss::sweep::sizer
    set iss::sweep::sizer [list [info nameofexecutable] [file normalize tests/cases/sweep_sizer.tcl] size csa]
    try {
        expect_error "a stale record" {iss::sweep::command $options} "*no record at *100f_88*"
    } finally {
        set iss::sweep::sizer $saved
    }
}

case sweep_plot_writes_png {
    set out [file join $::sweepDir plot]
    file delete -force $out
    set run [iss_run [list plot sweep -data tests/cases/enc_area.csv -marks tests/cases/enc_area_marks.csv -out $out]]
    puts [dict get $run output]
    expect {[dict get $run status] == 0} "plot sweep failed: [dict get $run output]"
    expect_png [file join $out enc_area.png]
    expect {![file exists [file join $out enc_area.dat]]} "the data file was left behind"

    # a sweep without rows draws the marks alone and says so
    set run [iss_run [list plot sweep -data tests/cases/enc_area_empty.csv -marks tests/cases/enc_area_marks.csv -out $out]]
    expect {[dict get $run status] == 0} "plot sweep of a sweep without rows failed: [dict get $run output]"
    expect {[string first "marks alone" [dict get $run output]] >= 0} "the plot did not say that it holds the marks alone"

    # the committed files
    set run [iss_run [list plot sweep -data doc/reports/enc_area.csv -marks doc/reports/enc_area_marks.csv -out $out]]
    expect {[dict get $run status] == 0} "plot sweep of the committed files failed: [dict get $run output]"
    expect_png [file join $out enc_area.png]
}

case sweep_plot_refuses_garbled {
    set folder [file join $::sweepDir garbled]
    file delete -force $folder
    set data [read_text tests/cases/enc_area.csv]
    set marks [read_text tests/cases/enc_area_marks.csv]
    set first "100f,120,2533.2,89.7,120,"
    foreach {name file text pattern} [list \
        word data [string map [list $first "100f,120,big,89.7,120,"] $data] {word.csv:5: area 'big'} \
        fields data [string map [list $first "100f,120,2533.2,120,"] $data] {fields.csv:5: 5 fields} \
        pad data [string map [list $first "200f,120,2533.2,89.7,120,"] $data] {pad.csv:5: unknown pad} \
        twice data "$data[lindex [split $data \n] 4]\n" {twice.csv:13: 100f at 120 e- is given twice} \
        rises data [string map [list "2204.8" "2604.8"] $data] {rises.csv:7: 2604.8 um\^2 at 300 e- rises} \
        source data [string map [list "2533.2,89.7,120," "2533.2,89.7,200,"] $data] {source.csv:5: .*looser target 200} \
        header data [string map [list "area_um2" "area"] $data] {header.csv:2: the header} \
        comment data [join [lrange [split $data \n] 1 end] \n] {comment.csv:1: the first line} \
        label marks [string map [list "hand-sized block,400f" ",400f"] $marks] {label.csv:4: the mark has no label} \
        enc marks [string map [list "99.7" "-99.7"] $marks] {enc.csv:3: ENC '-99.7'} \
        columns marks [string map [list "243.9," "243.9,x,"] $marks] {columns.csv:4: 5 fields}] {
        set path [file join $folder $name.csv]
        write_text $path $text
        if {$file eq "data"} {
            set run [iss_run [list plot sweep -data $path -marks tests/cases/enc_area_marks.csv -out $folder]]
        } else {
            set run [iss_run [list plot sweep -data tests/cases/enc_area.csv -marks $path -out $folder]]
        }
        expect_failure $run $pattern
    }

    # missing files
    expect_failure [iss_run [list plot sweep -data [file join $folder none.csv] -marks tests/cases/enc_area_marks.csv -out $folder]] \
        {no CSV at .*none.csv}
    expect_failure [iss_run [list plot sweep -data tests/cases/enc_area.csv -marks [file join $folder none.csv] -out $folder]] \
        {no CSV at .*none.csv}
    expect_failure [iss_run [list plot sweep -data tests/cases/enc_area.csv -out $folder]] {option -marks is required}
    expect {![file exists [file join $folder enc_area.png]]} "a garbled input left a plot"
}

# The ngspice runs set OMP_NUM_THREADS to 1, which nproc also honours
case sweep_cores_ignore_the_ngspice_thread_limit {
    set saved [expr {[info exists ::env(OMP_NUM_THREADS)] ? $::env(OMP_NUM_THREADS) : ""}]
    unset -nocomplain ::env(OMP_NUM_THREADS)
    set free [iss::cores]
    set ::env(OMP_NUM_THREADS) 1
    set limited [iss::cores]
    if {$saved eq ""} {unset ::env(OMP_NUM_THREADS)} else {set ::env(OMP_NUM_THREADS) $saved}
    puts "  cores: $free without OMP_NUM_THREADS, $limited with it at 1, nproc says [exec nproc --all] in all"
    expect {$limited == $free} "OMP_NUM_THREADS=1 cut the cores from $free to $limited"
}
