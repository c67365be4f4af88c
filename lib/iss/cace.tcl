# CACE datasheet and templates of the CSA

namespace eval iss::cace {
    variable datasheet cace/csa.yaml
    variable templates cace/templates
    variable scripts cace/scripts
    variable folder build/check/csa
    variable record build/cace/install.txt
    variable pinned 2.13.0

    # spec unit: CACE's spelling of it, and the factor from the spec unit to
    # the SI value that CACE compares (CACE scales every limit by its unit)
    variable units {
        "e- rms" {"e- rms" 1}
        mV/fC    {mV/fC 1e12}
        %        {% 0.01}
        ns       {ns 1e-9}
        us       {us 1e-6}
        uA       {uA 1e-6}
        mV       {mV 1e-3}
        V        {V 1}
        um^2     {µm² 1e-12}
    }

    # a CACE{name} in a schematic, where xschem escapes the braces
    variable placeholder {CACE\\\{([^ \}\t\\]+)\\\}}

    # names that CACE fills in itself; every other CACE{name} is a condition
    variable reserved {filename templates root simpath DUT_name netlist_source jobs N DUT_path PDK_ROOT PDK include_DUT random}

    # pins of csa and what the datasheet says of them
    variable pins {
        in    {input  signal "charge input from the sensor pad. It takes positive charge (holes, as from a p-on-n pad), so out steps down. Its sensor leakage returns through MF."}
        out   {output signal "output step, about 1/Cf per charge, back to its level through MF"}
        ibias {input  signal "bias: 1 uA into the pin from vdd"}
        vdd   {inout  power  "3.3 V supply, 3.0 V to 3.6 V"}
        vss   {inout  ground "ground"}
    }

    # agreement of CACE with the project's bench on the schematic
    variable agreeENC 0.10
    variable agreeOther 0.05
}

# ---- units and the plan of the datasheet ----

# CACE unit and SI factor of a spec unit
proc iss::cace::unit {unit} {
    variable units
    if {![dict exists $units $unit]} {
        iss::fail "unit '$unit' has no CACE spelling (known: [join [dict keys $units] {, }])"
    }
    return [dict get $units $unit]
}

# Template, column and factor of every row: dict of row and
# {template T column C factor F unit U tool ngspice|magic_area}, and the
# templates as dict of template and {bench B figures {...} mismatch 0|1}
proc iss::cace::plan {spec} {
    set rows {}
    set templates {}
    dict for {name row} [dict get $spec rows] {
        lassign [split [dict get $row figure] .] bench figure
        lassign [unit [dict get $row unit]] caceUnit factor
        if {$bench eq "csa"} {
            if {$figure ne "area_um2"} {
                iss::fail "row $name: the layout gives only its area, not $figure"
            }
            dict set rows $name [dict create tool magic_area template {} column 0 \
                factor $factor unit $caceUnit figure $figure]
            continue
        }
        set mismatch [expr {[dict get $row samples] ne ""}]
        set template [expr {$mismatch ? "${bench}_mismatch" : $bench}]
        if {![dict exists $templates $template]} {
            dict set templates $template [dict create bench $bench figures {} factors {} mismatch $mismatch]
        }
        set figures [dict get $templates $template figures]
        set column [lsearch -exact $figures $figure]
        if {$column < 0} {
            set column [llength $figures]
            dict set templates $template figures [linsert $figures end $figure]
            dict set templates $template factors [linsert [dict get $templates $template factors] end $factor]
        } elseif {[lindex [dict get $templates $template factors] $column] != $factor} {
            iss::fail "row $name: $bench.$figure has another unit in an earlier row"
        }
        dict set rows $name [dict create tool ngspice template $template column $column \
            factor $factor unit $caceUnit figure $figure]
    }
    return [dict create rows $rows templates $templates]
}

# ---- writing the datasheet ----

# A YAML scalar: bare where plain, else in double quotes
proc iss::cace::scalar {value} {
    if {[regexp {^[A-Za-z0-9_][A-Za-z0-9_.+/-]*$} $value] && $value ni {true false null yes no on off}} {
        return $value
    }
    return "\"[string map {\\ \\\\ \" \\\"} $value]\""
}

# A YAML flow list of scalars; null stays YAML's null
proc iss::cace::flow {values} {
    return "\[[join [lmap value $values {expr {$value eq "null" ? "null" : [scalar $value]}}] {, }]\]"
}

# The sizes above the anchor line of a params.tcl, as NAME=VALUE words
proc iss::cace::sizes {file} {
    set lines [iss::read_lines $file "no sizes file"]
    set words {}
    foreach line $lines {
        if {[string match "# ----*" $line]} break
        if {[regexp {^set (\w+) (\S+)$} $line -> name value]} {
            lappend words $name=$value
        }
    }
    if {![llength $words]} {
        iss::fail "$file holds no sizes above its anchor line"
    }
    return $words
}

# Text of the datasheet from a spec, the locked rows and a params.tcl
proc iss::cace::datasheet_text {spec locked paramsFile} {
    variable pins
    variable folder
    variable templates
    variable scripts
    set plan [plan $spec]
    set corners [lmap corner [dict get $spec corners] {dict get $corner name}]
    set lines {
        "# Generated by iss from specs/csa.yaml and design/csa/params.tcl; do not edit."
        "# Write it again with: iss check csa -write (iss size csa writes it at its end)."
        "# CACE 2.x datasheet of csa; iss check csa runs it."
    }
    lappend lines "name: csa"
    lappend lines "description: [scalar "Charge-sensitive amplifier for 100 fF to 400 fF sensor pads, sizes of params.tcl: [join [sizes $paramsFile] { }]"]"
    lappend lines "PDK: sky130A" "cace_format: 5.2"
    lappend lines "paths:" "  root: .." "  schematic: design/csa" "  layout: build/layout" \
        "  netlist: $folder/netlist" "  templates: $templates" "  scripts: $scripts" \
        "  runs: $folder/runs" "  documentation: $folder/doc"

    # list the pins
    lappend lines "pins:"
    dict for {pin about} $pins {
        lassign $about direction type description
        lappend lines "  $pin:" "    display: $pin" "    description: [scalar $description]" \
            "    type: $type" "    direction: $direction"
    }

    # give the five corners as one condition
    # CACE crosses every condition with every other, so process, supply,
    # temperature and the MIM corner ride together in one section of corners.lib.
    set words [lmap corner [dict get $spec corners] {
        format "%s (%s, %s V, %s C, res and MIM cap %s)" [dict get $corner name] \
            [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] [dict get $corner cap]
    }]
    lappend lines "default_conditions:" "  corner:" "    display: Corner" \
        "    description: [scalar "corners of the specification: [join $words {; }]. CACE crosses conditions and has no MIM corner of its own, so each corner is one section of $folder/corners.lib that iss check csa writes, with its process, supply, temperature and res and MIM cap corner"]" \
        "    enumerate: [flow $corners]"
    lappend lines "  cd:" "    display: Sensor capacitance" "    description: [scalar "sensor pad capacitance on in"]" \
        "    unit: F" "    typical: 100f"
    lappend lines "  ileak:" "    display: Sensor leakage" "    description: [scalar "sensor leakage current into in"]" \
        "    unit: A" "    typical: 0"

    # write one parameter per row
    lappend lines "parameters:"
    dict for {name row} [dict get $spec rows] {
        set where [dict get $plan rows $name]
        set about [expr {[dict exists $locked rows $name about] ? [dict get $locked rows $name about] : [dict get $row figure]}]
        if {[dict get $row kind] eq "stretch"} {
            append about "; a stretch row: printed, judges nothing"
        }
        lappend lines "  $name:" "    display: $name" "    description: [scalar $about]" \
            "    unit: [scalar [dict get $where unit]]" "    spec:" "      $name:"
        foreach {side key} {min minimum max maximum} {
            if {[dict get $row $side] eq ""} continue
            lappend lines "        $key:" "          value: [dict get $row $side]"
            if {[dict get $row kind] eq "stretch"} {
                lappend lines "          fail: false"
            }
        }
        if {[dict get $where tool] eq "magic_area"} {
            lappend lines "    tool: magic_area"
            continue
        }
        set template [dict get $where template]
        set count [llength [dict get $plan templates $template figures]]
        set variables [lrepeat $count null]
        lset variables [dict get $where column] [expr {[dict get $row samples] ne "" ? [dict get $where figure] : $name}]
        lappend lines "    tool:" "      ngspice:" "        template: $template.sch" \
            "        format: ascii" "        suffix: .data" "        variables: [flow $variables]"
        if {[dict get $row samples] ne ""} {
            if {[dict get $row statistic] ne "sigma"} {
                iss::fail "row $name: the datasheet has a script for sigma only, not [dict get $row statistic]"
            }
            set samples {}
            for {set sample 1} {$sample <= [dict get $row samples]} {incr sample} {lappend samples $sample}
            lappend lines "        collate: sample" "        script: sigma.py" "        script_variables: [flow [list $name]]"
        }

        # add the conditions that the row sets
        set conditions {}
        if {[dict get $row samples] ne ""} {
            lappend conditions "      corner:" "        description: [scalar "mismatch at the typical corner"]" \
                "        enumerate: [flow [lindex $corners 0]]"
            lappend conditions "      sample:" "        description: [scalar "mismatch sample, its seed"]" \
                "        enumerate: [flow $samples]"
        }
        dict for {condition value} [dict get $row at] {
            if {$condition ni {cd ileak}} {
                iss::fail "row $name: condition '$condition' is not a condition of the datasheet (known: cd, ileak)"
            }
            lappend conditions "      $condition:" "        typical: [scalar $value]"
        }
        if {[llength $conditions]} {
            lappend lines "    conditions:" {*}$conditions
        }

        # plot gain and ENC over the corners
        if {$name in {charge_gain enc_100f enc_400f}} {
            lappend lines "    plot:" "      ${name}_corners:" "        type: xyplot" \
                "        xaxis: corner" "        yaxis: $name"
        }
    }
    return "[join $lines \n]\n"
}

# ---- writing the templates ----

# Text of one template from its bench schematic: the DUT as CACE's
# primitive symbol, the corner and conditions in place of the bench's
# defaults, the bench's own measurement file, and a line that writes the
# figures in SI units for CACE
proc iss::cace::template_text {name entry benchFile} {
    variable folder
    set text [iss::cace::read_file $benchFile]
    set bench [dict get $entry bench]

    # instantiate the symbol that CACE copies next to the template
    set count [regsub -all {C \{design/csa/csa\.sym\}} $text {C {csa.sym}} text]
    if {$count != 1} {
        iss::fail "$benchFile: $count instances of design/csa/csa.sym, not one"
    }

    # replace the defaults by the corner, the DUT netlist and the conditions
    set pattern {C \{code_shown\.sym\} (\S+) (\S+) 0 0 \{name=defaults only_toplevel=true value="\n([^\n"]*)\n"\}\n}
    if {![regexp $pattern $text whole x y defaults]} {
        iss::fail "$benchFile: no code block named defaults with one line of .param"
    }
    if {![regexp {^\.param( \w+=\S+)+$} $defaults]} {
        iss::fail "$benchFile: the defaults block is not one .param line: $defaults"
    }
    set section "CACE\\{corner\\}"
    if {[dict get $entry mismatch]} {append section _mismatch}
    set overrides {}
    foreach word [lrange $defaults 1 end] {
        set parameter [lindex [split $word =] 0]
        if {$parameter in {cd ileak}} {
            lappend overrides "$parameter=CACE\\{$parameter\\}"
        }
    }
    set block [list ".lib CACE\\{root\\}/$folder/corners.lib $section" ".include CACE\\{DUT_path\\}" $defaults]
    if {[llength $overrides]} {lappend block ".param [join $overrides { }]"}
    if {[dict get $entry mismatch]} {lappend block ".option seed=CACE\\{sample\\}"}
    set conditions "C {code_shown.sym} $x $y 0 0 {name=conditions only_toplevel=true value=\"\n[join $block \n]\n\"}\n"
    set text [string map [list $whole $conditions] $text]

    # read the bench's own measurement file by the project's path
    set from {[xschem get current_dirname]/measure/}
    set to "CACE\\{root\\}/benches/measure/"
    if {[set at [string first $from $text]] < 0 || [string first $from $text [expr {$at + 1}]] >= 0} {
        iss::fail "$benchFile: the measure block does not read measure/$bench.spice once"
    }
    set text [string map [list $from $to] $text]

    # write the figures in SI units, one column each, where CACE reads them
    set lets {}
    set names {}
    set column 0
    foreach figure [dict get $entry figures] factor [dict get $entry factors] {
        lappend lets "let cace_$column = $figure * $factor"
        lappend names "\$&cace_$column"
        incr column
    }
    set data [list ".control" {*}$lets "echo [join $names { }] > CACE\\{simpath\\}/CACE\\{filename\\}_CACE\\{N\\}.data" ".endc"]
    set y2 [expr {$y + 240}]
    append text "C {code_shown.sym} $x $y2 0 0 {name=data only_toplevel=true value=\"\n[join $data \n]\n\"}\n"
    append text "T {Generated by iss check csa -write from benches/$bench.sch for CACE; do not edit.} 0 -800 0 0 0.4 0.4 {}\n"
    return $text
}

proc iss::cace::read_file {file} {
    if {![file isfile $file]} {
        iss::fail "no file $file"
    }
    set channel [open $file]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc iss::cace::write_file {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Every generated file: dict of path and text
proc iss::cace::generated {specFile paramsFile} {
    variable datasheet
    variable templates
    set spec [iss::spec::read $specFile]
    set locked [iss::spec::locked {signoff/csa.limits.toml signoff/csa.toml}]
    set files [dict create $datasheet [datasheet_text $spec $locked $paramsFile]]
    dict for {name entry} [dict get [plan $spec] templates] {
        dict set files [file join $templates $name.sch] \
            [template_text $name $entry benches/[dict get $entry bench].sch]
    }
    return $files
}

# Write the datasheet and the templates
proc iss::cace::write {specFile paramsFile} {
    dict for {file text} [generated $specFile $paramsFile] {
        write_file $file $text
        puts "wrote $file"
    }
}

# ---- reading the datasheet ----

# Entries of a datasheet as the generator writes it: a list of
# {line path value}, path the keys from the top, value a scalar, a list for
# a flow list, or {} for a key that opens a block. Fails on a line that is
# not of that shape, naming it.
proc iss::cace::parse {file text} {
    set entries {}
    set stack {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} continue
        if {![regexp {^( *)([A-Za-z_][A-Za-z0-9_]*): ?(.*)$} $line -> indent key rest]} {
            iss::fail "$file:$number: unparsed line '$line'"
        }
        set depth [string length $indent]
        if {$depth % 2} {
            iss::fail "$file:$number: indented by $depth spaces, not a multiple of two"
        }
        set depth [expr {$depth / 2}]
        if {$depth > [llength $stack]} {
            iss::fail "$file:$number: '$key' is indented deeper than the key that opens it"
        }
        set stack [lrange $stack 0 [expr {$depth - 1}]]
        set path [concat $stack [list $key]]
        foreach entry $entries {
            if {[lindex $entry 1] eq $path} {
                iss::fail "$file:$number: '[join $path .]' is given twice (first on line [lindex $entry 0])"
            }
        }
        set rest [string trim $rest]
        if {$rest eq ""} {
            lappend stack $key
            lappend entries [list $number $path {}]
        } else {
            lappend entries [list $number $path [value $file $number $rest]]
        }
    }
    return $entries
}

# A scalar or a flow list of scalars
proc iss::cace::value {file number text} {
    if {[string index $text 0] eq "\["} {
        if {[string index $text end] ne "\]"} {
            iss::fail "$file:$number: a list without its closing bracket: $text"
        }
        set inner [string trim [string range $text 1 end-1]]
        if {$inner eq ""} {return {}}
        return [lmap item [split $inner ,] {unquote $file $number [string trim $item]}]
    }
    return [unquote $file $number $text]
}

proc iss::cace::unquote {file number text} {
    if {[string index $text 0] eq "\""} {
        if {[string length $text] < 2 || [string index $text end] ne "\""} {
            iss::fail "$file:$number: a quoted value without its closing quote: $text"
        }
        return [string map {\\\" \" \\\\ \\} [string range $text 1 end-1]]
    }
    if {[regexp {[\[\]{}"#]} $text]} {
        iss::fail "$file:$number: unparsed value '$text'"
    }
    return $text
}

# Compare a datasheet with the one that the spec and sizes give; fail with
# the lines that differ. Returns the entries as a nested dict.
proc iss::cace::validate {file text expected} {
    set found [parse $file $text]
    set wanted [parse "the generated datasheet" $expected]
    set wantedPaths [dict create]
    foreach entry $wanted {dict set wantedPaths [lindex $entry 1] $entry}
    set foundPaths [dict create]
    foreach entry $found {dict set foundPaths [lindex $entry 1] $entry}

    set problems {}
    foreach entry $found {
        lassign $entry number path value
        set key [lindex $path end]
        if {![dict exists $wantedPaths $path]} {
            # keys under an unknown key are that key's problem
            if {[llength $path] > 1 && ![dict exists $wantedPaths [lrange $path 0 end-1]]} continue
            set parent [lindex $path end-1]
            if {$parent in {conditions default_conditions}} {
                lappend problems "$file:$number: unknown condition '$key'"
            } else {
                lappend problems "$file:$number: unknown key '$key' in [join [lrange $path 0 end-1] .]"
            }
            continue
        }
        set want [lindex [dict get $wantedPaths $path] 2]
        if {$value ne $want} {
            if {$key eq "value" && [lindex $path end-1] in {minimum maximum}} {
                lappend problems "$file:$number: the [lindex $path end-1] of [lindex $path 1] is $value, but specs/csa.yaml gives $want; refused"
            } else {
                lappend problems "$file:$number: [join $path .] is '$value', but specs/csa.yaml and params.tcl give '$want'"
            }
        }
    }
    foreach entry $wanted {
        lassign $entry number path value
        if {[dict exists $foundPaths $path]} continue
        # report only the top of a missing block
        if {[dict exists $wantedPaths [lrange $path 0 end-1]] && ![dict exists $foundPaths [lrange $path 0 end-1]] && [llength $path] > 1} continue
        set line [nearest $foundPaths $path]
        if {[lindex $path end] in {minimum maximum}} {
            lappend problems "$file:$line: [lindex $path 1] has no [lindex $path end] limit (specs/csa.yaml gives one)"
        } else {
            lappend problems "$file:$line: [join $path .] is missing"
        }
    }
    if {[llength $problems]} {
        set more [expr {[llength $problems] > 8 ? "\n  ... and [expr {[llength $problems] - 8}] more" : ""}]
        iss::fail "the datasheet differs from what specs/csa.yaml and params.tcl give (write it with iss check csa -write):\n  [join [lrange $problems 0 7] "\n  "]$more"
    }
    # build the tree of values; a key that opens a block holds what follows it
    set tree [dict create]
    foreach entry $found {
        lassign $entry number path value
        if {$value ne {}} {
            dict set tree {*}$path $value
        }
    }
    return $tree
}

# Line of the nearest enclosing key that a file has
proc iss::cace::nearest {foundPaths path} {
    while {[llength $path] > 1} {
        set path [lrange $path 0 end-1]
        if {[dict exists $foundPaths $path]} {
            return [lindex [dict get $foundPaths $path] 0]
        }
    }
    return 1
}
