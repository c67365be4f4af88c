# Leakage sweep table

namespace eval iss::leak {
    # magnitudes of the sweep, each run into in and out of in
    variable magnitudes {10p 100p 1n 10n 50n 100n}

    # columns of the table: the figures that are judged, with the bench
    # figure whose spec row gives the limits, then those only reported
    variable judged {
        shift_mv   leak.shift_mv
        gain_mv_fc pulse.gain_mv_fc
        rise_ns    pulse.rise_ns
        decay_us   reset.decay_us
    }
    variable reported {decay_25k_us overshoot_25k_pct}
    variable textColumns {netlist}

    # a bench that stopped without its figure leaves this in the cell
    variable missing none

    variable limitFiles {signoff/csa.limits.toml signoff/csa.toml}
}

# Leakage points of the sweep as written in the table: into in, then out of in
proc iss::leak::points {} {
    variable magnitudes
    return [concat $magnitudes [lmap magnitude $magnitudes {string cat - $magnitude}]]
}

# Header of the table
proc iss::leak::columns {} {
    variable judged
    variable reported
    variable textColumns
    return [concat leakage corner [dict keys $judged] $reported $textColumns]
}

# Names of the corners of the locked limits
proc iss::leak::corners {{files {}}} {
    variable limitFiles
    if {![llength $files]} {set files $limitFiles}
    return [lmap corner [dict get [iss::spec::locked $files] corners] {dict get $corner name}]
}

# Limits of each judged column from the rows of the locked files: dict of
# column and {min max}, either one empty where the row has none
proc iss::leak::limits {{files {}}} {
    variable judged
    variable limitFiles
    if {![llength $files]} {set files $limitFiles}
    set rows [dict get [iss::spec::locked $files] rows]
    set limits {}
    dict for {column figure} $judged {
        set found {}
        dict for {name row} $rows {
            if {[dict get $row figure] eq $figure} {lappend found $name}
        }
        if {[llength $found] != 1} {
            iss::fail "[llength $found] rows of [join $files {, }] judge $figure, not one"
        }
        set row [dict get $rows [lindex $found 0]]
        set bounds {}
        foreach side {min max} {
            lappend bounds [expr {[dict exists $row $side] ? [dict get $row $side] : ""}]
        }
        dict set limits $column $bounds
    }
    return $limits
}

# Read a table: dict of columns and rows, each row a dict of line, label,
# leakage (A), corner and figures. Every sweep point must be there at
# every corner, and each cell must read.
proc iss::leak::read_table {file corners} {
    variable judged
    variable textColumns
    variable missing
    set lines [iss::read_lines $file "no leakage table at $file (write it with scripts/leak_sweep.tcl)"]

    # read the header
    set number 0
    set header {}
    foreach line $lines {
        incr number
        if {[string trim $line] ne ""} {
            set header [lmap cell [split $line ,] {string trim $cell}]
            break
        }
    }
    if {![llength $header]} {
        iss::fail "$file: no header line"
    }
    if {[llength [lsort -unique $header]] != [llength $header]} {
        iss::fail "$file:$number: a column is named twice in '[join $header ,]'"
    }
    foreach column [concat leakage corner [dict keys $judged]] {
        if {$column ni $header} {
            iss::fail "$file:$number: no column $column (columns: [join $header {, }])"
        }
    }

    # read the rows
    set rows {}
    set seen {}
    foreach line [lrange $lines $number end] {
        incr number
        if {[string trim $line] eq ""} continue
        set cells [lmap cell [split $line ,] {string trim $cell}]
        if {[llength $cells] != [llength $header]} {
            iss::fail "$file:$number: [llength $cells] cells where the header has [llength $header]: '$line'"
        }
        set row [dict create line $number figures {}]
        foreach column $header cell $cells {
            switch -- $column {
                leakage {
                    set value [iss::enc::number $cell "$file:$number: leakage"]
                    if {$value == 0} {
                        iss::fail "$file:$number: a leakage of 0 has no sign, so it is no point of the sweep"
                    }
                    dict set row label $cell
                    dict set row leakage $value
                }
                corner {
                    if {$cell ni $corners} {
                        iss::fail "$file:$number: unknown corner '$cell' (known: [join $corners {, }])"
                    }
                    dict set row corner $cell
                }
                default {
                    if {$column ni $textColumns && $cell ne $missing && ![iss::spec::finite $cell]} {
                        iss::fail "$file:$number: $column '$cell' is not a number"
                    }
                    dict set row figures $column $cell
                }
            }
        }

        # refuse a point given twice
        set key [list [format %.6g [dict get $row leakage]] [dict get $row corner]]
        if {[dict exists $seen $key]} {
            iss::fail "$file:$number: leakage [dict get $row label] at [dict get $row corner] is given again (first on line [dict get $seen $key])"
        }
        dict set seen $key $number
        lappend rows $row
    }

    # every point of the sweep, and every leakage of the file, at every corner
    set leakages [lmap label [points] {iss::enc::number $label leakage}]
    foreach row $rows {
        if {[lsearch -exact $leakages [dict get $row leakage]] < 0} {
            lappend leakages [dict get $row leakage]
        }
    }
    foreach leakage $leakages {
        foreach corner $corners {
            if {![dict exists $seen [list [format %.6g $leakage] $corner]]} {
                iss::fail "$file: no row for leakage [format %g $leakage] A at $corner"
            }
        }
    }
    return [dict create columns $header rows $rows]
}

# Judge each row against the limits: the row with held (0 or 1) and misses,
# one line for each figure that misses or is missing
proc iss::leak::judge {row limits} {
    variable missing
    set misses {}
    dict for {column bounds} $limits {
        lassign $bounds low high
        set value [dict get $row figures $column]
        if {$value eq $missing} {
            lappend misses "no $column, the bench stopped without it"
        } elseif {$low ne "" && $value < $low} {
            lappend misses "$column $value under $low"
        } elseif {$high ne "" && $value > $high} {
            lappend misses "$column $value over $high"
        }
    }
    dict set row misses $misses
    dict set row held [expr {[llength $misses] == 0}]
    return $row
}

# Corner of the largest shift at each leakage: dict of label and corner.
# The first in the file wins a tie, and a missing shift counts as the largest.
proc iss::leak::worst {rows} {
    variable missing
    set worst {}
    set shifts {}
    foreach row $rows {
        set label [dict get $row label]
        set shift [dict get $row figures shift_mv]
        set value [expr {$shift eq $missing ? Inf : $shift}]
        if {![dict exists $shifts $label] || $value > [dict get $shifts $label]} {
            dict set shifts $label $value
            dict set worst $label [dict get $row corner]
        }
    }
    return $worst
}

# Largest magnitude of each sign at which that leakage and every smaller one
# of the same sign hold at every corner: dict of into and out, each the
# label, or empty when the smallest leakage already misses
proc iss::leak::tolerated {rows} {
    set held {}
    set labels {}
    foreach row $rows {
        set leakage [dict get $row leakage]
        dict set labels $leakage [dict get $row label]
        if {![dict exists $held $leakage]} {dict set held $leakage 1}
        if {![dict get $row held]} {dict set held $leakage 0}
    }
    set range {into {} out {}}
    foreach {sign side} {1 into -1 out} {
        set leakages [lsort -real [lmap leakage [dict keys $held] {
            if {$leakage * $sign < 0} continue
            expr {abs($leakage)}
        }]]
        foreach magnitude $leakages {
            set leakage [expr {$sign * $magnitude}]
            if {![dict get $held $leakage]} break
            dict set range $side [dict get $labels $leakage]
        }
    }
    return $range
}

# Read and judge a table: dict of rows (judged), worst and tolerated
proc iss::leak::summary {file {corners {}} {limits {}}} {
    if {![llength $corners]} {set corners [corners]}
    if {![llength $limits]} {set limits [limits]}
    set table [read_table $file $corners]
    set rows [lmap row [dict get $table rows] {judge $row $limits}]
    return [dict create rows $rows worst [worst $rows] tolerated [tolerated $rows]]
}

# Print a judged table, the worst corner of each leakage and the range
proc iss::leak::print {summary} {
    variable judged
    puts [format "%-8s %-8s %10s %10s %8s %9s  %s" leakage corner shift_mv gain_mv_fc rise_ns decay_us verdict]
    foreach row [dict get $summary rows] {
        set figures [dict get $row figures]
        set verdict [expr {[dict get $row held] ? "holds" : "misses: [join [dict get $row misses] {, }]"}]
        puts [format "%-8s %-8s %10s %10s %8s %9s  %s" [dict get $row label] [dict get $row corner] \
            {*}[lmap column [dict keys $judged] {dict get $figures $column}] $verdict]
    }
    dict for {label corner} [dict get $summary worst] {
        puts "worst corner at $label: $corner"
    }
    foreach {side words} {into "into in" out "out of in"} {
        set label [dict get $summary tolerated $side]
        if {$label eq ""} {
            puts "tolerated $words: none of the sweep"
        } else {
            puts "tolerated $words: up to $label"
        }
    }
}

# ENC in e- rms of the shot noise 2qI of a current at the input, through
# the project's CR-RC of peaking time tp and an ideal amplifier
proc iss::leak::shot_enc {current tp} {
    set charge $iss::enc::charge
    return [expr {sqrt(2.0 * $charge * abs($current) * [iss::enc::parallel_index 0.0] * $tp) / $charge}]
}
