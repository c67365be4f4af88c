# ENC sweep of iss size csa

namespace eval iss::sweep {
    variable pads {100f 400f}
    variable padRows {100f enc_100f 400f enc_400f}

    # options of iss size csa that every run takes as given
    variable passed {-cd -tp -spec -minimise -evals -fits -tables -extraction -signed -corrections -derived -locked}

    # words of each run ahead of its options, which the tests replace with a stand-in
    variable sizer [list [info nameofexecutable] \
        [file join [file dirname [file dirname $iss::home]] bin iss] size csa]

    variable state
}

proc iss::sweep::command {options} {
    variable pads
    variable padRows
    variable passed

    foreach name [concat $passed -work -sweep-enc -sweep-out] {
        if {![dict exists $options $name]} {
            iss::fail "the sweep has no $name among the options of iss size csa"
        }
    }
    if {[dict exists $options -enc] && [dict get $options -enc] ne "none"} {
        iss::fail "-enc [dict get $options -enc] and -sweep-enc cannot be given together"
    }

    # hold every target to the ENC limits of the spec file
    set spec [iss::spec::read [dict get $options -spec]]
    set limits {}
    foreach pad $pads {
        lappend limits [dict get [iss::spec::find_row $spec [dict get $padRows $pad]] max]
    }
    set targets [targets [dict get $options -sweep-enc] [tcl::mathfunc::min {*}$limits]]

    # build one run per pad and target
    set jobs {}
    foreach pad $pads {
        foreach target $targets {
            lappend jobs [list $pad $target {*}[child $options $pad $target]]
        }
    }
    set jobCount [iss::cores]
    puts "sweep: [llength $jobs] model-only runs of iss size csa, $jobCount at a time"
    flush stdout
    set outcomes [run $jobs $jobCount]

    # stop on any run that failed for another reason than the spec
    set failures {}
    foreach job $jobs {
        lassign $job pad target
        if {![dict exists $outcomes $pad,$target]} continue
        set outcome [dict get $outcomes $pad,$target]
        if {[dict get $outcome kind] eq "failed"} {
            lappend failures "$pad at $target e-: [dict get $outcome message]"
        }
    }
    if {[llength $failures]} {
        iss::fail "[llength $failures] of [llength $jobs] sweep runs failed, and [expr {[llength $jobs] - [dict size $outcomes]}]\
            were not started\n[join $failures \n]"
    }

    # take the least area at each target of each pad
    set rows {}
    foreach pad $pads {
        set results {}
        foreach target $targets {
            set outcome [dict get $outcomes $pad,$target]
            if {[dict get $outcome kind] eq "met"} {
                lappend results [list $target [dict get $outcome area] [dict get $outcome point]]
            } else {
                lappend results [list $target {} [dict get $outcome message]]
            }
        }
        foreach entry [curve $results] {
            lassign $entry target area point from
            set enc {}
            if {$area ne ""} {
                set enc [dict get $outcomes $pad,$from enc]
            }
            lappend rows [list $pad $target $area $enc $from $point]
        }
    }
    write_csv [dict get $options -sweep-out] $targets $rows
    print $rows
    puts "wrote [dict get $options -sweep-out]"
}

# Check the targets of -sweep-enc: positive numbers of e- rms, none
# twice, none above the spec's limit
proc iss::sweep::targets {text limit} {
    if {[catch {llength $text} count] || $count == 0} {
        iss::fail "-sweep-enc wants a list of ENC targets in e- rms, not '$text'"
    }
    set seen {}
    foreach target $text {
        if {![iss::spec::finite $target] || $target <= 0} {
            iss::fail "-sweep-enc target '$target' is not a positive number of e- rms"
        }
        if {$target > $limit} {
            iss::fail "-sweep-enc target $target is looser than the spec's limit of $limit e- rms"
        }
        foreach earlier $seen {
            if {$earlier == $target} {
                iss::fail "-sweep-enc gives the target $target twice"
            }
        }
        lappend seen $target
    }
    return $seen
}

# Folder and command of the run at one pad and target
proc iss::sweep::child {options pad target} {
    variable passed
    variable sizer
    set folder [file join [dict get $options -work] sweep ${pad}_$target]
    set command $sizer
    foreach name $passed {
        lappend command $name [dict get $options $name]
    }
    lappend command -enc $target -enc-at $pad -rounds 0 -extract 0 -draw no \
        -out [file join $folder params.tcl] -work $folder
    return [list $folder $command]
}

# Run the jobs, at most LIMIT at a time, until one fails. Each job is a
# pad, a target, a folder and a command. Returns a dict from pad,target to
# the outcome of every run that was started.
proc iss::sweep::run {jobs limit} {
    variable state
    if {![string is integer -strict $limit] || $limit < 1} {
        iss::fail "the sweep wants a whole number of runs at a time, not '$limit'"
    }
    array unset state
    set state(queue) $jobs
    set state(running) 0
    set state(ended) 0
    set state(total) [llength $jobs]
    set state(outcomes) {}
    while {[llength $state(queue)] || $state(running)} {
        while {[llength $state(queue)] && $state(running) < $limit} {
            set state(queue) [lassign $state(queue) job]
            start {*}$job
        }
        if {$state(running)} {
            vwait iss::sweep::state(ended)
        }
    }
    return $state(outcomes)
}

proc iss::sweep::start {pad target folder command} {
    variable state
    set key $pad,$target
    set state(output,$key) ""
    set state(start,$key) [clock milliseconds]

    # remove the record of an earlier sweep, so that a run that ends
    # without writing one cannot pass it off as its own
    file mkdir $folder
    file delete [file join $folder pick.txt]

    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        finish $pad $target $folder 127 "cannot start the run: $channel"
        return
    }
    fconfigure $channel -blocking 0 -translation auto
    fileevent $channel readable [list iss::sweep::read_output $pad $target $folder $channel]
    incr state(running)
}

proc iss::sweep::read_output {pad target folder channel} {
    variable state
    set key $pad,$target
    append state(output,$key) [read $channel]
    if {![eof $channel]} {
        return
    }

    lassign [iss::close_child $channel] status message
    if {$message ne ""} {append state(output,$key) "\n$message"}
    incr state(running) -1
    finish $pad $target $folder $status $state(output,$key)
}

# Judge one run that ended and print its line
proc iss::sweep::finish {pad target folder status output} {
    variable state
    set key $pad,$target
    set lines [split [string trimright $output] \n]
    set refusal [lsearch -inline -regexp $lines {^iss: no candidate meets the spec}]
    if {$status eq "0"} {
        if {[catch {collect $folder $pad} outcome]} {
            set outcome [dict create kind failed message $outcome]
        } elseif {[dict get $outcome enc] > $target} {
            set outcome [dict create kind failed message [format \
                "its pick predicts %.1f e- at %s, above its target" [dict get $outcome enc] $pad]]
        } else {
            dict set outcome kind met
        }
    } elseif {$refusal ne ""} {
        set outcome [dict create kind none message [string range $refusal 5 end]]
    } else {
        set outcome [dict create kind failed message "exit $status\n$output"]
    }
    dict set state(outcomes) $key $outcome
    incr state(ended)

    # start no further run once one has failed
    if {[dict get $outcome kind] eq "failed"} {
        set state(queue) {}
    }

    set seconds [format %.1f [expr {([clock milliseconds] - $state(start,$key)) / 1000.0}]]
    switch -- [dict get $outcome kind] {
        met {set verdict [format "%.1f um^2" [dict get $outcome area]]}
        none {set verdict none}
        failed {set verdict [expr {$status eq "0" ? "FAILED" : "FAILED (exit $status)"}]}
    }
    puts "  \[$state(ended)/$state(total)\] $pad at $target e-: $verdict in $seconds s"
    flush stdout
    unset state(output,$key)
}

# Read a run's pick.txt: dict of the model area, the point and the worst
# predicted ENC over the corners at the pad
proc iss::sweep::collect {folder pad} {
    variable padRows
    if {![dict exists $padRows $pad]} {
        iss::fail "no ENC row for the pad '$pad' (known: [join [dict keys $padRows] {, }])"
    }
    set row [dict get $padRows $pad]
    set file [file join $folder pick.txt]
    set lines [iss::read_lines $file "no record at $file"]

    set area {}
    set point {}
    set worst {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            point {
                if {$point ne ""} {iss::fail "$file:$number: a second point line"}
                set point [string trim [string range [string trim $line] 5 end]]
                if {$point eq ""} {iss::fail "$file:$number: the point line is empty"}
            }
            row {
                lassign $words -> name where value slack
                if {$name ni [list area $row]} continue
                if {[llength $words] != 5 || ![iss::spec::finite $value] || $value <= 0
                        || ![iss::spec::finite $slack]} {
                    iss::fail "$file:$number: '$line' is not 'row $name CORNER VALUE SLACK'"
                }
                if {$name eq "area"} {
                    if {$where ne "all"} {iss::fail "$file:$number: the area row is at '$where', not all"}
                    if {$area ne ""} {iss::fail "$file:$number: a second area row"}
                    set area $value
                } elseif {$worst eq "" || $value > $worst} {
                    set worst $value
                }
            }
        }
    }
    if {$area eq ""} {iss::fail "$file holds no row area"}
    if {$point eq ""} {iss::fail "$file holds no point line"}
    if {$worst eq ""} {iss::fail "$file holds no row $row"}
    return [dict create area $area point $point enc $worst]
}

# Least area at each target of one pad. RESULTS holds target, area (empty
# where no candidate met the target) and point. A pick that meets a
# tighter target meets every looser one, so each target takes the least
# area of its own and every tighter target, and keeps the target it came
# from. Returns target, area, point and source target, by target.
proc iss::sweep::curve {results} {
    set sorted {}
    foreach result $results {
        if {[llength $result] != 3} {
            iss::fail "sweep result '$result' is not target, area and point"
        }
        lassign $result target area point
        if {![iss::spec::finite $target] || $target <= 0} {
            iss::fail "sweep target '$target' is not a positive number"
        }
        if {$area ne "" && (![iss::spec::finite $area] || $area <= 0)} {
            iss::fail "area '$area' at the target $target is not a positive number"
        }
        lappend sorted $result
    }
    set sorted [lsort -real -index 0 $sorted]

    set curve {}
    set best {}
    foreach result $sorted {
        lassign $result target area point
        if {[llength $curve] && [lindex $curve end 0] == $target} {
            iss::fail "sweep target $target is given twice"
        }
        if {$area ne "" && ($best eq "" || $area <= [lindex $best 1])} {
            set best $result
        }
        if {$best eq ""} {
            lappend curve [list $target {} $point {}]
        } else {
            lappend curve [list $target [lindex $best 1] [lindex $best 2] [lindex $best 0]]
        }
    }
    return $curve
}

# Write the CSV of the sweep through a temporary file
proc iss::sweep::write_csv {file targets rows} {
    file mkdir [file dirname $file]
    set temporary $file.tmp
    set channel [open $temporary w]
    puts $channel "# Generated by iss size csa -sweep-enc {$targets}: least model area at each ENC target,\
        from the models with the committed extraction factors and corrections"
    puts $channel pad,target_e,area_um2,enc_model_e,from_target_e,point
    foreach row $rows {
        lassign $row pad target area enc from point
        if {$area eq ""} {
            puts $channel "$pad,$target,none,none,none,"
        } else {
            puts $channel [format "%s,%s,%.1f,%.1f,%s,%s" $pad $target $area $enc $from $point]
        }
    }
    close $channel
    file rename -force $temporary $file
}

# Print the rows of the sweep as a table
proc iss::sweep::print {rows} {
    puts [format "  %-5s %8s %10s %8s %6s  %s" pad target area ENC from point]
    puts [format "  %-5s %8s %10s %8s %6s" "" "e- rms" "um^2" "e- rms" "e- rms"]
    foreach row $rows {
        lassign $row pad target area enc from point
        if {$area eq ""} {
            puts [format "  %-5s %8s %10s %8s %6s  %s" $pad $target none none none $point]
        } else {
            puts [format "  %-5s %8s %10.1f %8.1f %6s  %s" $pad $target $area $enc $from $point]
        }
    }
}
