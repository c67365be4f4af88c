# Correction rounds and extraction passes

namespace eval iss::rounds {
    # row, bench, figure and pad of every figure that a round simulates
    variable figures {
        enc_100f             noise     enc_e       100
        enc_400f             noise     enc_e       400
        charge_gain          pulse     gain_mv_fc  100
        rise_time            pulse     rise_ns     100
        rise_time_full_scale linearity rise_fs_ns  100
        nonlinearity         linearity inl_pct     100
        supply_current       op        idd_ua      {}
        reset_decay          reset     decay_us    100
    }

    # rows with a model, which a round corrects; baseline sigma at tt only
    variable corrected {enc_100f enc_400f charge_gain rise_time rise_time_full_scale supply_current reset_decay}

    # extraction factors that the sizer uses, and the move that sends it round again
    variable factorRows {rise_time rise_time_full_scale charge_gain enc_100f enc_400f supply_current reset_decay}
    variable moveLimit 0.02

    # project files that a simulation folder copies
    variable copies {Makefile design/csa/csa.sch design/csa/csa.sym signoff/csa.toml signoff/csa.limits.toml}
}

# Run commands at once in a folder, a progress line as each ends: dict of
# label and {status output seconds}
proc iss::rounds::parallel {folder jobs} {
    variable done
    variable results
    set results {}
    set started [clock milliseconds]
    set here [pwd]
    cd $folder
    try {
        foreach {label command} $jobs {
            set channel [open |[concat $command [list 2>@1]] r]
            fconfigure $channel -blocking 0
            dict set results $label [list -1 "" 0]
            fileevent $channel readable [list iss::rounds::collect $channel $label $started]
        }
    } finally {
        cd $here
    }
    set done 0
    while {$done < [dict size $results]} {
        vwait iss::rounds::done
    }
    return $results
}

# Read one job's output, and close it at its end
proc iss::rounds::collect {channel label started} {
    variable done
    variable results
    set text [read $channel]
    lassign [dict get $results $label] status output seconds
    append output $text
    if {![eof $channel]} {
        dict set results $label [list $status $output $seconds]
        return
    }
    lassign [iss::close_child $channel] status message
    if {$message ne ""} {append output \n$message}
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set results $label [list $status $output $seconds]
    puts [format "    %-28s exit %s after %.1f s" $label $status $seconds]
    flush stdout
    incr done
}

# Copy the project files that the benches need and write a params.tcl
proc iss::rounds::workspace {folder text} {
    variable copies
    file delete -force $folder
    file mkdir [file join $folder design csa] [file join $folder benches measure] [file join $folder signoff]
    foreach name $copies {
        if {![file exists $name]} {iss::fail "no $name in [pwd] to copy for the benches"}
        file copy $name [file join $folder $name]
    }
    foreach name [glob -nocomplain benches/*.sch benches/measure/*.spice] {
        file copy $name [file join $folder $name]
    }
    set channel [open [file join $folder design csa params.tcl] w]
    puts -nonewline $channel $text
    close $channel
}

# Simulate one params.tcl on the schematic with the project's benches at
# every corner, and the stack nodes at each op: dict of row, corner and
# figure, with nodes and sigma apart
proc iss::rounds::simulate {state text folder} {
    variable figures
    puts "  simulating on the schematic in $folder"
    workspace $folder $text
    if {[catch {exec make -C $folder netlist benches 2>@1} message]} {
        iss::fail "the netlist of $folder did not build:\n$message"
    }

    # benches, each across every corner
    set jobs {}
    foreach bench {pulse linearity noise op reset} {
        set command [list signoff sim signoff/csa.toml $bench --schematic]
        if {$bench eq "noise"} {lappend command --at cd=100f,400f}
        lappend jobs "bench $bench" $command
    }

    # stack nodes at the op of every corner
    set nodes [file join $folder build nodes]
    file mkdir $nodes
    set channel [open [file join $nodes .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    close $channel
    foreach corner [dict get $state spec corners] {
        set name [dict get $corner name]
        node_deck [file join $nodes op_$name.spice] $corner [file normalize [file join $folder build netlist csa.spice]]
        lappend jobs "op nodes $name" [list sh -c "cd build/nodes && exec ngspice -b op_$name.spice"]
    }
    set results [parallel $folder $jobs]

    set found [dict create nodes {}]
    dict for {label result} $results {
        lassign $result status output
        if {[string match "bench *" $label]} {
            set bench [lindex $label 1]

            # signoff sim exits 1 where a row misses on the schematic
            if {$status != 0 && ![regexp {missed on the schematic} $output]} {
                iss::fail "signoff sim $bench failed in $folder:\n$output"
            }
            set found [iss::sim_figures $found $bench $output]
        } else {
            set corner [lindex $label 2]
            if {$status != 0 || ![regexp -line {^nodes ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$} $output -> x y]} {
                iss::fail "the op of $folder at $corner printed no nodes:\n$output"
            }
            dict set found nodes $corner [list $x $y]
        }
    }

    # every figure at every corner
    set rows {}
    foreach {row bench figure pad} $figures {
        foreach corner [dict get $state spec corners] {
            set name [dict get $corner name]
            set at [expr {$pad eq {} ? {} : "cd=${pad}f"}]
            if {![dict exists $found $bench $name $at $figure]} {
                iss::fail "signoff sim $bench printed no $figure at [string trim "$name $at"]"
            }
            dict set rows $row $name [dict get $found $bench $name $at $figure]
        }
    }
    if {![dict exists $found op tt sigma baseline_v]} {
        iss::fail "signoff sim op printed no sigma of the baseline over its mismatch samples"
    }
    dict set rows baseline_sigma tt [dict get $found op tt sigma baseline_v]
    return [dict create rows $rows nodes [dict get $found nodes]]
}

# Deck of one op that prints the fold node x and the cascode node y
proc iss::rounds::node_deck {file corner netlist} {
    set channel [open $file w]
    puts $channel "* stack nodes of the CSA at [dict get $corner name]"
    puts $channel ".lib [iss::kit::library] [dict get $corner process]"
    puts $channel ".include $netlist"
    puts $channel ".temp [dict get $corner temp]"
    puts $channel "Vdd vdd 0 [dict get $corner vdd]"
    puts $channel "Iref vdd ibias 1u"
    puts $channel "Cd in 0 100f"
    puts $channel "Cl out 0 50f"
    puts $channel "Xdut in out ibias vdd 0 csa"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    puts $channel "echo nodes \$&v(xdut.x) \$&v(xdut.y)"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# Corrections of every modelled row: the bench over the raw model at each
# corner, and the baseline sigma at tt
proc iss::rounds::corrections {raw simulated} {
    variable corrected
    set result {}
    foreach row [concat $corrected baseline_sigma] {
        if {![dict exists $raw $row]} {iss::fail "no model of $row to correct"}
        dict for {corner model} [dict get $raw $row] {
            if {![dict exists $simulated $row $corner]} {
                iss::fail "no simulated $row at $corner to correct its model"
            }
            set value [dict get $simulated $row $corner]
            if {![string is double -strict $model] || $model <= 0 || ![string is double -strict $value] || $value <= 0} {
                iss::fail "cannot correct $row at $corner from a model of '$model' and a bench of '$value'"
            }
            dict set result $row $corner [expr {$value / $model}]
        }
    }
    return $result
}

# Read a corrections file: a list of the simulated points, the latest
# first, each a dict of its point and its corrections by row and corner
proc iss::rounds::read_corrections {file corners} {
    set lines [iss::read_lines $file \
        "no corrections at $file (write them with iss size csa -rounds N, or give -corrections none)"]
    set entries {}
    set header {}
    set entry {}
    foreach record [iss::records $lines] {
        lassign $record number line words
        set key [lindex $words 0]
        switch -- $key {
            corner {
                set header [lrange $words 1 end]
                continue
            }
            point {
                if {[llength $entry]} {lappend entries [complete $file $entry $corners]}
                set point {}
                foreach word [lrange $words 1 end] {
                    if {![regexp {^(\w+)=(\S+)$} $word -> name value]} {
                        iss::fail "$file:$number: '$word' of the point is not NAME=VALUE"
                    }
                    dict set point $name $value
                }
                if {![dict size $point]} {iss::fail "$file:$number: a point without values"}
                set entry [dict create point $point rows {} line $number]
                continue
            }
        }
        if {![llength $entry]} {iss::fail "$file:$number: corrections before a point line"}
        set columns [expr {$key eq "baseline_sigma" ? {tt} : $header}]
        if {$key ne "baseline_sigma" && $key ni $iss::rounds::corrected} {
            iss::fail "$file:$number: unknown row '$key'"
        }
        if {![llength $columns]} {iss::fail "$file:$number: corrections before the corner line"}
        dict for {corner value} [iss::corner_row $file $number $key $words $columns correction] {
            dict set entry rows $key $corner $value
        }
    }
    if {![llength $entry]} {iss::fail "$file holds no simulated point"}
    lappend entries [complete $file $entry $corners]
    return $entries
}

# Check that a point of a corrections file corrects every row
proc iss::rounds::complete {file entry corners} {
    variable corrected
    foreach row $corrected {
        foreach corner $corners {
            if {![dict exists $entry rows $row $corner]} {
                iss::fail "$file:[dict get $entry line]: the point holds no correction of $row at $corner"
            }
        }
    }
    if {![dict exists $entry rows baseline_sigma tt]} {
        iss::fail "$file:[dict get $entry line]: the point holds no correction of baseline_sigma"
    }
    return [dict remove $entry line]
}

# Write a corrections file, every simulated point in the order given
proc iss::rounds::write_corrections {file entries corners command} {
    variable corrected
    set lines [list "# Model corrections of the CSA" "#" \
        "# Written by iss size csa from the schematic benches of the points that" \
        "# its rounds simulated, the latest first: $command" \
        "# Each is the bench's figure over the model's at one corner. A candidate" \
        "# takes those of the nearest point. iss size csa -rounds 0 sizes with them." \
        "" [format "%-22s %s" corner $corners]]
    foreach entry $entries {
        set words [lmap {name value} [dict get $entry point] {string cat $name = $value}]
        lappend lines "" "point [join $words " "]"
        foreach row $corrected {
            lappend lines [format "%-22s %s" $row [join [lmap corner $corners {
                format %.4f [dict get $entry rows $row $corner]
            }] " "]]
        }
        lappend lines [format "%-22s %.4f" baseline_sigma [dict get $entry rows baseline_sigma tt]]
    }
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

# Extracted figures of a sign-off report: dict of row and corner
proc iss::rounds::extracted {file} {
    if {![file readable $file]} {
        iss::fail "no sign-off figures at $file (run signoff run signoff/csa.toml first)"
    }
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        iss::fail "$file:1: not the header of signoff's values.csv: [lindex $lines 0]"
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![regexp {^([a-z0-9_]+),("[^"]*"|[^,]*),([-+0-9.eE]+),[^,]*,(\w+)$} $line -> row where value netlist]} {
            iss::fail "$file:$number: unparsed line '$line'"
        }
        if {$netlist ne "layout"} continue
        set corner [lindex [split [string trim $where \"] " ,"] 0]
        if {$row eq "area"} {set corner all}
        dict set result $row $corner $value
    }
    return $result
}

# Coupling between in and out and the rest of the wiring on in, in F, from
# an extracted netlist
proc iss::rounds::coupling {file} {
    set coupling 0.0
    set wiring 0.0
    set reference 0.0
    set number 0
    foreach line [iss::read_lines $file "no extracted netlist at $file"] {
        incr number
        if {![regexp -nocase {^c} $line]} continue
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$} $line -> a b value]
                || ![string is double -strict $value]} {
            iss::fail "$file:$number: unparsed capacitor '$line'"
        }
        set aIn [regexp {^in(__|$)} $a]
        set bIn [regexp {^in(__|$)} $b]
        set aOut [regexp {^out(__|$)} $a]
        set bOut [regexp {^out(__|$)} $b]
        if {($aIn && $bOut) || ($aOut && $bIn)} {
            set coupling [expr {$coupling + $value}]
        } elseif {$aIn != $bIn} {
            set wiring [expr {$wiring + $value}]
        }
        if {[regexp {^ibias(__|$)} $a] != [regexp {^ibias(__|$)} $b]} {
            set reference [expr {$reference + $value}]
        }
    }
    if {$coupling <= 0} {iss::fail "$file holds no capacitance between in and out"}
    if {$reference <= 0} {iss::fail "$file holds no wiring capacitance on ibias"}
    return [list $coupling $wiring $reference]
}

# Extraction factors: the extracted figure over the schematic's at every
# corner of every simulated row
proc iss::rounds::factors {extracted schematic corners} {
    variable figures
    set result {}
    foreach {row bench figure pad} $figures {
        foreach corner $corners {
            if {![dict exists $extracted $row $corner]} {
                iss::fail "the sign-off report holds no extracted $row at $corner"
            }
            if {![dict exists $schematic $row $corner]} {iss::fail "no schematic $row at $corner"}
            set value [dict get $schematic $row $corner]
            if {![string is double -strict $value] || $value == 0} {
                iss::fail "the schematic $row at $corner is '$value'"
            }
            dict set result $row $corner [expr {[dict get $extracted $row $corner] / $value}]
        }
    }
    return $result
}

# Write the extraction factors file that iss size csa reads
proc iss::rounds::write_extraction {file values} {
    variable figures
    dict with values {}
    set lines [list "# Extraction factors of the CSA" "#" \
        "# Written by iss size csa (or scripts/extraction_factors.tcl) from the" \
        "# sign-off run of the params.tcl whose git blob is given below and the" \
        "# same benches on its schematic. Each factor is the extracted figure over" \
        "# the schematic's at one corner. iss size csa reads this file." "" \
        "params $blob" "cf_side $side" [format "coupling_ff %.4f" [expr {$coupling * 1e15}]] \
        [format "in_wiring_ff %.4f" [expr {$wiring * 1e15}]] \
        [format "ibias_wiring_ff %.4f" [expr {$reference_wiring * 1e15}]] "" [format "%-22s %s" corner $corners]]
    foreach {row bench figure pad} $figures {
        lappend lines [format "%-22s %s" $row [join [lmap corner $corners {
            format %.4f [dict get $factors $row $corner]
        }] " "]]
    }
    lappend lines "" \
        "# fold node x and cascode node y of the schematic at its op, in V, for" \
        "# the stack currents I4, IB4 and IB6 (uA) and the lengths of MB5 and MB7 (um)" \
        "# of params.tcl"
    foreach name {I4 IB4 IB6 MB5_L MB7_L} {
        lappend lines "reference_$name [dict get $reference $name]"
    }
    foreach node {node_x node_y} index {0 1} {
        lappend lines [format "%-22s %s" $node [join [lmap corner $corners {
            format %.4f [lindex [dict get $nodes $corner] $index]
        }] " "]]
    }
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

# Reasons to size again after a sign-off pass: a held row that misses its
# limit after extraction, or a factor that the sizer uses that moved by
# more than the move limit
proc iss::rounds::reasons {rows extracted old new} {
    variable factorRows
    variable moveLimit
    set reasons {}
    dict for {row limits} $rows {
        if {![dict exists $extracted $row]} {
            iss::fail "the sign-off report holds no extracted $row"
        }
        lassign $limits low high
        dict for {corner value} [dict get $extracted $row] {
            if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
                lappend reasons [format "%s misses at %s: %.4g against %s to %s" $row $corner $value \
                    [expr {$low eq "" ? "-" : $low}] [expr {$high eq "" ? "-" : $high}]]
            }
        }
    }
    foreach row $factorRows {
        dict for {corner value} [dict get $new row $row] {
            set before [dict get $old row $row $corner]
            set move [expr {$value / $before - 1.0}]
            if {abs($move) > $moveLimit} {
                lappend reasons [format "the factor of %s at %s moved by %+.1f%%" $row $corner [expr {100.0 * $move}]]
            }
        }
    }
    set move [expr {[dict get $new coupling_ff] / [dict get $old coupling_ff] - 1.0}]
    if {abs($move) > $moveLimit} {
        lappend reasons [format "the coupling moved by %+.1f%%" [expr {100.0 * $move}]]
    }
    return $reasons
}

# Whole text of a file
proc iss::rounds::read_file {file} {
    if {[catch {open $file} channel]} {iss::fail "cannot read $file"}
    set text [read $channel]
    close $channel
    return $text
}
