#!/usr/bin/env tclsh
# Characterisation speed benchmark

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require iss

iss::kit::environment

set devices {nfet_g5v0d10v5 pfet_g5v0d10v5}
set lengths {0.5 1 2 4 8}
set corner tt
set temperature 27
set width $iss::characterise::width
set scratch [file join $root build speed]
set reportFile [file join $root doc reports characterise_speed.md]

proc stop {message} {
    puts stderr "characterise_speed: $message"
    exit 1
}

proc write_text {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Return the CPU seconds of every child process that has ended
# Linux adds the time of a waited-for child, and of its own children, to
# the cutime and cstime fields of the parent.
proc child_seconds {} {
    set channel [open /proc/self/stat]
    set stat [read $channel]
    close $channel
    set fields [string range $stat [expr {[string last ")" $stat] + 2}] end]
    lassign [lrange $fields 13 14] user system
    return [expr {($user + $system) / double($::ticks)}]
}

# Time iss characterise, one ngspice process per corner
proc per_corner {jobs} {
    global devices lengths corner temperature scratch
    set out [file join $scratch corner_jobs$jobs]
    file delete -force $out

    set cpu [child_seconds]
    set start [clock milliseconds]
    foreach device $devices {
        set command [list [file join $::root bin iss] characterise -dev $device \
            -L $lengths -corners $corner -temps $temperature -out $out -jobs $jobs]
        puts "  [join [lreplace $command 0 0 bin/iss]]"
        flush stdout
        if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
            stop "iss characterise failed for $device: $message"
        }
    }
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set cpu [expr {[child_seconds] - $cpu}]

    # check that every table was written
    foreach device $devices {
        set table [file join $out $device ${corner}_$temperature.csv]
        if {![file readable $table]} {
            stop "iss characterise left no table $table"
        }
    }
    return [list $wall $cpu]
}

# Time the same sweeps with one ngspice process per length
proc per_length {jobs} {
    global devices lengths corner temperature width scratch
    set library [iss::kit::library]
    set out [file join $scratch length_jobs$jobs]
    file delete -force $out

    set cpu [child_seconds]
    set start [clock milliseconds]
    foreach device $devices {
        set runs {}
        set plans {}
        foreach length $lengths {
            set name $device/L$length
            set folder [file join $out $device L$length]
            set deck [file join $folder characterise.spice]
            write_text $deck [iss::characterise::deck $device $library $corner \
                $temperature [list $length] $width $folder]
            lappend runs $name $deck
            dict set plans $name [list $length $folder]
        }
        if {[catch {iss::ngspice::run_all $runs $jobs} results]} {
            stop $results
        }

        # read back every run so that a failed one is never timed
        dict for {name plan} $plans {
            lassign $plan length folder
            set result [dict get $results $name]
            if {[catch {iss::characterise::collect $device [list $length] $width $folder $result} message]} {
                stop "$name: $message (log in [file join $folder ngspice.log])"
            }
        }
    }
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set cpu [expr {[child_seconds] - $cpu}]
    return [list $wall $cpu]
}

# Gather the machine facts
set began [clock milliseconds]
set ticks [exec getconf CLK_TCK]
set cores [iss::cores]
if {[catch {exec ngspice -v} banner] || ![regexp {ngspice-\S+} $banner version]} {
    stop "cannot read the ngspice version"
}
set cpuModel unknown
catch {
    set channel [open /proc/cpuinfo]
    regexp -line {^model name\s*:\s*(.*)$} [read $channel] -> cpuModel
    close $channel
}
set date [clock format [clock seconds] -format %Y-%m-%d]
set channel [open /proc/loadavg]
set load [lindex [read $channel] 0]
close $channel
puts "characterise_speed: $cores cores, load $load, $version, L = [join $lengths {, }] um, $corner, $temperature C"

# Run both ways at each job count
set jobCounts [lsort -unique -integer [list 1 $cores]]
set times {}
foreach jobs $jobCounts {
    puts "one process per corner, jobs $jobs"
    flush stdout
    lassign [per_corner $jobs] wall cpu
    dict set times $jobs corner [list $wall $cpu]
    puts [format "  per corner, jobs %d: %.1f s wall, %.1f s CPU" $jobs $wall $cpu]

    puts "one process per length, jobs $jobs"
    flush stdout
    lassign [per_length $jobs] wall cpu
    dict set times $jobs length [list $wall $cpu]
    puts [format "  per length, jobs %d: %.1f s wall, %.1f s CPU" $jobs $wall $cpu]
}
set total [expr {([clock milliseconds] - $began) / 1000.0}]

# Build the results table
set rows {}
dict for {jobs entry} $times {
    lassign [dict get $entry corner] cornerWall cornerCpu
    lassign [dict get $entry length] lengthWall lengthCpu
    set ratio [expr {$lengthWall / $cornerWall}]
    lappend rows [format "| %d | %.1f | %.1f | %.2f | %.1f | %.1f |" \
        $jobs $cornerWall $lengthWall $ratio $cornerCpu $lengthCpu]
    puts [format "  jobs %d: ratio %.2f" $jobs $ratio]
}

# Explain the jobs 1 result
set cornerRuns [llength $devices]
set lengthRuns [expr {[llength $devices] * [llength $lengths]}]
set cornerWall [lindex [dict get $times 1 corner] 0]
set lengthWall [lindex [dict get $times 1 length] 0]
set extra [expr {$lengthWall - $cornerWall}]
if {$extra > 0} {
    set why [format "With one job the per-length way takes %.1f s longer for its\
        %d extra ngspice processes, about %.1f s each. That is the cost of\
        starting ngspice and loading the combined model library, which the\
        per-corner deck pays once and then shares among its %d lengths." \
        $extra [expr {$lengthRuns - $cornerRuns}] \
        [expr {$extra / ($lengthRuns - $cornerRuns)}] [llength $lengths]]
} else {
    set why [format "In this run the per-length way was not slower with one job\
        (%.1f s against %.1f s), so the cost of loading the library once per\
        process did not show." $lengthWall $cornerWall]
}

# Explain the jobs N result
# Single ngspice runs of the same deck vary by a second or more here, so a
# ratio within 10 % of one is called a tie.
set parallel ""
if {$cores > 1} {
    lassign [dict get $times $cores corner] cornerWall cornerCpu
    lassign [dict get $times $cores length] lengthWall lengthCpu
    set ratio [expr {$lengthWall / $cornerWall}]
    if {$ratio < 0.9} {
        set lead "With $cores jobs the per-length way finished first."
    } elseif {$ratio <= 1.1} {
        set lead "With $cores jobs the two ways took about the same wall time."
    } else {
        set lead "With $cores jobs the per-corner way was still faster."
    }
    set parallel [format "%s This sweep has one corner and one temperature,\
        so `iss characterise` has a single deck per device and the extra jobs\
        cannot shorten it, while the %d per-length decks of a device run side\
        by side. The per-length way used %.1f times the CPU time,\
        because it pays the library load in every deck. A characterisation\
        over several corners or temperatures gives `iss characterise` one deck\
        for each of them to spread over the cores." \
        $lead [llength $lengths] [expr {$lengthCpu / $cornerCpu}]]
}

# Write the report
set text [string map [list \
    @DATE@ $date @LOAD@ $load @CORES@ $cores @CPU@ $cpuModel @NGSPICE@ $version \
    @DEVICES@ "`[join $devices {`, `}]`" @LENGTHS@ [join $lengths {, }] \
    @CORNER@ $corner @TEMP@ $temperature @WIDTH@ $width \
    @TOTAL@ [format %.0f $total] \
    @ROWS@ [join $rows \n] @WHY@ $why @PARALLEL@ $parallel] {# Characterisation speed

Written by `scripts/characterise_speed.tcl`.

`iss characterise` runs one ngspice process for each device, corner and temperature. Its deck loads the combined model library of the PDK once and then sweeps every gate length in a `.control` loop. This benchmark times it against one ngspice process for each length, where each deck is the same deck cut to a single length. You can repeat it from the repository root with:

    tclsh scripts/characterise_speed.tcl

The run behind this report took @TOTAL@ s. Its tables and decks are left in `build/speed/`.

## Setup

| Item | Value |
|---|---|
| Date | @DATE@ |
| Cores (`nproc`) | @CORES@ |
| CPU | @CPU@ |
| Load average at start (1 min) | @LOAD@ |
| ngspice (`ngspice -v`) | @NGSPICE@ |
| Devices | @DEVICES@ |
| Lengths | @LENGTHS@ um |
| Corner and temperature | @CORNER@, @TEMP@ C |
| Width | @WIDTH@ um |

Both ways run the two devices one after the other. The jobs column gives the most ngspice processes that run at a time, each held to one thread. The per-corner way is `bin/iss characterise` as you would run it. Every per-length run is read back with `iss::characterise::collect`, and a failed run stops the benchmark, so only complete sweeps are timed.

## Results

| Jobs | Wall per corner (s) | Wall per length (s) | Ratio | CPU per corner (s) | CPU per length (s) |
|---:|---:|---:|---:|---:|---:|
@ROWS@

Each figure comes from a single run, and other work on the machine adds to it. The ratio is the per-length wall time divided by the per-corner wall time. The CPU columns hold the user and system time of every child process of the benchmark, ngspice included.

## Where the time goes

@WHY@

@PARALLEL@
}]
write_text $reportFile [string trimright $text]\n
puts "wrote [file join doc reports characterise_speed.md] in [format %.0f $total] s"
