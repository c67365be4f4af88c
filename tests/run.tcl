#!/usr/bin/env tclsh
# Test runner
#
# Sources every tests/test_*.tcl, runs the cases they declare with `case`,
# and prints "N passed, N failed" last. A failing case named in
# tests/misses is reported as a listed miss and does not fail the run.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set cases {}
proc case {name body} {
    lappend ::cases [list $name $body [info script]]
}

# expect EXPR MESSAGE: fail the case with MESSAGE unless EXPR holds
proc expect {expression message} {
    if {![uplevel 1 [list expr $expression]]} {
        error $message
    }
}

# Read and write a whole text file
proc read_text {file} {
    set f [open $file]
    set text [read $f]
    close $f
    return $text
}

proc write_text {file text} {
    file mkdir [file dirname $file]
    set f [open $file w]
    puts -nonewline $f $text
    close $f
}

# Replace each FROM of a text by its TO, each found exactly once in WHAT
proc replace_once {text pairs what} {
    foreach {from to} $pairs {
        set at [string first $from $text]
        if {$at < 0 || [string first $from $text [expr {$at + 1}]] >= 0} {
            error "$what does not hold '$from' exactly once"
        }
        set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    }
    return $text
}

# Read the sizes of a params.tcl, the project's by default, into a dict
proc csa_params {{file design/csa/params.tcl}} {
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

# Run a command: dict of its exit status and its output, stderr included
proc run_command {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    return [dict create status $status output $output]
}

# read the listed misses
set misses {}
set missFile [file join $here misses]
if {[file exists $missFile]} {
    set f [open $missFile]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $f
}

# collect the cases
set only [lindex $argv 0]
foreach file [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    source $file
}

set passed 0
set failed 0
set unlisted {}
foreach entry $cases {
    lassign $entry name body file
    if {$only ne "" && ![string match $only $name]} continue
    puts "running $name"
    flush stdout
    set start [clock milliseconds]
    # run each case in its own scope so that its variables stay its own
    set code [catch {apply [list {} $body]} result]
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {$code == 0 || $code == 2} {
        incr passed
        puts "  pass ($seconds s)"
    } else {
        incr failed
        if {$name in $misses} {
            puts "  FAIL, a listed miss ($seconds s): $result"
        } else {
            lappend unlisted $name
            puts "  FAIL ($seconds s): $result"
        }
    }
}

# fail on a listed miss that no longer exists
foreach name $misses {
    if {[lsearch -index 0 $cases $name] < 0} {
        incr failed
        lappend unlisted $name
        puts "listed miss $name names no case"
    }
}

if {[llength $unlisted]} {
    puts "failures not listed in tests/misses: [join $unlisted {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]
