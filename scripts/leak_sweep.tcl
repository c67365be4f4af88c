#!/usr/bin/env tclsh
# Leakage sweep of the CSA

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require iss

iss::kit::environment

proc stop {message} {
    puts stderr "leak_sweep: $message"
    exit 1
}

# read the options
set usage "usage: tclsh scripts/leak_sweep.tcl ?-schematic? ?-out FILE?"
set schematic 0
set output [file join $root doc reports leak_sweep.csv]
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    switch -- $option {
        -schematic {set schematic 1}
        -out {
            if {![llength $arguments]} {stop "-out needs a file\n$usage"}
            set arguments [lassign $arguments output]
            set output [file normalize $output]
        }
        default {stop "unknown option '$option'\n$usage"}
    }
}
cd $root

set config signoff/csa.toml
set folder build/leak_sweep
set slots 3
set netlist [expr {$schematic ? "schematic" : "extracted"}]

# cases: bench, charge, and the column that each printed figure fills
# 25000 e- is the full scale of the linearity bench.
set fullScale [format %.4gf [expr {25000 * $iss::enc::charge * 1e15}]]
set cases [list \
    reset_1f  [list reset 1f {decay_us decay_us}] \
    reset_25k [list reset $fullScale {decay_us decay_25k_us overshoot_pct overshoot_25k_pct}] \
    pulse_1f  [list pulse 1f {gain_mv_fc gain_mv_fc rise_ns rise_ns}] \
    leak      [list leak {} {shift_mv shift_mv}]]

if {[catch {
    set corners [iss::leak::corners]
    set points [iss::leak::points]
} message]} {
    stop $message
}

# build the netlist and the decks
puts "make netlist benches"
if {[catch {exec make netlist benches 2>@1} message]} {
    stop "the decks did not build:\n$message"
}

# one job for each case and sign, at every corner, one ngspice run at a time
set count [llength $iss::leak::magnitudes]
set jobs {}
foreach {name entry} $cases {
    lassign $entry bench charge
    foreach {sign labels} [list into [lrange $points 0 $count-1] out [lrange $points $count end]] {
        set command [list signoff sim $config $bench -j 1 --at ileak=[join $labels ,] \
            --out [file join $folder ${name}_$sign]]
        if {$charge ne ""} {lappend command --at qin=$charge}
        if {$schematic} {lappend command --schematic}
        lappend jobs [dict create name ${name}_$sign case $name labels $labels command $command]
    }
}
set perJob [expr {$count * [llength $corners]}]
set total [expr {[llength $jobs] * $perJob}]
puts "$total runs of the $netlist netlist in [llength $jobs] jobs, $slots at a time, one ngspice thread each"

# Read a job's output as it comes, and close it at its end
proc collect {index channel} {
    global outputs finished
    append outputs($index) [read $channel]
    if {![eof $channel]} return
    lassign [iss::close_child $channel] status message
    if {$message ne ""} {append outputs($index) \n$message}
    set finished [list $index $status]
}

# Cells of one job's runs: dict of label, corner and column, and the
# runs that gave no figure
proc job_cells {job text} {
    global cases corners
    set bench [lindex [dict get $cases [dict get $job case]] 0]
    set columns [lindex [dict get $cases [dict get $job case]] 2]
    set cells {}
    set failures {}
    foreach line [split $text \n] {
        if {![regexp "^$bench (\\S+)((?: \[\\w.\]+=\\S+)*): (.*)\$" $line -> corner at items]} continue
        if {![regexp {ileak=(\S+)} $at -> label]} continue
        set figures {}
        foreach item [split $items ,] {
            if {[regexp {^\s*(\w+)=([-+0-9.eE]+)\s*$} $item -> name value]} {
                dict set figures $name $value
            }
        }
        foreach {figure column} $columns {
            if {[dict exists $figures $figure]} {
                dict set cells $label $corner $column [dict get $figures $figure]
            } else {
                dict set cells $label $corner $column $iss::leak::missing
                lappend failures "$corner $at: [expr {[dict size $figures] ? "no $figure" : $items}]"
            }
        }
    }

    # every leakage of the job at every corner
    foreach label [dict get $job labels] {
        foreach corner $corners {
            if {![dict exists $cells $label $corner]} {
                return -code error "no run of $bench at $corner with ileak=$label in the output of [dict get $job name]"
            }
        }
    }
    return [list $cells [lsort -unique $failures]]
}

# run the jobs
set started [clock milliseconds]
set next 0
set running 0
set done 0
set runs 0
set busy 0.0
set sweep {}
set failed {}
while {$done < [llength $jobs]} {
    while {$running < $slots && $next < [llength $jobs]} {
        set job [lindex $jobs $next]
        set outputs($next) ""
        set starts($next) [clock milliseconds]
        set channel [open |[concat [dict get $job command] [list 2>@1]] r]
        set channels($next) $channel
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $next $channel]
        incr next
        incr running
    }
    vwait finished
    lassign $finished index status
    unset channels($index)
    incr running -1
    incr done
    set job [lindex $jobs $index]
    set seconds [expr {([clock milliseconds] - $starts($index)) / 1000.0}]
    if {$status ni {0 1} || [catch {job_cells $job $outputs($index)} result]} {
        set lines [split [string trim $outputs($index)] \n]
        set reason [expr {$status ni {0 1} ? "ended with exit $status" : $result}]

        # stop the jobs still running, which this script started
        foreach {other channel} [array get channels] {
            catch {exec kill {*}[pid $channel]}
        }
        stop "[dict get $job name] $reason:\n  [join [lrange $lines end-15 end] "\n  "]"
    }
    lassign $result cells failures
    dict for {label byCorner} $cells {
        dict for {corner values} $byCorner {
            dict for {column value} $values {
                dict set sweep $label $corner $column $value
            }
        }
    }
    incr runs $perJob
    set busy [expr {$busy + $seconds}]
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
    set left [expr {round($busy / $runs * ($total - $runs) / $slots)}]
    puts [format "\[%d/%d\] %s: %d runs in %.0f s, %d of them without a figure; %.0f s elapsed, about %d s left" \
        $done [llength $jobs] [dict get $job name] $perJob $seconds \
        [llength $failures] $elapsed $left]
    foreach failure $failures {
        puts "    $failure"
        lappend failed "[dict get $job name] $failure"
    }
    flush stdout
}

# write the table
set columns [iss::leak::columns]
set lines [list [join $columns ,]]
foreach label $points {
    foreach corner $corners {
        set row [list $label $corner]
        foreach column [lrange $columns 2 end-1] {
            lappend row [dict get $sweep $label $corner $column]
        }
        lappend row $netlist
        lappend lines [join $row ,]
    }
}
file mkdir [file dirname $output]
set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts "wrote $output, [llength $points] leakages at [llength $corners] corners"

# judge it as a reader would
if {[catch {iss::leak::print [iss::leak::summary $output $corners]} message]} {
    stop "$output does not read back: $message"
}
if {[llength $failed]} {
    puts "[llength $failed] runs gave no figure; their cells hold '$iss::leak::missing' and miss"
}
