# Threshold gradient bench tests

set gradientDir [file normalize [file join build tests gradient]]
set gradientRuns {}

# Run the bench into its own folder: dict of status and output
proc gradient_bench {name args} {
    set folder [file join $::gradientDir $name]
    file delete -force $folder
    set command [list tclsh scripts/gradient_bench.tcl {*}$args \
        -out [file join $folder gradient.md] -work $folder]
    puts "  [join [lrange $command 1 end]]"
    return [run_command {*}$command]
}

# Run the bench once per name and return its figures
# The figures are a dict from mirror and arrangement (ms side, say) to a
# dict of the columns of figures.csv.
proc gradient_figures {name args} {
    if {[dict exists $::gradientRuns $name]} {
        return [dict get $::gradientRuns $name]
    }
    set run [gradient_bench $name {*}$args]
    if {[dict get $run status] != 0} {
        error "the bench failed: [dict get $run output]"
    }
    set lines [split [string trim [read_text [file join $::gradientDir $name figures.csv]]] \n]
    set columns [split [lindex $lines 0] ,]
    set figures {}
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach column $columns value [split $line ,] {
            dict set row $column $value
        }
        dict set figures [dict get $row mirror] [dict get $row arrangement] $row
    }
    foreach mirror {ms mo} {
        foreach arrangement {side centroid} {
            if {![dict exists $figures $mirror $arrangement]} {
                error "figures.csv of $name has no row for $mirror $arrangement"
            }
        }
    }
    dict set ::gradientRuns $name $figures
    return $figures
}

# Return one figure of a run
proc gradient_value {figures mirror arrangement column} {
    return [dict get $figures $mirror $arrangement $column]
}

# Expect a failed run whose message holds TEXT, with no Tcl stack trace
# The output also holds the bench's first progress line and the note that
# exec adds for a non-zero exit.
proc expect_plain_failure {run text} {
    set output [dict get $run output]
    set message [lsearch -inline -glob [split $output \n] "gradient_bench: *$text*"]
    puts "  exit [dict get $run status]: $message"
    expect {[dict get $run status] != 0} "the bench passed: $output"
    expect {$message ne ""} "the bench failed without '$text': $output"
    expect {![regexp {while executing|invoked from within} $output]} "the bench failed with a stack trace: $output"
}

# A factor of 2 or a swapped sense in the gate sources would miss by far more than 20%
case gradient_side_meets_hand {
    set figures [gradient_figures base]
    foreach mirror {ms mo} {
        set simulated [gradient_value $figures $mirror side gradient_error_pct]
        set hand [gradient_value $figures $mirror side hand_pct]
        puts [format "  %s side by side: simulated %+.4f%%, hand %+.4f%%" $mirror $simulated $hand]
        expect {$hand != 0} "$mirror: the hand estimate is zero"
        expect {$simulated * $hand > 0} "$mirror: simulated $simulated% and hand $hand% differ in sign"
        expect {abs($simulated - $hand) <= 0.2 * abs($hand)} \
            "$mirror: simulated $simulated% is more than 20% from the hand estimate $hand%"
    }
}

case gradient_centroid_cancels {
    set figures [gradient_figures base]
    foreach mirror {ms mo} {
        set side [gradient_value $figures $mirror side gradient_error_pct]
        set centroid [gradient_value $figures $mirror centroid gradient_error_pct]
        puts [format "  %s: side by side %+.4f%%, common centroid %+.6f%%" $mirror $side $centroid]
        expect {abs($centroid) < 0.02 * abs($side)} \
            "$mirror: the common-centroid error $centroid% is not under 2% of $side%"
    }
}

case gradient_reversed_side_flips {
    set forward [gradient_figures base]
    set reversed [gradient_figures reversed -reference first]
    foreach mirror {ms mo} {
        set before [gradient_value $forward $mirror side gradient_error_pct]
        set after [gradient_value $reversed $mirror side gradient_error_pct]
        puts [format "  %s: reference last %+.4f%%, reference first %+.4f%%" $mirror $before $after]
        expect {$before * $after < 0} "$mirror: reversing the order gives $after% after $before%"
    }
}

case gradient_doubles {
    set single [gradient_figures base]
    set double [gradient_figures double -gradient 0.1]
    foreach mirror {ms mo} {
        set one [gradient_value $single $mirror side gradient_error_pct]
        set two [gradient_value $double $mirror side gradient_error_pct]
        set ratio [expr {$two / $one}]
        puts [format "  %s: %+.4f%% at 0.05 mV/um, %+.4f%% at 0.1 mV/um, ratio %.3f" $mirror $one $two $ratio]
        expect {abs($ratio / 2.0 - 1) <= 0.05} "$mirror: doubling the gradient scales the error by $ratio"
    }
}

case gradient_fails_without_params {
    set run [gradient_bench missing -params [file join $::gradientDir nothing params.tcl]]
    expect_plain_failure $run "no params file"
}

case gradient_fails_on_garbled_params {
    set file [file join $::gradientDir garbled_input params.tcl]
    write_text $file "[read_text design/csa/params.tcl]\nset M1_W \[expr \{20 +\]\n"
    set run [gradient_bench garbled -params $file]
    expect_plain_failure $run "does not evaluate"
}

# The stand-in floor plan wraps the project's own and drops group MS from its result
case gradient_fails_without_group_ms {
    set file [file join $::gradientDir no_ms_input floorplan.tcl]
    write_text $file [string map [list @FLOORPLAN@ [file normalize design/csa/floorplan.tcl]] {
source {@FLOORPLAN@}
rename floorplan::plan floorplan::full_plan
proc floorplan::plan {sizes} {
    set plan [full_plan $sizes]
    set kept {}
    foreach device [dict get $plan devices] {
        if {[dict get $device group] ne "MS"} {lappend kept $device}
    }
    dict set plan devices $kept
    return $plan
}
}]
    set run [gradient_bench no_ms -floorplan $file]
    expect_plain_failure $run "no group MS"
}
