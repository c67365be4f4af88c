# ngspice runs

namespace eval iss::ngspice {
    variable state
}

# Run batch decks, at most JOBS at a time, and return a dict from each
# run's name to a dict of its exit status and output. RUNS is a list of
# name and deck pairs, the decks given by absolute path. Each run logs
# its output to ngspice.log beside its deck and prints a line when it ends.
# With LOCAL set, each run starts in its deck's folder and reads the
# .spiceinit there, as CACE's runs do.
proc iss::ngspice::run_all {runs jobs {local 0}} {
    variable state
    if {![string is integer -strict $jobs] || $jobs < 1} {
        iss::fail "jobs must be a whole number of at least 1, not '$jobs'"
    }
    if {[auto_execok ngspice] eq ""} {
        iss::fail "ngspice is not on the PATH"
    }

    # keep every run to one thread
    set ::env(OMP_NUM_THREADS) 1

    array unset state
    set state(queue) $runs
    set state(running) 0
    set state(results) {}
    set state(total) [expr {[llength $runs] / 2}]
    set state(ended) 0
    set state(local) $local
    while {[llength $state(queue)] || $state(running)} {
        while {[llength $state(queue)] && $state(running) < $jobs} {
            set state(queue) [lassign $state(queue) name deck]
            start $name $deck
        }
        if {$state(running)} {
            vwait iss::ngspice::state(ended)
        }
    }
    return $state(results)
}

proc iss::ngspice::start {name deck} {
    variable state
    set state(output,$name) ""
    set state(deck,$name) $deck
    set state(start,$name) [clock milliseconds]
    set command [list ngspice -n -b $deck]
    if {$state(local)} {
        set command [list sh -c {cd "$1" && exec ngspice -b "$2"} sh [file dirname $deck] [file tail $deck]]
    }
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        finish $name 127 "cannot start ngspice: $channel"
        return
    }
    fconfigure $channel -blocking 0 -translation auto
    fileevent $channel readable [list iss::ngspice::read_output $name $channel]
    incr state(running)
}

proc iss::ngspice::read_output {name channel} {
    variable state
    append state(output,$name) [read $channel]
    if {![eof $channel]} {
        return
    }

    lassign [iss::close_child $channel] status message
    if {$message ne ""} {append state(output,$name) "\n$message"}
    incr state(running) -1
    finish $name $status $state(output,$name)
}

proc iss::ngspice::finish {name status output} {
    variable state
    dict set state(results) $name [dict create status $status output $output]
    set log [file join [file dirname $state(deck,$name)] ngspice.log]
    set channel [open $log w]
    puts -nonewline $channel $output
    close $channel
    incr state(ended)
    set seconds [format %.1f [expr {([clock milliseconds] - $state(start,$name)) / 1000.0}]]
    set verdict [expr {$status eq "0" ? "ended" : "FAILED (exit $status)"}]
    puts "  \[$state(ended)/$state(total)\] ngspice $name $verdict in $seconds s"
    flush stdout
    unset state(output,$name)
}

# Return the lines of ngspice output that mean a run went wrong
proc iss::ngspice::errors {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|aborted|checkvalid|\mnot found\M|\mcannot\M|\mignored!|singular|timestep too small} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}
