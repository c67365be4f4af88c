# iss check csa

namespace eval iss::check {
    # benches that the agreement runs on the schematic, each with its --at
    variable benches {
        pulse     {}
        linearity {}
        noise     {cd=100f,400f}
        op        {}
        reset     {}
        leak      {ileak=50n}
    }
}

proc iss::check::command {arguments} {
    set arguments [lassign $arguments block]
    if {$block ne "csa"} {
        iss::fail "iss check knows the block csa only, not '$block'"
    }
    set options [iss::options $arguments {
        -source schematic -jobs 0 -rows all -write no -agree yes
        -datasheet cace/csa.yaml -spec specs/csa.yaml -params design/csa/params.tcl
        -record build/cace/install.txt
    }]
    dict with options {}
    if {${-source} ni {schematic pex}} {
        iss::fail "-source is schematic or pex, not '${-source}'"
    }
    if {${-write} ni {yes no}} {
        iss::fail "-write is yes or no, not '${-write}'"
    }
    if {${-agree} ni {yes no}} {
        iss::fail "-agree is yes or no, not '${-agree}'"
    }
    set jobs ${-jobs}
    if {![string is integer -strict $jobs] || $jobs < 0} {
        iss::fail "-jobs is a whole number, not '$jobs'"
    }
    if {$jobs == 0} {set jobs [iss::cores]}

    # write the datasheet and templates
    if {${-write} eq "yes"} {
        iss::cace::write ${-spec} ${-params}
        return
    }

    # hold the datasheet to the spec and the sizes
    set spec [iss::spec::read ${-spec}]
    set locked [iss::spec::locked {signoff/csa.limits.toml signoff/csa.toml}]
    if {![file isfile ${-datasheet}]} {
        iss::fail "no datasheet ${-datasheet}: write it with iss check csa -write"
    }
    set expected [iss::cace::datasheet_text $spec $locked ${-params}]
    set tree [iss::cace::validate ${-datasheet} [iss::cace::read_file ${-datasheet}] $expected]
    set rows [dict keys [dict get $tree parameters]]
    if {${-rows} ne "all"} {
        foreach row ${-rows} {
            if {$row ni $rows} {
                iss::fail "no row '$row' in ${-datasheet} (rows: [join $rows {, }])"
            }
        }
        set rows ${-rows}
    }

    # take the path that the setup chose
    set path [path ${-record}]
    puts "iss check csa: [dict get $path line], -source ${-source}, [llength $rows] rows, $jobs jobs"

    # check the inputs
    if {"area" in $rows && ![file isfile build/layout/csa.gds]} {
        iss::fail "no layout build/layout/csa.gds for the area row: run make"
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) sky130A]]} {
        iss::fail "PDK_ROOT does not hold sky130A"
    }
    file mkdir build/check/csa
    iss::cace::write_file build/check/csa/corners.lib [corners_lib $spec]

    # run the datasheet
    set plan [iss::cace::plan $spec]
    set started [clock seconds]
    if {[dict get $path kind] eq "cace"} {
        set result [run_cace [dict get $path venv] $tree ${-datasheet} ${-source} $jobs $rows \
            [dict map {row where} [dict get $plan rows] {dict get $where factor}]]
    } else {
        set result [run_plain $tree ${-source} $jobs $rows]
    }
    set seconds [expr {[clock seconds] - $started}]
    puts "iss check csa: the datasheet ran in $seconds s"

    # judge and print every row
    set figures [figures $spec $plan $result $rows]
    set verdicts [judge $spec $figures]
    puts [table $spec $verdicts]
    if {[dict get $path kind] eq "cace"} {
        agree_with_cace $verdicts [dict get $result statuses]
    }

    # compare with the benches on the schematic
    set agreement {}
    if {${-source} eq "schematic" && ${-agree} eq "yes"} {
        set bench [run_benches $spec $rows]
        set agreement [agreement $spec $figures $bench]
        puts [agreement_table $agreement]
    }

    # write the reports
    set commit [commit]
    set report [report $path ${-source} $spec $verdicts $agreement $commit $seconds]
    iss::cace::write_file build/check/csa/check.md $report
    puts "wrote build/check/csa/check.md"
    if {${-rows} eq "all"} {
        if {[llength $agreement]} {
            iss::cace::write_file doc/reports/check.md $report
            puts "wrote doc/reports/check.md"
        }
        write_datasheet $path ${-source} $spec $verdicts $result $commit
    }

    # fail on a binding row or a disagreement
    set failed [lmap {name verdict} $verdicts {
        expr {[dict get $verdict status] eq "fail" ? $name : [continue]}
    }]
    set disagree [lmap entry $agreement {
        expr {[dict get $entry ok] ? [continue] : "[dict get $entry row] at [dict get $entry corner]"}
    }]
    if {[llength $disagree]} {
        iss::fail "CACE and the bench on the schematic disagree: [join $disagree {, }]"
    }
    if {[llength $failed]} {
        iss::fail "binding rows failed: [join $failed {, }]"
    }
    puts "iss check csa: every binding row holds at every corner"
}

# ---- the path ----

# The path that the setup chose, from its record: dict of kind, venv, line
# The record's first line is "installed cace VERSION in VENV" or
# "failed: REASON".
proc iss::check::path {record} {
    if {![file isfile $record]} {
        iss::fail "no install record $record: run make cace (or .ci/run) first"
    }
    set lines [iss::read_lines $record "no install record"]
    set line [string trim [lindex $lines 0]]
    if {[regexp {^installed cace (\S+) in (\S+)$} $line -> version venv]} {
        set program [file join $venv bin cace]
        if {![file isdirectory $venv] || ![file executable $program]} {
            iss::fail "$record says CACE $version is in $venv, but $program is missing: run make cace again"
        }
        # name the environment relative to the project, as the reports are read on other machines
        set shown $venv
        set here [file normalize [pwd]]
        if {[string first $here/ [file normalize $venv]] == 0} {
            set shown [string range [file normalize $venv] [string length $here/] end]
        }
        return [dict create kind cace venv $venv version $version line "CACE $version from $shown"]
    }
    if {[regexp {^failed: (.+)$} $line -> reason]} {
        return [dict create kind plain reason $reason \
            line "the plain path: the project's ngspice control scripts, because CACE did not install ($reason)"]
    }
    iss::fail "$record:1: not an install record: '$line'"
}

# ---- corners ----

# Library with one section per corner and one with mismatch: the kit's
# model files for the process and the res and MIM cap corner, the
# temperature and the supply
proc iss::check::corners_lib {spec} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines [list "* Corners of specs/csa.yaml for the CACE templates, written by iss check csa"]
    foreach corner [dict get $spec corners] {
        foreach {suffix switch} {{} 0 _mismatch 1} {
            set name [dict get $corner name]$suffix
            set process [dict get $corner process]
            set res [dict get {nominal nom high high low low} [dict get $corner res]]
            set cap [dict get {nominal nom high high low low} [dict get $corner cap]]
            set rescap [format "res_%s__cap_%s" \
                [dict get {nominal typical high high low low} [dict get $corner res]] \
                [dict get {nominal typical high high low low} [dict get $corner cap]]]
            lappend lines ".lib $name" ".param MC_MM_SWITCH=$switch" ".param MC_PR_SWITCH=0" \
                ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"
            foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
                    continuous/parameters_cap_$cap.spice continuous/models_global.spice continuous/models_fet.spice \
                    continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
                    continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
                    rescap/$rescap.spice rescap/${rescap}__lin.spice] {
                set full [file join $kit $file]
                if {![file isfile $full]} {
                    iss::fail "corner $name: the kit has no $full"
                }
                lappend lines ".include $full"
            }
            lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" ".endl $name"
        }
    }
    return "[join $lines \n]\n"
}

# ---- the CACE path ----

# Run CACE on the rows: dict of values (row -> list of corner and SI value),
# statuses (row -> Pass, Fail, ...), plots (row -> PNG files), logs
proc iss::check::run_cace {venv tree datasheet source jobs rows factors} {
    set program [file normalize [file join $venv bin cace]]
    set runs [file normalize build/check/csa/runs]
    file delete -force $runs
    file mkdir $runs

    # CACE skips the layout measure on the schematic, so area runs on the layout
    set electrical [lmap row $rows {expr {[tool $tree $row] eq "magic_area" ? [continue] : $row}}]
    set layout [lmap row $rows {expr {[tool $tree $row] eq "magic_area" ? $row : [continue]}}]
    set calls {}
    if {$source eq "schematic"} {
        if {[llength $electrical]} {lappend calls schematic schematic $electrical}
        if {[llength $layout]} {lappend calls layout layout $layout}
    } else {
        lappend calls $source $source $rows
    }

    set result [dict create values {} statuses {} plots {} logs {}]
    foreach {label netlist names} $calls {
        set log [file join $runs $label.log]
        set command [list env PDK_ROOT=$::env(PDK_ROOT) PDK=sky130A OMP_NUM_THREADS=1 \
            $program [file normalize $datasheet] -s $netlist -j $jobs --run-path [file join $runs $label] \
            --no-progress-bar -p {*}$names]
        puts "  running CACE on the $netlist: [join $names {, }] (log $log)"
        flush stdout
        set status 0
        if {[catch {exec {*}$command >$log 2>@1} message options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "not run ($message)"}]
        }
        dict lappend result logs $log

        # 0: every limit met; 2: a limit missed; any other: the run failed
        if {$status ni {0 2}} {
            iss::fail "CACE exited with $status on the $netlist, so iss check csa fails (the plain path is not tried):\n[log_errors $log]"
        }
        set found [glob -nocomplain -directory [file join $runs $label] RUN_*]
        if {[llength $found] != 1} {
            iss::fail "CACE left [llength $found] run folders in [file join $runs $label], not one"
        }
        set run [lindex $found 0]
        set statuses [read_summary [file join $run summary.md]]
        foreach row $names {
            if {![dict exists $statuses $row]} {
                iss::fail "[file join $run summary.md] has no line for $row"
            }
            set entry [dict get $statuses $row]
            dict set result statuses $row [dict get $entry status]
            # convert the summary's area, given in the row's unit, to SI as the runs are
            if {[tool $tree $row] eq "magic_area"} {
                if {![iss::spec::finite [dict get $entry value]]} {
                    iss::fail "[file join $run summary.md] gives no area"
                }
                dict set result values $row [list [list all [expr {[dict get $entry value] * [dict get $factors $row]}]]]
                continue
            }
            set csv [file join $run parameters $row simulation_summary.csv]
            dict set result values $row [read_values $csv $row [single_corner $tree $row]]
            foreach png [glob -nocomplain -directory [file join $run parameters $row] *.png] {
                dict lappend result plots $row $png
            }
        }
    }
    return $result
}

# Error lines of a CACE log, or its last lines
proc iss::check::log_errors {log} {
    if {![file isfile $log]} {return "(no log $log)"}
    set lines [iss::read_lines $log "no CACE log"]
    set errors [lsearch -all -inline -regexp $lines {ERROR|rror:|Traceback}]
    if {![llength $errors]} {set errors [lrange $lines end-10 end]}
    return "  [join [lrange $errors 0 11] "\n  "]"
}

# Tool of a row in the datasheet tree
proc iss::check::tool {tree row} {
    set tool [dict get $tree parameters $row tool]
    if {$tool eq "magic_area"} {return magic_area}
    return [lindex [dict keys $tool] 0]
}

# The one corner of a row whose conditions name one, else {}
proc iss::check::single_corner {tree row} {
    if {[dict exists $tree parameters $row conditions corner enumerate]} {
        set corners [dict get $tree parameters $row conditions corner enumerate]
        if {[llength $corners] == 1} {return [lindex $corners 0]}
    }
    set corners [dict get $tree default_conditions corner enumerate]
    if {[llength $corners] == 1} {return [lindex $corners 0]}
    return {}
}

# Status and value of each result in a CACE summary.md: dict of result and
# {status S value V}, the value the first of the min, typ and max values that
# has one. Fails on a missing file or table.
proc iss::check::read_summary {file} {
    set lines [iss::read_lines $file "CACE wrote no summary"]
    set header -1
    set result {}
    foreach line $lines {
        if {![string match "|*" $line]} continue
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim [string map [list \u200b {}] $cell]}]
        if {$header < 0} {
            if {[lindex $cells 0] eq "Parameter"} {
                set header [lsearch -exact $cells Status]
                set columns $cells
                if {$header < 0 || [llength $cells] != 10} {
                    iss::fail "$file: the summary table has no Status column or not ten columns"
                }
            }
            continue
        }
        if {[string match ":*" [lindex $cells 0]] || [string match "-*" [lindex $cells 0]]} continue
        if {[llength $cells] != 10} {
            iss::fail "$file: unparsed summary line '$line'"
        }
        set name [lindex $cells 2]
        if {![regexp {^(Pass|Fail|Skip|Error|Unknown|Cancel)} [lindex $cells 9] -> status]} {
            iss::fail "$file: no status for $name in '$line'"
        }
        set value {}
        foreach column {4 6 8} {
            if {[regexp {^([-+0-9.eE]+)} [lindex $cells $column] -> number] && [iss::spec::finite $number]} {
                set value $number
                break
            }
        }
        dict set result $name [dict create status $status value $value]
    }
    if {$header < 0} {
        iss::fail "$file: no summary table"
    }
    return $result
}

# SI values of one result in a CACE simulation_summary.csv: list of corner
# and value. Fails on a missing file, column or value.
proc iss::check::read_values {file name corner} {
    package require csv
    set lines [iss::read_lines $file "CACE wrote no simulation summary"]
    set header [csv::split [lindex $lines 0]]
    set column [lsearch -exact $header $name]
    set at [lsearch -exact $header corner]
    if {$column < 0} {
        iss::fail "$file: no column $name in '[lindex $lines 0]'"
    }
    if {$at < 0 && $corner eq ""} {
        iss::fail "$file: no corner column, and the row runs at more than one corner"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        set cells [csv::split $line]
        if {[llength $cells] != [llength $header]} {
            iss::fail "$file:$number: [llength $cells] cells, not [llength $header]"
        }
        set value [lindex $cells $column]
        if {![iss::spec::finite $value]} {
            iss::fail "$file:$number: $name is '$value', not a finite number"
        }
        lappend values [list [expr {$at < 0 ? $corner : [lindex $cells $at]}] $value]
    }
    if {![llength $values]} {
        iss::fail "$file: no values of $name"
    }
    return $values
}

# Every failed or unknown result of CACE against the verdicts of iss
proc iss::check::agree_with_cace {verdicts statuses} {
    dict for {row verdict} $verdicts {
        set status [dict get $statuses $row]
        set stretch [expr {[dict get $verdict kind] eq "stretch"}]
        set expected [expr {[dict get $verdict status] eq "fail" ? "Fail" : "Pass"}]
        if {$stretch} {set expected Pass}
        if {$status ne $expected} {
            iss::fail "CACE says $status for $row, but its figures give [dict get $verdict status]: undecided"
        }
    }
}

# ---- the plain path ----

# Run the datasheet's templates with the project's ngspice control scripts,
# as CACE would: dict of values and statuses, as run_cace gives
proc iss::check::run_plain {tree source jobs rows} {
    if {$source ne "schematic"} {
        iss::fail "the plain path runs the schematic only: the extraction of -source $source is CACE's"
    }
    foreach tool {xschem ngspice python3} {
        if {[auto_execok $tool] eq ""} {iss::fail "$tool is not on the PATH"}
    }
    set netlist [file normalize build/netlist/csa.spice]
    if {![file isfile $netlist]} {
        iss::fail "no schematic netlist $netlist: run make"
    }
    set folder [file normalize build/check/csa/plain]
    file delete -force $folder
    file mkdir $folder $::env(HOME)/.xschem

    set root [pwd]
    set runs {}
    set reads {}
    set result [dict create values {} statuses {} plots {} logs {}]
    foreach row $rows {
        if {[tool $tree $row] eq "magic_area"} {
            lassign [iss::area::gds_box build/layout/csa.gds] x0 y0 x1 y1
            dict set result values $row [list [list all [expr {($x1 - $x0) * ($y1 - $y0) * 1e-12}]]]
            continue
        }
        set config [dict get $tree parameters $row tool ngspice]
        set template [dict get $config template]
        set text [iss::cace::read_file [file join cace templates $template]]
        set sets [condition_sets $tree $row $text]
        set collate [expr {[dict exists $config collate] ? [dict get $config collate] : ""}]
        set index 0
        foreach set $sets {
            set inner [list $set]
            if {$collate ne ""} {
                set inner {}
                foreach value [dict get $set $collate] {
                    lappend inner [dict replace $set $collate $value]
                }
            }
            set position 0
            foreach values $inner {
                set dir [file join $folder $row run_$index]
                if {$collate ne ""} {set dir [file join $dir run_$position]}
                file mkdir $dir
                set reserved [dict create root $root simpath $dir filename [file rootname $template] \
                    N $index DUT_path $netlist PDK_ROOT $::env(PDK_ROOT) PDK sky130A \
                    templates [file normalize cace/templates] DUT_name csa netlist_source schematic jobs 1]
                netlist_template $text [dict merge $values $reserved] $dir $template
                lappend runs "$row/run_$index/$position" [file join $dir [file rootname $template].spice]
                dict lappend reads $row [list $index $position [dict get $values corner] \
                    [file join $dir [file rootname $template]_$index.data]]
                incr position
            }
            incr index
        }
    }

    # run every deck, then read what each wrote
    if {[llength $runs]} {
        set finished [iss::ngspice::run_all $runs $jobs 1]
        dict for {name run} $finished {
            if {[dict get $run status] != 0} {
                iss::fail "ngspice $name failed (exit [dict get $run status]):\n[join [lrange [split [dict get $run output] \n] end-8 end] \n]"
            }
        }
    }
    dict for {row entries} $reads {
        set config [dict get $tree parameters $row tool ngspice]
        set variables [dict get $config variables]
        set collected {}
        foreach entry $entries {
            lassign $entry index position corner file
            set numbers [read_data $file [llength $variables]]
            foreach variable $variables number $numbers {
                if {$variable ne "null"} {dict lappend collected $index [list $corner $variable $number]}
            }
        }
        set values {}
        dict for {index items} $collected {
            set corner [lindex $items 0 0]
            if {[dict exists $config script]} {
                set numbers [lmap item $items {lindex $item 2}]
                lappend values [list $corner [run_script [dict get $config script] $numbers]]
            } else {
                foreach item $items {
                    if {[lindex $item 1] eq $row} {lappend values [list $corner [lindex $item 2]]}
                }
            }
        }
        dict set result values $row $values
    }
    return $result
}

# Condition sets of a row: list of dicts of condition and value, every
# condition that the template names, from the row's conditions or else the
# datasheet's defaults
proc iss::check::condition_sets {tree row text} {
    variable ::iss::cace::reserved
    set names {}
    foreach {whole name} [regexp -all -inline $::iss::cace::placeholder $text] {
        if {$name ni $reserved && $name ni $names} {lappend names $name}
    }
    set collate {}
    if {[dict exists $tree parameters $row tool ngspice collate]} {
        set collate [dict get $tree parameters $row tool ngspice collate]
    }
    set sets [list {}]
    foreach name $names {
        if {[dict exists $tree parameters $row conditions $name]} {
            set spec [dict get $tree parameters $row conditions $name]
        } elseif {[dict exists $tree default_conditions $name]} {
            set spec [dict get $tree default_conditions $name]
        } else {
            iss::fail "condition $name of [dict get $tree parameters $row tool ngspice template] is set neither by $row nor by default_conditions"
        }
        if {[dict exists $spec enumerate]} {
            set values [dict get $spec enumerate]
        } elseif {[dict exists $spec typical]} {
            set values [list [dict get $spec typical]]
        } else {
            iss::fail "condition $name of $row has neither enumerate nor typical"
        }
        if {$name eq $collate} {
            set sets [lmap set $sets {dict set set $name $values}]
            continue
        }
        set next {}
        foreach set $sets {
            foreach value $values {lappend next [dict set set $name $value]}
        }
        set sets $next
    }
    return $sets
}

# Substitute one template, and netlist it with xschem as CACE does
proc iss::check::netlist_template {text values dir template} {
    set map {}
    foreach {whole name} [regexp -all -inline $::iss::cace::placeholder $text] {
        if {![dict exists $values $name]} {
            iss::fail "$template: no value for CACE\{$name\}"
        }
        lappend map $whole [dict get $values $name]
    }
    iss::cace::write_file [file join $dir $template] [string map $map $text]

    # copy the DUT symbol as a primitive, so that the netlist holds its instance only
    set symbol [iss::cace::read_file design/csa/csa.sym]
    iss::cace::write_file [file join $dir csa.sym] [string map {type=subcircuit type=primitive} $symbol]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    set spice [file rootname $template].spice
    # netlist in the run folder, with the symbol and the templates on the path, as CACE does
    set tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :[file join $dir csa.sym]; append XSCHEM_LIBRARY_PATH :[file normalize cace/templates]"
    if {[catch {exec sh -c {cd "$1" && shift && exec xschem "$@"} sh $dir -n -s -r -x -q --rcfile $rc \
            --tcl $tcl -o $dir -N $spice [file join $dir $template] 2>@1} message]} {
        iss::fail "xschem could not netlist [file join $dir $template]: $message"
    }
    set deck [file join $dir $spice]
    set lines [iss::read_lines $deck "xschem wrote no netlist"]
    if {[lsearch -regexp $lines {(^|=)\?}] >= 0} {
        iss::fail "$deck: a tcleval of the template did not evaluate"
    }
    if {[set at [lsearch -regexp $lines {IS MISSING}]] >= 0} {
        iss::fail "$deck: xschem found no symbol: [lindex $lines $at]"
    }
    set init [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit]
    file copy -force $init [file join $dir .spiceinit]
}

# Numbers of one data file: exactly COUNT of them
proc iss::check::read_data {file count} {
    set lines [iss::read_lines $file "ngspice wrote no data"]
    set words [regexp -all -inline {\S+} [join $lines " "]]
    if {[llength $words] != $count} {
        iss::fail "$file: [llength $words] values, not $count"
    }
    foreach word $words {
        if {![iss::spec::finite $word]} {
            iss::fail "$file: '$word' is not a finite number"
        }
    }
    return $words
}

# A statistic of the datasheet's script, run outside CACE
proc iss::check::run_script {script numbers} {
    set file [file join cace scripts $script]
    if {![file isfile $file]} {
        iss::fail "no script $file"
    }
    if {[catch {exec python3 $file {*}$numbers 2>@1} output]} {
        iss::fail "$file failed: $output"
    }
    set value [string trim $output]
    if {![iss::spec::finite $value]} {
        iss::fail "$file printed '$value', not a finite number"
    }
    return $value
}

# ---- judging ----

# Figures of every row in spec units: dict of row and list of corner and value
proc iss::check::figures {spec plan result rows} {
    set figures {}
    foreach row $rows {
        if {![dict exists $result values $row]} {
            iss::fail "the run gave no figure for $row"
        }
        set factor [dict get $plan rows $row factor]
        dict set figures $row [lmap item [dict get $result values $row] {
            list [lindex $item 0] [expr {[lindex $item 1] / $factor}]
        }]
    }
    return $figures
}

# Verdict of each row: dict of row and {kind K status pass|fail|missed
# least {corner value} greatest {corner value} worst {corner value}}.
# A stretch row that misses is "missed", never "fail".
proc iss::check::judge {spec figures} {
    set verdicts {}
    dict for {row items} $figures {
        set limits [dict get $spec rows $row]
        if {![llength $items]} {
            iss::fail "no figure for $row"
        }
        foreach item $items {
            if {![iss::spec::finite [lindex $item 1]]} {
                iss::fail "$row at [lindex $item 0] is '[lindex $item 1]', not a finite number"
            }
        }
        set least [lindex $items 0]
        set greatest [lindex $items 0]
        foreach item $items {
            if {[lindex $item 1] < [lindex $least 1]} {set least $item}
            if {[lindex $item 1] > [lindex $greatest 1]} {set greatest $item}
        }
        set min [dict get $limits min]
        set max [dict get $limits max]
        set met 1
        if {$min ne "" && [lindex $least 1] < $min} {set met 0}
        if {$max ne "" && [lindex $greatest 1] > $max} {set met 0}

        # take the side nearer its limit, by its share of the limit
        if {$min ne "" && $max ne ""} {
            set low [expr {([lindex $least 1] - $min) / abs($min)}]
            set high [expr {($max - [lindex $greatest 1]) / abs($max)}]
            set worst [expr {$low < $high ? $least : $greatest}]
        } elseif {$min ne ""} {
            set worst $least
        } else {
            set worst $greatest
        }
        set kind [dict get $limits kind]
        set status [expr {$met ? "pass" : ($kind eq "stretch" ? "missed" : "fail")}]
        dict set verdicts $row [dict create kind $kind status $status least $least \
            greatest $greatest worst $worst]
    }
    return $verdicts
}

# Limit of a row as text
proc iss::check::limit_text {limits} {
    set min [dict get $limits min]
    set max [dict get $limits max]
    if {$min ne "" && $max ne ""} {return "$min to $max"}
    if {$min ne ""} {return "at least $min"}
    return "at most $max"
}

proc iss::check::number {value} {
    return [format %.4g $value]
}

# Worst figure of a verdict with its corner, or both ends of a row with two limits
proc iss::check::worst_text {limits verdict} {
    if {[dict get $limits min] ne "" && [dict get $limits max] ne ""} {
        lassign [dict get $verdict least] low lowValue
        lassign [dict get $verdict greatest] high highValue
        return "[number $lowValue] ($low) to [number $highValue] ($high)"
    }
    lassign [dict get $verdict worst] corner value
    return "[number $value] ($corner)"
}

# Printed table of the verdicts
proc iss::check::table {spec verdicts} {
    set lines [list [format "%-24s %-12s %-10s %-18s %-8s %s" row worst corner limit unit status]]
    dict for {row verdict} $verdicts {
        set limits [dict get $spec rows $row]
        lassign [dict get $verdict worst] corner value
        set status [dict get $verdict status]
        if {[dict get $verdict kind] eq "stretch"} {append status " (stretch)"}
        lappend lines [format "%-24s %-12s %-10s %-18s %-8s %s" $row [number $value] $corner \
            [limit_text $limits] [dict get $limits unit] $status]
    }
    return [join $lines \n]
}

# ---- agreement with the bench ----

# Run the project's benches on the schematic with signoff sim: dict of
# bench, corner, at and figure
proc iss::check::run_benches {spec rows} {
    variable benches
    set wanted {}
    foreach row $rows {
        set bench [lindex [split [dict get $spec rows $row figure] .] 0]
        if {$bench ne "csa" && $bench ni $wanted} {lappend wanted $bench}
    }
    set jobs {}
    foreach bench $wanted {
        set command [list signoff sim signoff/csa.toml $bench --schematic]
        set at [dict get $benches $bench]
        if {$at ne ""} {lappend command --at $at}
        lappend jobs "bench $bench" $command
    }
    puts "  running the benches on the schematic: [join $wanted {, }]"
    set found {}
    dict for {label result} [iss::rounds::parallel [pwd] $jobs] {
        lassign $result status output
        set bench [lindex $label 1]
        # signoff sim exits 1 where a row misses on the schematic
        if {$status != 0 && ![regexp {missed on the schematic} $output]} {
            iss::fail "signoff sim $bench failed:\n$output"
        }
        set found [iss::sim_figures $found $bench $output]
    }
    return $found
}

# Each row and corner that both measure: list of dicts of row, corner,
# cace, bench, gap, tolerance, ok
proc iss::check::agreement {spec figures bench} {
    variable ::iss::cace::agreeENC
    variable ::iss::cace::agreeOther
    set entries {}
    dict for {row items} $figures {
        set limits [dict get $spec rows $row]
        lassign [split [dict get $limits figure] .] name figure

        # compare the area with the box of the GDS top cell, as the sizer reads it
        if {$name eq "csa"} {
            lassign [iss::area::gds_box build/layout/csa.gds] x0 y0 x1 y1
            foreach item $items {
                lappend entries [compare $row [lindex $item 0] [lindex $item 1] \
                    [expr {($x1 - $x0) * ($y1 - $y0)}] $agreeOther]
            }
            continue
        }
        set at [join [lmap {key value} [dict get $limits at] {string cat $key = $value}] " "]
        set tolerance [expr {$figure eq "enc_e" ? $agreeENC : $agreeOther}]
        foreach item $items {
            lassign $item corner value
            if {[dict get $limits samples] ne ""} {
                set path [list $name $corner sigma $figure]
            } else {
                set path [list $name $corner $at $figure]
            }
            if {![dict exists $bench {*}$path]} {
                iss::fail "the bench $name printed no $figure at $corner[expr {$at eq {} ? {} : " $at"}]"
            }
            set reference [dict get $bench {*}$path]
            lappend entries [compare $row $corner $value $reference $tolerance]
        }
    }
    return $entries
}

# One comparison of CACE against the bench
proc iss::check::compare {row corner value reference tolerance} {
    if {$reference == 0} {
        iss::fail "the bench gives 0 for $row at $corner, so no relative gap"
    }
    set gap [expr {($value - $reference) / abs($reference)}]
    return [dict create row $row corner $corner cace $value bench $reference gap $gap \
        tolerance $tolerance ok [expr {abs($gap) <= $tolerance}]]
}

proc iss::check::agreement_table {entries} {
    set lines [list [format "%-24s %-8s %-12s %-12s %-9s %s" row corner run bench gap within]]
    foreach entry $entries {
        lappend lines [format "%-24s %-8s %-12s %-12s %+8.2f%% %s" [dict get $entry row] [dict get $entry corner] \
            [number [dict get $entry cace]] [number [dict get $entry bench]] [expr {100 * [dict get $entry gap]}] \
            [expr {[dict get $entry ok] ? "yes" : "NO"}] ]
    }
    return [join $lines \n]
}

# ---- reports ----

# Commit of the work tree, and whether it holds changes
proc iss::check::commit {} {
    if {[catch {exec git rev-parse --short HEAD 2>/dev/null} hash]} {
        return "no git commit"
    }
    if {[catch {exec git status --porcelain --untracked-files=no 2>/dev/null} changes]} {set changes ?}
    return [commit_text $hash $changes]
}

# Keep the hash a string: expr would read 0643017 as an octal number
proc iss::check::commit_text {hash changes} {
    if {$changes eq ""} {
        return $hash
    }
    return "$hash with changes"
}

proc iss::check::report {path source spec verdicts agreement commit seconds} {
    set lines [list "Path: [dict get $path line]." "" \
        "# Check of csa" "" \
        "Written by iss check csa: -source $source at commit $commit, the datasheet ran in $seconds s. The five corners of the specification are one CACE condition, because CACE crosses every condition with every other. Each names a section of build/check/csa/corners.lib with its process, supply, temperature and res and MIM cap corner, since CACE has no MIM corner condition of its own." "" \
        "| Row | Worst (corner) | Limit | Unit | Status |" "|---|---|---|---|---|"]
    dict for {row verdict} $verdicts {
        set limits [dict get $spec rows $row]
        set status [dict get $verdict status]
        if {[dict get $verdict kind] eq "stretch"} {append status " (stretch)"}
        lappend lines "| $row | [worst_text $limits $verdict] | [limit_text $limits] | [dict get $limits unit] | $status |"
    }
    if {[llength $agreement]} {
        lappend lines "" "## CACE against the bench on the schematic" "" \
            "Each figure of the run above against \`signoff sim signoff/csa.toml BENCH --schematic\` at the same corner. They must agree within 5%, ENC within 10%." "" \
            "| Row | Corner | Run | Bench | Gap | Within |" "|---|---|---|---|---|---|"
        foreach entry $agreement {
            lappend lines [format "| %s | %s | %s | %s | %+.2f%% | %s |" [dict get $entry row] [dict get $entry corner] \
                [number [dict get $entry cace]] [number [dict get $entry bench]] [expr {100 * [dict get $entry gap]}] \
                [expr {[dict get $entry ok] ? "yes" : "no"}]]
        }
    }
    return "[join $lines \n]\n"
}

# Worst extracted figure of each row from the last signoff run, and whether
# that run's inputs are this build's: dict of rows (row -> corner value) and same
proc iss::check::signoff_figures {spec} {
    set report build/signoff/csa/report.json
    set values build/signoff/csa/spec/values.csv
    if {![file isfile $report] || ![file isfile $values]} {
        return [dict create rows {} same 0 note "no signoff run report in build/signoff/csa"]
    }
    package require json
    package require sha256
    set data [json::json2dict [iss::cace::read_file $report]]
    set same 1
    set changed {}
    dict for {file hash} [dict get $data inputs] {
        if {![file isfile $file] || [sha2::sha256 -hex -file $file] ne $hash} {
            set same 0
            lappend changed $file
        }
    }
    set extracted [iss::rounds::extracted $values]
    set verdicts [judge $spec [dict map {row corners} $extracted {
        set items {}
        dict for {corner value} $corners {lappend items [list $corner $value]}
        set items
    }]]
    set note [expr {$same ? "the last signoff run, on this build's inputs" : "the last signoff run, on an earlier build ([join $changed {, }] changed since)"}]
    return [dict create rows $verdicts same $same note $note]
}

# Current of a sweep label with its unit: 50n gives 50 nA
proc iss::check::current_text {label} {
    if {![regexp {^(-?[0-9.]+)([pnu])$} $label -> number prefix]} {
        iss::fail "leakage '$label' is not a number with p, n or u"
    }
    return "$number ${prefix}A"
}

# Lines of the datasheet's leakage section from a leak sweep table
proc iss::check::leakage_lines {file} {
    if {![file exists $file]} {
        iss::fail "no leakage sweep at $file: run tclsh scripts/leak_sweep.tcl"
    }
    set summary [iss::leak::summary $file]
    set rows [dict get $summary rows]
    set netlists [lsort -unique [lmap row $rows {dict get $row figures netlist}]]
    if {[llength $netlists] != 1} {
        iss::fail "$file mixes the netlists [join $netlists {, }]"
    }
    set range {}
    foreach side {into out} {
        set label [dict get $summary tolerated $side]
        dict set range $side [expr {$label eq "" ? "at none of the sweep's points" : "up to [current_text [string trimleft $label -]]"}]
    }
    set lines [list "" "## Sensor leakage" "" \
        "Sensor leakage flows through MF in either sign. MF carries no more DC current than its replica current, so leakage into \`in\` above it takes \`out\` towards \`vss\`, and leakage out of \`in\` lifts \`out\` and shortens the reset. The table gives the sweep of \`scripts/leak_sweep.tcl\` on the [lindex $netlists 0] netlist (\`$file\`): the largest shift of the output level over the five corners, and whether the shift stays within 50 mV and the gain, rise time and reset decay of a 1 fC pulse hold their rows at every corner with that leakage flowing." "" \
        "| Leakage | Largest shift (mV) | Corner | Gain (mV/fC) | Rise (ns) | Decay (us) | Holds |" \
        "|---|---|---|---|---|---|---|"]
    set labels {}
    foreach row $rows {
        set label [dict get $row label]
        if {$label ni $labels} {lappend labels $label}
        lappend byLabel($label) $row
    }
    foreach label $labels {
        set worst [dict get $summary worst $label]
        set shift ""
        set held 1
        set figures {gain_mv_fc {} rise_ns {} decay_us {}}
        foreach row $byLabel($label) {
            if {[dict get $row corner] eq $worst} {set shift [dict get $row figures shift_mv]}
            if {![dict get $row held]} {set held 0}
            foreach column {gain_mv_fc rise_ns decay_us} {
                set value [dict get $row figures $column]
                if {$value ne $iss::leak::missing} {dict lappend figures $column $value}
            }
        }
        set count [llength $byLabel($label)]
        set spans [lmap column {gain_mv_fc rise_ns decay_us} {
            set values [dict get $figures $column]
            set text [expr {[llength $values] ? "[format %.4g [tcl::mathfunc::min {*}$values]] to [format %.4g [tcl::mathfunc::max {*}$values]]" : "none"}]
            if {[llength $values] && [llength $values] < $count} {
                append text " ([expr {$count - [llength $values]}] without a figure)"
            }
            set text
        }]
        if {$shift ne $iss::leak::missing} {set shift [format %.4g $shift]}
        lappend lines "| [current_text $label] | $shift | $worst | [join $spans { | }] | [expr {$held ? "yes" : "no"}] |"
    }
    lappend lines "" "The shift stays within 50 mV, and gain, rise and decay hold, for leakage into \`in\` [dict get $range into] and for leakage out of \`in\` [dict get $range out]."
    return $lines
}

# doc/datasheet.md and its plots
proc iss::check::write_datasheet {path source spec verdicts result commit} {
    variable ::iss::cace::pins
    set signoff [signoff_figures $spec]
    set mark [expr {[dict get $signoff same] ? "" : " (earlier build)"}]
    set dirty [expr {[string match "*with changes" $commit] ? " (not a commit: the tree held changes)" : ""}]
    set lines [list "<!-- Generated by iss check csa from its run and the last signoff run report; do not edit. -->" \
        "" "# csa datasheet" "" \
        "The charge-sensitive amplifier \`csa\` for 100 fF to 400 fF sensor pads on SKY130's 3.3 V devices. This page is written by \`iss check csa\`; run it again to bring it up to date." "" \
        "## Pins" "" "| Pin | Direction | Kind | Description |" "|---|---|---|---|"]
    dict for {pin about} $pins {
        lassign $about direction type description
        lappend lines "| $pin | $direction | $type | $description |"
    }
    lappend lines "" "## Conditions" "" "| Corner | Process | Supply (V) | Temperature (C) | Res and MIM cap |" "|---|---|---|---|---|"
    foreach corner [dict get $spec corners] {
        lappend lines "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] | [dict get $corner cap] |"
    }
    lappend lines "" "Each row is judged at every corner, with positive charge into \`in\`, a 1 uA reference into \`ibias\` and 50 fF on \`out\`. With negative charge (electrons drawn out of \`in\`) the block fails charge_gain and nonlinearity, so it does not serve an electron-collecting sensor. CACE crosses all its conditions and has no MIM corner of its own, so the datasheet gives each corner as one condition whose section of the corner library holds the process, supply, temperature and res and MIM cap corner." \
        "" "## Rows" "" \
        "This run: [dict get $path line], on the $source, commit $commit$dirty. After extraction: [dict get $signoff note]." "" \
        "| Row | Kind | Limit | Unit | This run, worst (corner) | After extraction, worst (corner) | Status |" "|---|---|---|---|---|---|---|"
    dict for {row verdict} $verdicts {
        set limits [dict get $spec rows $row]
        set extracted "none"
        if {[dict exists $signoff rows $row]} {
            set extracted "[worst_text $limits [dict get $signoff rows $row]]$mark"
        }
        lappend lines "| $row | [dict get $limits kind] | [limit_text $limits] | [dict get $limits unit] | [worst_text $limits $verdict] | $extracted | [dict get $verdict status] |"
    }

    lappend lines {*}[leakage_lines doc/reports/leak_sweep.csv]

    # copy the plots that CACE drew
    lappend lines "" "## Plots" ""
    set plotted 0
    foreach row {charge_gain enc_100f enc_400f} {
        if {![dict exists $result plots $row]} continue
        foreach png [dict get $result plots $row] {
            set name "datasheet_[file tail $png]"
            file mkdir doc
            file copy -force $png [file join doc $name]
            lappend lines "!\[$row over the corners\]($name)" ""
            incr plotted
        }
    }
    if {!$plotted} {
        lappend lines "This run drew no plots: [expr {[dict get $path kind] eq "cace" ? "CACE drew none" : "the plain path draws none"}]."
    }
    iss::cace::write_file doc/datasheet.md "[join $lines \n]\n"
    puts "wrote doc/datasheet.md"
}
