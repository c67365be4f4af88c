# iss package

package require Tcl 8.6
package provide iss 0.1

# The project's files are UTF-8 (µm² in the datasheets), whatever the locale
encoding system utf-8

namespace eval iss {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {kit ngspice table characterise fit enc plot spec area csa size rounds sweep cace check leak} {
    source [file join $iss::home $part.tcl]
}

# Stop with a message for the user
proc iss::fail {message} {
    return -code error -errorcode ISS $message
}

# Read -name value pairs against a dict of defaults
# A default of {} marks an option that must be given. Words that a shell
# split out of a brace list are joined first.
proc iss::options {arguments defaults} {
    set arguments [regroup $arguments]
    set values $defaults
    set given {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {![dict exists $defaults $name]} {
            iss::fail "unknown option $name (known: [join [dict keys $defaults] {, }])"
        }
        if {![llength $arguments]} {
            iss::fail "option $name needs a value"
        }
        set arguments [lassign $arguments value]
        dict set values $name $value
        lappend given $name
    }
    dict for {name value} $defaults {
        if {$value eq "" && $name ni $given} {
            iss::fail "option $name is required"
        }
    }
    return $values
}

# Join words that a shell split out of a Tcl list: "{5" "10" "20}"
# becomes "5 10 20"
proc iss::regroup {arguments} {
    set joined {}
    set open {}
    foreach word $arguments {
        if {[llength $open]} {
            lappend open $word
            if {[string index $word end] eq "\}"} {
                lappend joined [string range [join $open " "] 1 end-1]
                set open {}
            }
        } elseif {[string index $word 0] eq "\{" && [string index $word end] ne "\}"} {
            set open [list $word]
        } elseif {[string index $word 0] eq "\{"} {
            lappend joined [string range $word 1 end-1]
        } else {
            lappend joined $word
        }
    }
    if {[llength $open]} {
        iss::fail "unclosed brace in '[join $open { }]'"
    }
    return $joined
}

# Lines of a text file, or stop with MESSAGE where it cannot be read
proc iss::read_lines {file message} {
    if {![file readable $file]} {
        iss::fail $message
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# The lines of a table that hold words: list of line number, trimmed line
# and its words, blank lines and # comments left out
proc iss::records {lines} {
    set records {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend records [list $number $line [regexp -all -inline {\S+} $line]]
    }
    return $records
}

# Close a finished child's pipe and return its exit status and any other
# error message: 0 when it exited cleanly
proc iss::close_child {channel} {
    # close in blocking mode so that the exit status comes back
    fconfigure $channel -blocking 1
    if {![catch {close $channel} message options]} {
        return [list 0 ""]
    }
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS {return [list [lindex $code 2] ""]}
        CHILDKILLED {return [list "killed by [lindex $code 2]" ""]}
        default {return [list 1 $message]}
    }
}

# Read one line of a per-corner table, KEY then one value per corner of
# COLUMNS, each a positive number: dict from corner to value. WHAT names
# the values in the messages.
proc iss::corner_row {file number key words columns what} {
    if {[llength $words] != [llength $columns] + 1} {
        iss::fail "$file:$number: $key has [expr {[llength $words] - 1}] ${what}s for [llength $columns] corners"
    }
    set values {}
    foreach corner $columns value [lrange $words 1 end] {
        if {![string is double -strict $value] || $value <= 0} {
            iss::fail "$file:$number: $what '$value' of $key at $corner is not a positive number"
        }
        dict set values $corner $value
    }
    return $values
}

# Figures of signoff sim's lines "BENCH CORNER [AT]: name=value, ..." and
# "BENCH CORNER mismatch: name=a..b(sigma s), ...": dict of bench, corner,
# at and figure, and of bench, corner, sigma and figure
proc iss::sim_figures {found bench output} {
    foreach line [split $output \n] {
        if {[regexp "^$bench (\\S+) mismatch: (.*)$" $line -> corner items]} {
            foreach item [split $items ,] {
                if {[regexp {^\s*(\w+)=\S+\(sigma ([-+0-9.eE]+)\)\s*$} $item -> name sigma]} {
                    dict set found $bench $corner sigma $name $sigma
                }
            }
            continue
        }
        if {![regexp "^$bench (\\S+)((?: \\w+=\\S+)*): (.*)$" $line -> corner at items]} continue
        set at [string trim $at]
        foreach item [split $items ,] {
            if {[regexp {^\s*(\w+)=([-+0-9.eE]+)\s*$} $item -> name value]} {
                dict set found $bench $corner $at $name $value
            }
        }
    }
    return $found
}

# Number of cores that parallel runs may use
# nproc also honours OMP_NUM_THREADS, which the ngspice runs set to 1, so
# it is asked without it.
proc iss::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
            || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc iss::usage {} {
    return [join {
        "usage: iss COMMAND ..."
        ""
        "  iss characterise -dev DEVICE -L {LENGTHS} -corners {CORNERS} \[-temps {TEMPS}\] \[-w UM\] \[-out DIR\] \[-jobs N\]"
        "  iss fit ekv -dev DEVICE \[-tables DIR\] \[-out DIR\]"
        "  iss enc -cd C -tp T -id I -L UM -W {UM ...} \[-dev DEVICE\] \[-corner C\] \[-temp T\] \[-cf C\] \[-ifb I\] \[-ileak I\] \[-sink {W L I} | -excess F\] \[-tau T\] \[-fits DIR\]"
        "  iss plot tables -dev DEVICE \[-corner C\] \[-temp T\] \[-tables DIR\] \[-out DIR\]"
        "  iss plot fits -dev DEVICE \[-corner C\] \[-temp T\] \[-tables DIR\] \[-fits DIR\] \[-out DIR\]"
        "  iss plot enc -cd C -tp T -id I \[-sink {W L I}\] \[-tau T\] \[-dev DEVICE\] \[-corner C\] \[-temp T\] \[-fits DIR\] \[-out DIR\]"
        "  iss plot sweep -data FILE -marks FILE \[-out DIR\]"
        "  iss size csa -cd C -tp T -spec FILE -minimise area \[-enc E \[-enc-at 100f|400f|both\]\] \[-evals N\] \[-rounds N\] \[-extract N\]"
        "               \[-corrections FILE|none\] \[-draw yes|no\] \[-out FILE\] \[-sweep-enc {TARGETS}\]"
        "  iss check csa \[-source schematic|pex\] \[-jobs N\] \[-rows {ROWS}\] \[-agree yes|no\] \[-write yes|no\]"
        "               \[-datasheet FILE\] \[-spec FILE\] \[-params FILE\] \[-record FILE\]"
    } \n]
}

proc iss::main {arguments} {
    set arguments [lassign $arguments command]
    set code [catch {
        switch -- $command {
            characterise {iss::characterise::command $arguments}
            fit {iss::fit::command $arguments}
            enc {iss::enc::command $arguments}
            plot {iss::plot::command $arguments}
            size {iss::size::command $arguments}
            check {iss::check::command $arguments}
            "" - help - -h - --help {puts [iss::usage]}
            default {iss::fail "unknown command '$command'\n[iss::usage]"}
        }
    } message options]
    if {$code == 0} {
        return 0
    }
    if {[dict get $options -errorcode] eq "ISS"} {
        puts stderr "iss: $message"
    } else {
        puts stderr "iss: internal error: [dict get $options -errorinfo]"
    }
    return 1
}
