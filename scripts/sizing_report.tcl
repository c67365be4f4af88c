#!/usr/bin/env tclsh
# Sizing report of the CSA
#
# Usage, from the project root after `iss size csa` and a whole
# `signoff run signoff/csa.toml` of the block it wrote:
#     tclsh scripts/sizing_report.tcl ?OUTPUT? ?RECORD? ?VALUES? ?PARAMS? ?SWEEP? ?MARKS?
# OUTPUT defaults to doc/reports/sizing.md, RECORD to the sizer's
# build/size/csa/pick.txt, VALUES to the sign-off run's values.csv, PARAMS
# to design/csa/params.tcl and SWEEP to the sweep's doc/reports/enc_area.csv.
# MARKS, doc/reports/enc_area_marks.csv by default, is rewritten with the
# hand-sized block and the pick for the plot of area against ENC.

lassign [concat $argv [lrange {doc/reports/sizing.md build/size/csa/pick.txt
    build/signoff/csa/spec/values.csv design/csa/params.tcl doc/reports/enc_area.csv
    doc/reports/enc_area_marks.csv} [llength $argv] end]] \
    output record values params sweep marks
set corners {tt ss_cold ss_hot ff_cold ff_hot}

# hand-sized block: area and worst extracted ENC at 100 fF and 400 fF
set firstArea 2399.3
set firstEnc {100f 99.7 400f 243.9}

# signed-off block of the common-centroid floor plan, before the placement
# was searched
set fixedArea 2980.5

proc fail {message} {
    puts stderr "sizing_report: $message"
    exit 1
}

proc read_text {file} {
    if {[catch {open $file} f]} {fail "cannot read $file"}
    set text [read $f]
    close $f
    return $text
}

# Read the sizer's record
puts "reading $record"
set predicted {}
set bindings {}
set shortlist {}
set checks {}
set rounds {}
set passes {}
set reasonsOf {}
foreach line [split [string trim [read_text $record]] \n] {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        "#" {set command [string range $line [string last "iss size csa -" $line] end]}
        count - grid - feasible - seconds {set info([lindex $words 0]) [lindex $words 1]}
        point {set point [lrange $words 1 end]}
        row {
            lassign $words - row where value slack
            dict set predicted $row $where [list $value $slack]
        }
        check {
            lassign $words - corner - headroom - fold
            dict set checks $corner [list $headroom $fold]
        }
        shortlist {lappend shortlist [lrange $words 1 end]}
        round {
            lassign $words - round row where model bench correction
            if {$row eq "point"} {
                dict set rounds $round point [lindex $words 3]
                dict set rounds $round same [lindex $words 5]
            } elseif {[llength $words] == 7} {
                dict set rounds $round rows $row $where [list $model $bench $correction]
            } else {
                fail "unparsed line of $record: $line"
            }
        }
        pass {
            lassign $words - pass row where value
            if {$row eq "point"} {
                dict set passes $pass point $where
            } elseif {$row eq "reason"} {
                dict lappend reasonsOf $pass [join [lrange $words 3 end] " "]
            } elseif {[llength $words] == 5} {
                dict set passes $pass rows $row $where $value
            } else {
                fail "unparsed line of $record: $line"
            }
        }
        binding {
            lassign $words - corner row slack
            dict set bindings $corner [list $row $slack]
        }
        model - space {}
        default {fail "unparsed line of $record: $line"}
    }
}
foreach key {count grid feasible seconds} {
    if {![info exists info($key)]} {fail "$record holds no $key"}
}

# Read the extracted figures of the sign-off run
puts "reading $values"
set extracted {}
foreach line [lrange [split [string trim [read_text $values]] \n] 1 end] {
    if {![regexp {^([a-z0-9_]+),("[^"]*"|[^,]*),([-+0-9.eE]+),[^,]*,(\w+)$} $line -> row where value netlist]} {
        fail "unparsed line of values.csv: $line"
    }
    if {$netlist ne "layout"} continue
    set where [string trim [lindex [split [string trim $where \"] " ,"] 0]]
    if {$row eq "area"} {set where all}
    dict set extracted $row $where $value
}

# Rows against the extracted block
set lines {}
lappend lines "| Row | Corner | Predicted | Extracted | Error |" "|---|---|---:|---:|---:|"
set worst {}
dict for {row places} $predicted {
    dict for {where pair} $places {
        lassign $pair value slack
        if {![dict exists $extracted $row $where]} {fail "no extracted $row at $where"}
        set measured [dict get $extracted $row $where]
        set error [expr {100.0 * ($value / $measured - 1.0)}]
        lappend lines [format "| %s | %s | %.4g | %.4g | %+.1f%% |" $row $where $value $measured $error]
        if {![dict exists $worst $row] || abs($error) > abs([dict get $worst $row])} {
            dict set worst $row $error
        }
    }
}
set rowTable [join $lines \n]

# Binding rows and the sizes chosen
set bind [list "| Corner | Binding row | Inside its tightened limit |" "|---|---|---:|"]
dict for {corner pair} $bindings {
    lappend bind [format "| %s | %s | %.1f%% |" $corner [lindex $pair 0] [expr {100.0 * [lindex $pair 1]}]]
}
set sizes [interp create -safe]
if {[catch {$sizes eval [read_text $params]} message]} {fail "$params: $message"}
set chosen [list "| Device | Size |" "|---|---|"]
foreach {device text} {
    M1 {[format "%.2f / %.2f um in %d fingers, %.2f uA" $M1_W $M1_L $M1_NF $I1]}
    M3 {[format "%d units of %.2f / %.2f um, %.2f uA" $M3_M $M3_W $M3_L $I3]}
    MB1 {[format "%.2f / %.2f um" $MB1_W $MB1_L]}
    M4 {[format "%d units of %.2f / %.2f um, %.2f uA" $M4_M $M4_W $M4_L $I4]}
    MC {[expr {$MC_M ? [format "%d units of %.2f / %.2f um, %s%s" $MC_M $MC_W $MC_L [expr {$MC_PLACE eq "row" ? "in rows of their own" : "in the leftover of the rows"}] [expr {$MC_MIM eq "yes" ? [format ", each with a MIM of %.2f by %.2f um" $MCM_W $MCM_L] : ""}]] : "none"}]}
    CF {[format "%.2f um side" $CF_SIDE]}
    supply {[format "%.2f uA from the formulas" $IDD]}
    placement {[format "rows of %d um, %s, blocks %s" $FP_WIDTH [expr {$FP_FOLD eq "yes" ? "long chains and groups folded" : "nothing folded"}] [dict get {flow "in signal-flow order" size "longest first" height "tallest first"} $FP_ORDER]]}
} {
    lappend chosen "| $device | [$sizes eval [list subst $text]] |"
}

# Parts of the box, from the floor plan of the sizes
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] design csa floorplan.tcl]
set values {}
foreach name [$sizes eval {info vars}] {
    if {[$sizes eval [list array exists $name]]} continue
    dict set values $name [$sizes eval [list set $name]]
}
if {[catch {floorplan::breakdown [floorplan::plan $values]} parts]} {fail "the floor plan of $params failed: $parts"}
set total [dict get $parts total]
set spaceLines [list "| Part | Area (um^2) | Share |" "|---|---:|---:|"]
foreach {key label} {devices "Devices, MC and CF included" filter "  of which MC and its MIMs" cf "  of which CF"
        dummies "Dummies" rings "Guard rings, their spacing and the hvi margin" channels "Routing channels"
        empty "Empty space"} {
    lappend spaceLines [format "| %s | %.1f | %.1f%% |" $label [dict get $parts $key] [expr {100.0 * [dict get $parts $key] / $total}]]
}
lappend spaceLines [format "| Box | %.1f | 100%% |" $total]
set largest [lindex [lsort -real -decreasing -index 1 [lmap key {devices dummies rings channels empty} {
    list $key [dict get $parts $key]}]] 0 0]
set holder [dict get {devices "the devices" dummies "the dummies" rings "the guard rings" channels "the routing channels"
    empty "empty space"} $largest]

# Filters that a sign-off pass judged after extraction, from the record
# of signed-off points
set signedFile specs/csa_signed.txt
set filterLines [list "| Point | MC | enc_400f at tt, ss_cold, ss_hot, ff_cold, ff_hot (e-) | Worst against 270 e- |" "|---|---|---|---:|"]
set signedPoint {}
foreach line [split [read_text $signedFile] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq "point"} {
        set signedPoint [lrange $words 1 end]
        continue
    }
    if {[lindex $words 0] ne "enc_400f" || ![llength $signedPoint]} continue
    set figures [lmap corner $corners {
        set at [lsearch -exact $words $corner]
        if {$at < 0} {fail "$signedFile holds no enc_400f of $signedPoint at $corner"}
        format %.1f [lindex $words [expr {$at + 1}]]
    }]
    set mc [lindex [lsearch -inline -glob $signedPoint MC=*] 0]
    set filterWorst [tcl::mathfunc::max {*}$figures]
    lappend filterLines [format "| `%s` | %s | %s | %.1f, %s |" [join $signedPoint " "] [string range $mc 3 end] \
        [join $figures ", "] $filterWorst [expr {$filterWorst <= 270.0 ? "within" : "past"}]]
}

# Rounds: the model on the schematic and the bench, round by round
set roundText "No correction round was run: the search used the corrections of `specs/csa_corrections.txt` as they stood."
set roundErrors {}
if {[dict size $rounds]} {
    set header "| Row | Corner |"
    set rule "|---|---|"
    dict for {round entry} $rounds {
        append header " Round $round model | Round $round bench |"
        append rule "---:|---:|"
    }
    set lines [list "$header Predicted | Extracted |" "$rule---:|---:|"]
    set first [lindex [dict keys $rounds] 0]
    dict for {row places} [dict get $rounds $first rows] {
        dict for {where triple} $places {
            set line "| $row | $where |"
            dict for {round entry} $rounds {
                if {![dict exists $entry rows $row $where]} {fail "round $round holds no $row at $where"}
                lassign [dict get $entry rows $row $where] model bench
                append line [format " %.4g | %.4g |" $model $bench]
                set error [expr {100.0 * ($model / $bench - 1.0)}]
                if {![dict exists $roundErrors $row $round] || abs($error) > abs([dict get $roundErrors $row $round])} {
                    dict set roundErrors $row $round $error
                }
            }
            set predictedValue [expr {[dict exists $predicted $row $where] ? [format %.4g [lindex [dict get $predicted $row $where] 0]] : "-"}]
            set extractedValue [expr {[dict exists $extracted $row $where] ? [format %.4g [dict get $extracted $row $where]] : "-"}]
            lappend lines "$line $predictedValue | $extractedValue |"
        }
    }
    set roundLines {}
    dict for {round entry} $rounds {
        lappend roundLines "- Round $round simulated `[string map {, " "} [dict get $entry point]]`; [expr {[dict get $entry same] ? "the search that followed picked a point that a round had simulated, so the rounds stopped" : "the search that followed picked a new point"}]."
    }
    set roundText "[join $roundLines \n]\n\n[join $lines \n]"
}

# Sign-off passes
set passText "No sign-off pass was run by the sizer."
if {[dict size $passes]} {
    set passLines {}
    dict for {pass entry} $passes {
        set reasons [expr {[dict exists $reasonsOf $pass] ? [dict get $reasonsOf $pass] : {}}]
        lappend passLines "- Pass $pass judged `[string map {, " "} [dict get $entry point]]` after extraction: [expr {[llength $reasons] ? "it sized again because [join $reasons {; }]" : "every held row was met and no extraction factor moved by more than 2%"}]."
    }
    set passText [join $passLines \n]
}

# Say where the prediction meets the extracted figure by construction: the
# pass before the last judged the pick itself, and a round simulated it
set circular ""
set passNames [dict keys $passes]
set roundPoints [lmap r [dict keys $rounds] {dict get $rounds $r point}]
set gridPoint [join [lsearch -all -inline -not -glob $point CF_SIDE=*] ,]
set factorPass {}
if {[llength $passNames] >= 2 && [dict get $passes [lindex $passNames end-1] point] eq $gridPoint} {
    set factorPass [lindex $passNames end-1]
}

# Say so where the run stopped because the search came back to the last pass's point
if {[llength $passNames]} {
    set lastPass [lindex $passNames end]
    if {[dict get $passes $lastPass point] eq $gridPoint
            && [dict exists $reasonsOf $lastPass] && [llength [dict get $reasonsOf $lastPass]]} {
        set factorPass $lastPass
        append passText "\n\nThe search after pass $lastPass picked that pass's point again under its own factors, so the run stopped there. The extracted figures of every judged point are kept in `specs/csa_signed.txt`, and the search holds a point that it has judged to them as well as to its models."
    }
}
if {$factorPass ne "" && $gridPoint in $roundPoints} {
    set circular " Here the last search took the corrections of a round and the factors of sign-off pass $factorPass, both of this same point, so each prediction meets the extracted figure by construction, and the models' own errors show in the rounds below. baseline_sigma has no factor, and its 40 samples differ between the two netlists."
}

# Largest model error per row, before and after the rounds
set errorLines [list "| Row | Models as they are, against the bench (round 1) | Corrected models, against the bench (last round) | Prediction against the extracted block |" "|---|---:|---:|---:|"]
dict for {row error} $worst {
    set before -
    set after -
    if {[dict exists $roundErrors $row]} {
        set before [format %+.1f%% [lindex [dict values [dict get $roundErrors $row]] 0]]
        set after [format %+.1f%% [lindex [dict values [dict get $roundErrors $row]] end]]
    }
    lappend errorLines [format "| %s | %s | %s | %+.1f%% |" $row $before $after $error]
}

# Shortlist against Magic
set short [list "| Candidate | Model (um^2) | Magic (um^2) |" "|---|---:|---:|"]
foreach entry $shortlist {
    lassign $entry index model magic text
    lappend short [format "| %s | %s | %s |" [string map {, " "} $text] $model $magic]
}

# Write the report
# Sweep of the least area against the ENC target
set sweepLines {}
set sweepRows 0
set pickPoint [lindex [split $point " "] 0]
foreach line [split [string trim [read_text $sweep]] \n] {
    if {[string index $line 0] eq "#" || [string match pad,* $line]} continue
    set fields [split $line ,]
    if {[llength $fields] != 6} {fail "unparsed line of $sweep: $line"}
    lassign $fields pad target sweptArea enc from where
    incr sweepRows
    set checked "model only"
    if {[lrange [split $where " "] 0 end-1] eq [lrange [split $point " "] 0 end-1]} {
        set checked "the pick, simulated and extracted"
    }
    lappend sweepLines [format "| %s | %s | %s | %s | %s | %s |" $pad $target $sweptArea $enc $where $checked]
}
if {$sweepRows} {
    set sweepText "| Pad | ENC target (e-) | Least area (um^2) | Model ENC (e-) | Pick | Figures |\n|---|---:|---:|---:|---|---|\n[join $sweepLines \n]"
} else {
    set sweepText "No sweep has been run: `$sweep` holds no rows."
}

# Marks of the built blocks for the plot
set area [dict get $extracted area all]
set markLines [list "# Written by scripts/sizing_report.tcl: area and worst extracted ENC over the five corners of the hand-sized block (Design review record, section Noise of the bias reference) and of the pick of design/csa/params.tcl (its sign-off run)" \
    "label,pad,enc_e,area_um2"]
foreach {pad enc} $firstEnc {
    lappend markLines "hand-sized block,$pad,$enc,$firstArea"
}
foreach {pad row} {100f enc_100f 400f enc_400f} {
    if {![dict exists $extracted $row]} {fail "no extracted $row in $values"}
    lappend markLines [format "signed-off pick,%s,%.1f,%.1f" $pad [tcl::mathfunc::max {*}[dict values [dict get $extracted $row]]] $area]
}
set f [open $marks w]
puts $f [join $markLines \n]
close $f
puts "wrote $marks"

set text "# Sizing of the CSA

The sizes in `design/csa/params.tcl` were written by

    [string trim $command]

and the block was then built with `make` and judged with `signoff run signoff/csa.toml`. The figures below come from that run (extracted netlist) and from the sizer's record `build/size/csa/pick.txt`. This report was written by `scripts/sizing_report.tcl`.

## Pick

The grid point chosen is `$point`. The block measures [format %.1f $area] um^2 with its guard rings, against [format %.1f $firstArea] um^2 for the first, hand-sized block ([format %+.1f%% [expr {100.0 * ($area / $firstArea - 1.0)}]]) and [format %.1f $fixedArea] um^2 for the common-centroid floor plan before its placement was searched ([format %+.1f%% [expr {100.0 * ($area / $fixedArea - 1.0)}]]). The last search judged $info(count) candidates over a coarse grid of $info(grid) points, and $info(feasible) met every held row with its margin. Its sizing run took [format %.0f $info(seconds)] s with its correction rounds.

[join $chosen \n]

The row of least slack at each corner, as predicted:

[join $bind \n]

## Where the area goes

The floor plan of these sizes splits its box as below. A device counts by its contacts and gate, the channels run across the rows' width, and the rings take everything outside the rows and channels. The largest part is $holder, against the project's goal of 1200 um^2.

[join $spaceLines \n]

## Reference filter

The filter of the reference noise takes one of two forms here: MOS capacitor units in rows of their own or in the leftover of the rows, each with or without a MIM stacked within its gate. A series device into the gate of M3 is not in the grid, since no bench has shown one that filters at every corner (design review, row S4). Each form that a sign-off pass judged has the noise bench at the five corners after extraction, at 400 fF, where the filter matters most, against the stretch row's 300 e- tightened by the sizer's 10% margin:

[join $filterLines \n]

## Rows predicted against the extracted block

Each prediction is the sizer's model at the corner, times the extraction factor of the last sign-off run where the row has one (`specs/csa_extraction.txt`).$circular

$rowTable

## Correction rounds

Each round simulated its pick with the project's benches on the schematic at the five corners and corrected every model by the bench over the model at that pick. The model column is the model with the corrections that the round started from.

$roundText

## Sign-off passes

$passText

## Largest model error per row

[join $errorLines \n]

## Area model against Magic

[join $short \n]

## Least area against the ENC target

`iss size csa -sweep-enc` searched the models with the committed corrections and extraction factors at each target, and `make plots` draws the curve with the hand-sized block and the pick as `build/plots/enc_area.png`. Only the pick's own point has been simulated and extracted. Every other area is a model figure. A curve stands at the target, which the sizer tightens by its 10% ENC margin, and each mark at the block's worst extracted ENC.

$sweepText
"
set f [open $output w]
puts -nonewline $f $text
close $f
puts "wrote $output"
