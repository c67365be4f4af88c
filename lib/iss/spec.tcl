# Spec file reader

namespace eval iss::spec {
    variable kit sky130
    variable rowNames {
        enc_100f charge_gain nonlinearity rise_time rise_time_full_scale
        supply_current area enc_400f leakage_baseline_shift baseline_sigma
        reset_decay
    }
    variable rowKeys {figure min max unit at kind held margin reason samples statistic}
    variable cornerKeys {name process vdd temp res cap}
    variable processes {tt ss ff}
    variable parasitics {nominal high low}
    variable encRows {enc_100f enc_400f}
}

# Read and check a spec file: dict of kit, corners and rows
proc iss::spec::read {file} {
    variable kit

    if {[catch {package require yaml}]} {
        iss::fail "tcllib's yaml package is not installed, so $file cannot be read"
    }
    if {![file isfile $file] || ![file readable $file]} {
        iss::fail "spec file $file does not exist or cannot be read"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel

    # parse, then check the shape before any field
    # tcllib's parser never returns from a last line of blanks alone, as a
    # file cut short can end, so trailing blanks are dropped first.
    set text "[string trimright $text]\n"
    if {[catch {::yaml::yaml2dict -stream $text} data]} {
        iss::fail "$file does not parse as YAML: $data"
    }
    if {[catch {dict size $data} size] || $size == 0} {
        iss::fail "$file does not parse as YAML into kit, corners and rows"
    }
    dict for {key value} $data {
        if {$key ni {kit corners rows}} {
            iss::fail "$file: unknown key '$key' at the top (known: kit, corners, rows)"
        }
    }
    foreach key {kit corners rows} {
        if {![dict exists $data $key]} {
            iss::fail "$file: $key is missing"
        }
    }

    if {[dict get $data kit] ne $kit} {
        iss::fail "$file: kit '[dict get $data kit]' is not on this machine ($kit)"
    }

    set corners {}
    set index 0
    foreach corner [dict get $data corners] {
        incr index
        lappend corners [check_corner $file $index $corner $corners]
    }
    if {![llength $corners]} {
        iss::fail "$file: the corner list is empty"
    }

    set rows [check_rows $file [dict get $data rows]]
    return [dict create kit $kit corners $corners rows $rows]
}

# Check one corner against the ones before it
proc iss::spec::check_corner {file index corner earlier} {
    variable cornerKeys
    variable processes
    variable parasitics

    if {[catch {dict size $corner}]} {
        iss::fail "$file: corner $index is not a map of [join $cornerKeys {, }]"
    }
    set label "corner $index"
    if {[dict exists $corner name]} {
        set label "corner '[dict get $corner name]'"
    }
    dict for {key value} $corner {
        if {$key ni $cornerKeys} {
            iss::fail "$file: $label has an unknown key '$key' (known: [join $cornerKeys {, }])"
        }
    }
    foreach key $cornerKeys {
        if {![dict exists $corner $key] || [dict get $corner $key] eq ""} {
            iss::fail "$file: $label has no $key"
        }
    }

    set name [dict get $corner name]
    if {[lsearch -exact -index 1 $earlier $name] >= 0} {
        iss::fail "$file: corner '$name' is given twice"
    }
    if {[dict get $corner process] ni $processes} {
        iss::fail "$file: corner '$name' has an unknown process '[dict get $corner process]' (known: [join $processes {, }])"
    }
    foreach key {vdd temp} {
        if {![finite [dict get $corner $key]]} {
            iss::fail "$file: corner '$name' has a $key that is not a number: '[dict get $corner $key]'"
        }
    }
    if {[dict get $corner vdd] <= 0} {
        iss::fail "$file: corner '$name' has a vdd that is not positive: [dict get $corner vdd]"
    }
    foreach key {res cap} {
        if {[dict get $corner $key] ni $parasitics} {
            iss::fail "$file: corner '$name' has $key '[dict get $corner $key]' (known: [join $parasitics {, }])"
        }
    }

    set checked {}
    foreach key $cornerKeys {
        dict set checked $key [dict get $corner $key]
    }
    return $checked
}

# Check the rows: every known row exactly once, each complete
proc iss::spec::check_rows {file given} {
    variable rowNames

    if {[catch {dict size $given}]} {
        iss::fail "$file: rows is not a map of row names"
    }
    set rows {}
    dict for {name row} $given {
        if {$name ni $rowNames} {
            iss::fail "$file: unknown row '$name' (known: [join $rowNames {, }])"
        }
        dict set rows $name [check_row $file $name $row]
    }
    foreach name $rowNames {
        if {![dict exists $rows $name]} {
            iss::fail "$file: row $name is missing"
        }
    }
    return $rows
}

proc iss::spec::check_row {file name row} {
    variable rowKeys

    if {[catch {dict size $row}]} {
        iss::fail "$file: row $name is not a map of [join $rowKeys {, }]"
    }
    dict for {key value} $row {
        if {$key ni $rowKeys} {
            iss::fail "$file: row $name has an unknown key '$key' (known: [join $rowKeys {, }])"
        }
    }
    set checked [dict create figure {} min {} max {} unit {} at {} kind {} held {} \
        margin {} reason {} samples {} statistic {}]
    foreach key {figure unit kind margin} {
        if {![dict exists $row $key] || [dict get $row $key] eq ""} {
            iss::fail "$file: row $name has no $key"
        }
    }
    dict set checked figure [dict get $row figure]
    dict set checked unit [dict get $row unit]

    # limits
    if {![dict exists $row min] && ![dict exists $row max]} {
        iss::fail "$file: row $name has neither min nor max"
    }
    foreach side {min max} {
        if {![dict exists $row $side]} continue
        set limit [dict get $row $side]
        if {![finite $limit]} {
            iss::fail "$file: row $name has a $side that is not a number: '$limit'"
        }
        # A negative limit is refused because the margin would loosen it.
        if {$limit < 0} {
            iss::fail "$file: row $name has a negative $side ($limit), which a margin would loosen"
        }
        dict set checked $side $limit
    }
    if {[dict get $checked min] ne "" && [dict get $checked max] ne ""
            && [dict get $checked min] >= [dict get $checked max]} {
        iss::fail "$file: row $name has min [dict get $checked min] not below max [dict get $checked max]"
    }

    # margin
    set margin [dict get $row margin]
    if {![finite $margin]} {
        iss::fail "$file: row $name has a margin that is not a number: '$margin'"
    }
    if {$margin < 0 || $margin >= 1} {
        iss::fail "$file: row $name has margin $margin outside \[0, 1)"
    }
    dict set checked margin $margin

    # conditions
    if {[dict exists $row at]} {
        set at [dict get $row at]
        if {[catch {dict size $at}]} {
            iss::fail "$file: row $name has an 'at' that is not a map: '$at'"
        }
        dict for {key value} $at {
            if {$value eq ""} {
                iss::fail "$file: row $name has no value for '$key' in 'at'"
            }
        }
        dict set checked at $at
    }
    if {[dict exists $row samples] != [dict exists $row statistic]} {
        iss::fail "$file: row $name needs both samples and statistic, or neither"
    }
    if {[dict exists $row samples]} {
        set samples [dict get $row samples]
        if {![string is integer -strict $samples] || $samples < 2} {
            iss::fail "$file: row $name has samples '$samples', not a whole number of 2 or more"
        }
        if {[dict get $row statistic] eq ""} {
            iss::fail "$file: row $name has no statistic"
        }
        dict set checked samples $samples
        dict set checked statistic [dict get $row statistic]
    }

    # kind, held and reason
    set kind [dict get $row kind]
    dict set checked kind $kind
    switch -- $kind {
        binding {
            if {[dict exists $row held]} {
                iss::fail "$file: row $name is binding, so it may not carry held (the sizer holds every binding row)"
            }
            set held 1
        }
        stretch {
            if {![dict exists $row held]} {
                iss::fail "$file: stretch row $name needs held: true or held: false"
            }
            set held [dict get $row held]
            if {![string is boolean -strict $held]} {
                iss::fail "$file: row $name has held '$held', not true or false"
            }
            set held [expr {$held ? 1 : 0}]
        }
        default {
            iss::fail "$file: row $name has kind '$kind' (known: binding, stretch)"
        }
    }
    dict set checked held $held
    if {$held && [dict exists $row reason]} {
        iss::fail "$file: row $name is held, so it takes no reason"
    }
    if {!$held} {
        if {![dict exists $row reason] || [string trim [dict get $row reason]] eq ""} {
            iss::fail "$file: row $name is not held and needs a reason"
        }
        if {[string first \n [string trim [dict get $row reason]]] >= 0} {
            iss::fail "$file: row $name has a reason of more than one line"
        }
        dict set checked reason [string trim [dict get $row reason]]
    }

    # keep some room between the tightened limits
    lassign [tightened $checked] low high
    if {$low ne "" && $high ne "" && $low >= $high} {
        iss::fail "$file: row $name has margin $margin, which leaves no room between min and max"
    }
    return $checked
}

proc iss::spec::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} finite] && $finite}]
}

# Limits of a row after its margin
# Rounded to 12 digits, so 40 * 1.02 reads 40.8.
proc iss::spec::tightened {row} {
    set margin [dict get $row margin]
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low ne ""} {
        set low [expr {double([format %.12g [expr {$low * (1.0 + $margin)}]])}]
    }
    if {$high ne ""} {
        set high [expr {double([format %.12g [expr {$high * (1.0 - $margin)}]])}]
    }
    return [list $low $high]
}

proc iss::spec::find_row {spec name} {
    if {![dict exists $spec rows $name]} {
        iss::fail "the spec has no row '$name' (known: [join [dict keys [dict get $spec rows]] {, }])"
    }
    return [dict get $spec rows $name]
}

# Return {min max} of a row after its margin, empty for a side without a limit
proc iss::spec::limits {spec name} {
    return [tightened [find_row $spec $name]]
}

# Set the ENC rows' max to a tighter target, before margin
proc iss::spec::tighten {spec enc {pad both}} {
    variable encRows

    if {![finite $enc] || $enc <= 0} {
        iss::fail "-enc must be a positive number of e- rms, not '$enc'"
    }

    # at one pad, the other pad's row is not held
    switch -- $pad {
        both {set names $encRows}
        100f {
            set names enc_100f
            dict set spec rows enc_400f held 0
        }
        400f {set names enc_400f}
        default {iss::fail "-enc-at wants 100f, 400f or both, not '$pad'"}
    }
    foreach name $names {
        set row [find_row $spec $name]
        set max [dict get $row max]
        if {$max eq ""} {
            iss::fail "row $name has no max for -enc to tighten"
        }
        if {$enc > $max} {
            iss::fail "-enc $enc is looser than the spec's $max [dict get $row unit]"
        }
        if {$enc < $max} {
            dict set spec rows $name max $enc
        }
    }
    return $spec
}

# Return the names of the rows that the sizer must meet
proc iss::spec::held {spec} {
    set names {}
    dict for {name row} [dict get $spec rows] {
        if {[dict get $row held]} {
            lappend names $name
        }
    }
    return $names
}

# Return the stretch rows that are only reported: dict of name and reason
proc iss::spec::reported {spec} {
    set reasons {}
    dict for {name row} [dict get $spec rows] {
        if {![dict get $row held]} {
            dict set reasons $name [dict get $row reason]
        }
    }
    return $reasons
}

# Read the locked toml files through python3's tomllib: dict of kit, corners, rows
# Rows of later files add to those of earlier ones, and a name given twice is an error.
proc iss::spec::locked {files} {
    set script {
import json, sys, tomllib
kit, corners, rows = None, [], {}
for path in sys.argv[1:]:
    with open(path, "rb") as f:
        data = tomllib.load(f)
    kit = data.get("kit", kit)
    corners += data.get("corner", [])
    for row in data.get("spec", []):
        if row["name"] in rows:
            sys.exit(f"{path}: row {row['name']} is given twice")
        rows[row["name"]] = row
if kit is None or not corners or not rows:
    sys.exit("no kit, corner or spec row in " + " ".join(sys.argv[1:]))
print(json.dumps({"kit": kit, "corners": corners, "rows": rows}))
}
    package require json
    foreach file $files {
        if {![file readable $file]} {
            iss::fail "no locked limits at $file"
        }
    }
    if {[catch {exec python3 -c $script {*}$files 2>@1} text]} {
        iss::fail "the locked limits do not read: $text"
    }
    return [json::json2dict $text]
}

# Two values are the same as numbers when both are numbers, else as text
proc iss::spec::same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {$a == $b}]
    }
    return [expr {$a eq $b}]
}

# Differences between a spec read by iss::spec::read and the locked rows
proc iss::spec::differences {spec locked {report 0}} {
    set differences {}

    # kit
    if {[dict get $spec kit] ne [dict get $locked kit]} {
        lappend differences "kit: spec [dict get $spec kit], locked [dict get $locked kit]"
    }

    # corners by name
    set cornerKeys {name process vdd temp res cap}
    set specCorners {}
    foreach corner [dict get $spec corners] {
        dict set specCorners [dict get $corner name] $corner
    }
    set lockedCorners {}
    foreach corner [dict get $locked corners] {
        dict for {key value} $corner {
            if {$key ni $cornerKeys} {
                lappend differences "corner [dict get $corner name]: locked key '$key' has no place in the spec file"
            }
        }
        dict set lockedCorners [dict get $corner name] $corner
    }
    foreach name [lsort -unique [concat [dict keys $specCorners] [dict keys $lockedCorners]]] {
        if {![dict exists $lockedCorners $name]} {
            lappend differences "corner $name: in the spec file only"
            if {$report} {puts "  corner $name: in the spec file only"}
            continue
        }
        if {![dict exists $specCorners $name]} {
            lappend differences "corner $name: in the locked limits only"
            if {$report} {puts "  corner $name: in the locked limits only"}
            continue
        }
        set count [llength $differences]
        foreach key {process vdd temp res cap} {
            set mine [dict get $specCorners $name $key]
            set theirs nominal
            if {[dict exists $lockedCorners $name $key]} {
                set theirs [dict get $lockedCorners $name $key]
            }
            if {![same $mine $theirs]} {
                lappend differences "corner $name: $key is '$mine' in the spec file, '$theirs' locked"
            }
        }
        set found [expr {[llength $differences] - $count}]
        if {$found} {
            if {$report} {puts "  corner $name: differs ($found)"}
        } else {
            if {$report} {puts "  corner $name: same"}
        }
    }

    # rows by name
    set rowKeys {name figure min max unit at stretch samples statistic about}
    set specRows [dict get $spec rows]
    set lockedRows [dict get $locked rows]
    foreach name [lsort -unique [concat [dict keys $specRows] [dict keys $lockedRows]]] {
        if {![dict exists $lockedRows $name]} {
            lappend differences "row $name: in the spec file only"
            if {$report} {puts "  row $name: in the spec file only"}
            continue
        }
        if {![dict exists $specRows $name]} {
            lappend differences "row $name: in the locked limits only"
            if {$report} {puts "  row $name: in the locked limits only"}
            continue
        }
        set count [llength $differences]
        set mine [dict get $specRows $name]
        set theirs [dict get $lockedRows $name]
        dict for {key value} $theirs {
            if {$key ni $rowKeys} {
                lappend differences "row $name: locked key '$key' has no place in the spec file"
            }
        }

        # fields, absent as empty
        foreach key {figure min max unit samples statistic} {
            set locked {}
            if {[dict exists $theirs $key]} {
                set locked [dict get $theirs $key]
            }
            if {![same [dict get $mine $key] $locked]} {
                lappend differences "row $name: $key is '[dict get $mine $key]' in the spec file, '$locked' locked"
            }
        }

        # kind from the stretch flag
        set kind binding
        if {[dict exists $theirs stretch] && [dict get $theirs stretch]} {
            set kind stretch
        }
        if {[dict get $mine kind] ne $kind} {
            lappend differences "row $name: kind is [dict get $mine kind] in the spec file, $kind locked"
        }

        # conditions, key by key
        set at {}
        if {[dict exists $theirs at]} {
            set at [dict get $theirs at]
        }
        set mineAt [dict get $mine at]
        if {[lsort [dict keys $mineAt]] ne [lsort [dict keys $at]]} {
            lappend differences "row $name: at is '$mineAt' in the spec file, '$at' locked"
        } else {
            dict for {key value} $at {
                if {[dict get $mineAt $key] ne $value} {
                    lappend differences "row $name: at $key is '[dict get $mineAt $key]' in the spec file, '$value' locked"
                }
            }
        }

        set found [expr {[llength $differences] - $count}]
        if {$found} {
            if {$report} {puts "  row $name: differs ($found)"}
        } else {
            if {$report} {puts "  row $name: same"}
        }
    }
    return $differences
}
