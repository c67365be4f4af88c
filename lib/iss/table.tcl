# Device tables

namespace eval iss::table {
    variable columns [list l_um vgs vds id_per_w gm_over_id gds_over_id cgg_per_w \
        sv_1hz sv_white flicker_alpha]
    variable units {um V V A/um 1/V 1/V F/um V^2/Hz V^2/Hz 1}

    # noise columns are blank away from the noise points
    variable optional {sv_1hz sv_white flicker_alpha}

    # noise densities follow a power of the current density
    variable powers {sv_1hz sv_white}
    variable headerKeys {device corner temp_c w_um nf}
}

# Write a table through a temporary file, so that a run that fails part
# way leaves the earlier table in place
proc iss::table::write {file header rows} {
    variable columns
    variable units
    file mkdir [file dirname $file]
    set temporary $file.tmp
    set channel [open $temporary w]
    puts $channel "# iss device table"
    dict for {key value} $header {
        puts $channel "# $key $value"
    }
    puts $channel "# units [join $units ,]"
    puts $channel [join $columns ,]
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
    file rename -force $temporary $file
}

# Read a table back and check its form. Returns a dict with the header,
# the column names and the rows, each row a list in column order.
proc iss::table::read {file} {
    variable columns
    variable optional
    variable headerKeys
    if {![file readable $file]} {
        iss::fail "no table at $file"
    }
    set channel [open $file]
    set lines [split [::read $channel] \n]
    close $channel

    set header {}
    set rows {}
    set named 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue

        # header lines
        if {[string index $line 0] eq "#"} {
            if {[regexp {^#\s*(\w+)\s+(.*)$} $line -> key value]} {
                dict set header $key [string trim $value]
            }
            continue
        }

        # column names
        if {!$named} {
            set names [split $line ,]
            set missing {}
            foreach name $columns {
                if {$name ni $names} {
                    lappend missing $name
                }
            }
            set unknown {}
            foreach name $names {
                if {$name ni $columns} {
                    lappend unknown $name
                }
            }
            if {[llength $missing] || [llength $unknown]} {
                set hint ""
                if {"flicker_alpha" in $missing && ![llength $unknown]} {
                    set hint ", a table of an older iss characterise: run it again"
                }
                iss::fail "$file:$number: columns do not match (missing: [join $missing { }]; unknown: [join $unknown { }])$hint"
            }
            if {$names ne $columns} {
                iss::fail "$file:$number: columns are out of order (want [join $columns ,])"
            }
            set named 1
            continue
        }

        # bias points
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            iss::fail "$file:$number: [llength $fields] fields where [llength $columns] were expected"
        }
        foreach name $columns value $fields {
            if {$value eq "" && $name in $optional} continue
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                iss::fail "$file:$number: $name '$value' is not a number"
            }
        }
        lappend rows $fields
    }
    if {!$named} {
        iss::fail "$file: no column line"
    }
    foreach key $headerKeys {
        if {![dict exists $header $key]} {
            iss::fail "$file: header has no '$key' line"
        }
    }
    if {![llength $rows]} {
        iss::fail "$file: no bias points"
    }
    return [dict create header $header columns $columns rows $rows]
}

# Return the index of a column
proc iss::table::index {name} {
    variable columns
    set position [lsearch -exact $columns $name]
    if {$position < 0} {
        iss::fail "no column '$name'"
    }
    return $position
}

# Return the lengths held in a table
proc iss::table::lengths {table} {
    set lengths {}
    foreach row [dict get $table rows] {
        set length [lindex $row 0]
        if {$length ni $lengths} {
            lappend lengths $length
        }
    }
    return $lengths
}

# Return the rows of one length, in sweep order
proc iss::table::rows_at {table length} {
    set found {}
    foreach row [dict get $table rows] {
        if {abs([lindex $row 0] - $length) < 1e-9} {
            lappend found $row
        }
    }
    if {![llength $found]} {
        iss::fail "table holds no length $length um (it holds [join [lengths $table] {, }])"
    }
    return $found
}

# Interpolate every column of one length at a current density in A/um,
# linearly in log(id_per_w), and the noise columns in log of both. The bracket is searched from the strongest
# inversion down, so that leakage at the bottom of the sweep cannot be
# taken for the operating point. Returns a dict of column values. With
# "noise" as the last argument only the noise points are used.
proc iss::table::at_density {table length density {points all}} {
    variable columns
    variable powers
    if {![string is double -strict $density] || $density <= 0} {
        iss::fail "current density '$density' is not a positive number"
    }
    set rows [rows_at $table $length]
    if {$points eq "noise"} {
        set white [index sv_white]
        set kept {}
        foreach row $rows {
            if {[lindex $row $white] ne ""} {
                lappend kept $row
            }
        }
        set rows $kept
    }
    set column [index id_per_w]
    for {set i [expr {[llength $rows] - 1}]} {$i > 0} {incr i -1} {
        set upper [lindex $rows $i]
        set lower [lindex $rows $i-1]
        set high [lindex $upper $column]
        set low [lindex $lower $column]
        if {$low <= 0 || $high <= $low} continue
        if {$density >= $low && $density <= $high} {
            set fraction [expr {log($density / $low) / log($high / $low)}]
            set values {}
            foreach name $columns a $lower b $upper {
                if {$a eq "" || $b eq ""} {
                    dict set values $name ""
                } elseif {$name in $powers && $a > 0 && $b > 0} {
                    # noise follows a power of the density, so take it log-log
                    dict set values $name [expr {$a * ($b / $a) ** $fraction}]
                } else {
                    dict set values $name [expr {$a + $fraction * ($b - $a)}]
                }
            }
            return $values
        }
    }
    iss::fail "current density $density A/um is outside the table at L = $length um"
}
