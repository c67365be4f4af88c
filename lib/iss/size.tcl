# iss size csa

namespace eval iss::size {
    variable anchor "# ---- derived sizes below; fault patches add their overrides on the line after this one ----"
    variable evalsDefault 8000
    variable roundsDefault 3
    variable extractDefault 3
    variable progressEvery 250
    variable shortlistMax 6

    # shortlist: feasible candidates within this fraction of the least model area
    variable shortlistSpan 0.04

    # the layout draws M1 and the sink units in fingers of this width, and
    # the sizer's tables are characterised at it
    variable finger 2.0

    # search grid, coarse values first pass, fine values for the refinement
    # A matched group of one reference and N units is common-centroid only
    # when N is even, so M1's fingers (with MIR), M3's units (with MB1) and
    # M4's units (with MB3) take even counts.
    variable coarse {
        M1_L   {0.5 1 2}
        M1_NF  {2 4 6 8 10 12 14 16}
        UNIT_L {1 2 4 8}
        M3_M   {4 6 8}
        M4_M   {2}
        MC     {none fill:2:4 fill:2:8 fill:4:8 fill:4:8:mim row:1:5:10 row:1:5:10:mim
                row:1:5:20 row:1:5:20:mim row:1:10:20 row:1:10:20:mim row:2:10:20 row:2:10:20:mim}
    }
    # MC runs from the least filter capacitance to the most, so that a step
    # on this list is a step in filtering
    variable fine {
        M1_L   {0.5 1 2}
        M1_NF  {2 4 6 8 10 12 14 16}
        UNIT_L {1 2 4 8}
        M3_M   {4 6 8}
        M4_M   {2}
        MC     {none fill:2:4 fill:2:8 fill:4:4 row:1:5:10 fill:2:8:mim fill:4:8 fill:4:4:mim
                row:1:5:10:mim row:1:10:10 row:1:5:20 fill:4:8:mim row:1:10:10:mim row:1:5:20:mim
                row:2:5:20 row:1:10:20 row:2:5:20:mim row:1:10:20:mim row:2:10:20 row:3:10:20
                row:2:10:20:mim row:3:10:20:mim}
    }

    # sizes that the grid does not move
    variable fixed {
        IREF 1.0
        M2_W 8.0 M2_L 0.5 M2_NF 2
        M4_W 1.0 M4_L 4.0
        M5_W 2.0 M5_L 1.0
        MB2_W 1.0 MB3_W 1.0 MB3_L 4.0 MB4_W 1.0 MB4_L 4.0
        MB5_W 0.5 MB5_L 8.0 MB6_W 1.0 MB7_W 0.5 MB7_L 8.0
        MF_W 1.0 MF_L 2.0
        DN1_W 2.0 DP_W 1.0 DP_L 2.0 DN_W 1.0 DN_L 2.0
    }

    # corners in the order that fails most candidates first
    variable order {ff_hot ss_hot tt ss_cold ff_cold}
}

proc iss::size::command {arguments} {
    set arguments [lassign $arguments block]
    if {$block ne "csa"} {
        iss::fail "size knows the block csa only, not '$block'"
    }
    variable evalsDefault
    variable roundsDefault
    variable extractDefault
    set options [iss::options $arguments [list \
        -cd {} -tp {} -spec {} -minimise {} -enc none -enc-at both -evals $evalsDefault \
        -rounds $roundsDefault -extract $extractDefault -corrections specs/csa_corrections.txt \
        -fits build/finger/fits -tables build/finger/tables \
        -extraction specs/csa_extraction.txt -signed specs/csa_signed.txt -out design/csa/params.tcl \
        -derived lib/iss/params_derived.tcl -work build/size/csa -draw yes \
        -locked {signoff/csa.limits.toml signoff/csa.toml} \
        -sweep-enc none -sweep-out doc/reports/enc_area.csv]]
    if {[dict get $options -minimise] ne "area"} {
        iss::fail "-minimise knows area only, not '[dict get $options -minimise]'"
    }
    foreach {name least} {-evals 1 -rounds 0 -extract 0} {
        set value [dict get $options $name]
        if {![string is integer -strict $value] || $value < $least} {
            iss::fail "$name wants a count of at least $least, not '$value'"
        }
    }
    set draw [dict get $options -draw]
    if {$draw ni {yes no}} {
        iss::fail "-draw wants yes or no, not '$draw'"
    }
    if {[dict get $options -extract] > 0 && [file normalize [dict get $options -out]] ne [file normalize design/csa/params.tcl]} {
        iss::fail "-extract signs off design/csa/params.tcl, so -out must be that file"
    }
    set spec [iss::spec::read [dict get $options -spec]]

    # hold the spec file to the locked limits
    set locked [iss::spec::locked [dict get $options -locked]]
    set differences [iss::spec::differences $spec $locked]
    if {[llength $differences]} {
        iss::fail "[dict get $options -spec] differs from the locked limits: [join $differences {; }]"
    }
    if {[dict get $options -sweep-enc] ne "none"} {
        return [iss::sweep::command $options]
    }
    if {[dict get $options -enc] ne "none"} {
        set spec [iss::spec::tighten $spec [dict get $options -enc] [dict get $options -enc-at]]
    } elseif {[dict get $options -enc-at] ne "both"} {
        iss::fail "-enc-at needs -enc"
    }
    set state [setup $spec $options]
    set start [clock milliseconds]
    set passes {}
    set pass 0
    while 1 {
        lassign [rounds $state [dict get $options -rounds] \
            iss::size::pick iss::size::simulate iss::size::raw_models] state result history
        set pick [dict get $result pick]
        dict set result seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        dict set result history $history
        dict set result passes $passes
        report $state $result
        write_params $state [dict get $pick sizes] [dict get $options -out]
        if {[dict get $options -rounds] > 0} {
            iss::rounds::write_corrections [dict get $options -corrections] [dict get $state corrections] \
                [dict keys [dict get $state contexts]] [dict get $state command]
            puts "wrote [dict get $options -corrections]"
        }
        write_record $state $result [file join [dict get $options -work] pick.txt]
        puts "wrote [dict get $options -out]"

        # a search under the factors of the last pass that picks that pass's
        # point again would only repeat the pass
        if {$pass > 0 && [dict get [lindex $passes end] point] eq [dict get $pick point]} {
            puts "sign-off pass $pass: the search picks its point again under its own factors"
            break
        }
        if {$pass >= [dict get $options -extract]} {
            if {$pass > 0} {
                iss::fail "the pick still asks to be sized again after $pass sign-off passes (-extract [dict get $options -extract])"
            }
            break
        }

        # judge the pick after extraction and size again where it asks
        incr pass
        lassign [sign_off $state $result $pass] entry reasons
        lappend passes $entry
        if {![llength $reasons]} {
            dict set result passes $passes
            write_record $state $result [file join [dict get $options -work] pick.txt]
            puts "sign-off pass $pass: every held row met after extraction and no factor moved by more than [format %.0f [expr {100 * $iss::rounds::moveLimit}]]%"
            break
        }
        puts "sign-off pass $pass sizes again:\n  [join $reasons "\n  "]"
        set state [setup $spec $options]
    }

    # the CACE datasheet of the sizes just written, beside them unless they are the project's
    set out [dict get $options -out]
    set datasheet [file join [file dirname $out] csa.yaml]
    if {[file normalize $out] eq [file normalize design/csa/params.tcl]} {
        set datasheet $iss::cace::datasheet
    }
    iss::cace::write_file $datasheet [iss::cace::datasheet_text [iss::spec::read [dict get $options -spec]] $locked $out]
    puts "wrote $datasheet"
}

# Load the spec, the corner models, the extraction factors and the
# derived section of params.tcl
proc iss::size::setup {spec options} {
    set cd [iss::enc::positive [dict get $options -cd] -cd]
    set tp [iss::enc::positive [dict get $options -tp] -tp]
    set contexts {}
    foreach corner [dict get $spec corners] {
        dict set contexts [dict get $corner name] \
            [iss::csa::corner_context $corner [dict get $options -fits] [dict get $options -tables]]
    }
    set extraction [read_extraction [dict get $options -extraction] [dict keys $contexts]]
    set signed [read_signed [dict get $options -signed] [dict keys $contexts]]

    # anchor the stack nodes at the last run's operating point, and give the
    # reference filter the wiring on ibias that the last extraction found
    dict for {name context} $contexts {
        dict set contexts $name ibias_wiring [expr {[dict get $extraction ibias_wiring_ff] * 1e-15}]
        dict set contexts $name anchor [dict create \
            x [dict get $extraction row node_x $name] y [dict get $extraction row node_y $name] \
            I4 [dict get $extraction reference_I4] IB4 [dict get $extraction reference_IB4] \
            IB6 [dict get $extraction reference_IB6] MB5_L [dict get $extraction reference_MB5_L] \
            MB7_L [dict get $extraction reference_MB7_L]]
    }
    set derived [read_derived [dict get $options -derived]]
    set rows {}
    foreach row [iss::spec::held $spec] {
        dict set rows $row [iss::spec::limits $spec $row]
    }
    set words [list iss size csa]
    foreach {name skip} {-cd {} -tp {} -spec {} -minimise {} -enc none -enc-at both -evals {}
                         -rounds {} -extract {} -corrections specs/csa_corrections.txt} {
        if {[dict get $options $name] eq $skip} continue
        lappend words $name [dict get $options $name]
    }

    # the rounds start from the models as they are, a search alone from the
    # corrections of the last rounds
    set corrections {}
    if {[dict get $options -rounds] == 0 && [dict get $options -corrections] ne "none"} {
        set corrections [iss::rounds::read_corrections [dict get $options -corrections] [dict keys $contexts]]
    }
    return [dict create spec $spec cd $cd tp $tp contexts $contexts extraction $extraction signed $signed \
        gainRest [gain_rest $contexts $extraction] corrections $corrections \
        derived $derived rows $rows options $options command [join $words " "] \
        interp [interp create -safe]]
}

# Read the extraction factors of the last sign-off run
proc iss::size::read_extraction {file corners} {
    set lines [iss::read_lines $file "no extraction factors at $file (write them with scripts/extraction_factors.tcl)"]
    set factors {}
    set header {}
    foreach record [iss::records $lines] {
        lassign $record number line words
        set key [lindex $words 0]
        if {$key in {params coupling_ff in_wiring_ff ibias_wiring_ff cf_side reference_I4 reference_IB4 reference_IB6 reference_MB5_L reference_MB7_L}} {
            if {[llength $words] != 2} {iss::fail "$file:$number: '$line' is not '$key VALUE'"}
            dict set factors $key [lindex $words 1]
        } elseif {$key eq "corner"} {
            set header [lrange $words 1 end]
        } else {
            if {![llength $header]} {iss::fail "$file:$number: factors before the corner line"}
            dict for {corner value} [iss::corner_row $file $number $key $words $header factor] {
                dict set factors row $key $corner $value
            }
        }
    }
    foreach key {coupling_ff ibias_wiring_ff cf_side reference_I4 reference_IB4 reference_IB6 reference_MB5_L reference_MB7_L} {
        if {![dict exists $factors $key] || ![string is double -strict [dict get $factors $key]]} {
            iss::fail "$file holds no number for $key"
        }
    }
    foreach row {rise_time rise_time_full_scale charge_gain enc_100f enc_400f supply_current reset_decay
                 node_x node_y} {
        foreach corner $corners {
            if {![dict exists $factors row $row $corner]} {
                iss::fail "$file holds no factor of $row at $corner"
            }
        }
    }
    return $factors
}

# Read the derived section that follows the anchor in params.tcl
proc iss::size::read_derived {file} {
    if {![file readable $file]} {
        iss::fail "no derived sizes at $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel

    # drop the file's own title line
    set text [join [lrange [split $text \n] 1 end] \n]
    return [string trimright $text]\n
}

# Sizes of one candidate: the grid point, the fixed sizes and a CF side
proc iss::size::sizes_of {point side} {
    variable fixed
    variable finger
    set sizes $fixed
    dict set sizes M1_L [dict get $point M1_L]
    dict set sizes M1_NF [dict get $point M1_NF]
    dict set sizes M1_W [expr {$finger * [dict get $point M1_NF]}]
    foreach name {M3 MB1} {
        dict set sizes ${name}_W $finger
        dict set sizes ${name}_L [dict get $point UNIT_L]
    }
    dict set sizes M3_M [dict get $point M3_M]
    dict set sizes M4_M [dict get $point M4_M]
    foreach {name value} [mc_sizes [dict get $point MC]] {
        dict set sizes $name $value
    }

    # the placement is chosen with the area, and stands in until then
    dict set sizes FP_WIDTH 1
    dict set sizes FP_FOLD no
    dict set sizes FP_ORDER flow
    dict set sizes CF_SIDE [format %.2f $side]
    return $sizes
}

# Sizes of MC from its grid value: none, fill:COUNT:LENGTH (units of the
# finger width in the leftover of the rows) or row:COUNT:WIDTH:LENGTH (rows
# of their own), either with :mim for a MIM stacked on each unit
proc iss::size::mc_sizes {value} {
    variable finger
    set fields [split $value :]
    set mim no
    if {[lindex $fields end] eq "mim"} {
        set mim yes
        set fields [lrange $fields 0 end-1]
    }
    switch -- [lindex $fields 0] {
        none {
            if {[llength $fields] == 1 && $mim eq "no"} {
                return {MC_PLACE row MC_M 0 MC_W 10.0 MC_L 20.0 MC_MIM no}
            }
        }
        fill {
            lassign $fields place count length
            if {[llength $fields] == 3 && [string is integer -strict $count] && $count > 0
                    && [string is double -strict $length] && $length > 0} {
                return [list MC_PLACE fill MC_M $count MC_W $finger MC_L [format %.1f $length] MC_MIM $mim]
            }
        }
        row {
            lassign $fields place count width length
            if {[llength $fields] == 4 && [string is integer -strict $count] && $count > 0
                    && [string is double -strict $width] && $width > 0
                    && [string is double -strict $length] && $length > 0} {
                return [list MC_PLACE row MC_M $count MC_W [format %.1f $width] MC_L [format %.1f $length] MC_MIM $mim]
            }
        }
    }
    iss::fail "MC '$value' is not none, fill:COUNT:LENGTH or row:COUNT:WIDTH:LENGTH, with :mim or without"
}

# Text of params.tcl for a set of sizes
proc iss::size::params_text {state sizes} {
    variable anchor
    set value {{name} {
        upvar sizes sizes
        set v [dict get $sizes $name]
        if {$name in {M1_NF M2_NF M3_M M4_M MC_M FP_WIDTH} || ![string is double -strict $v]} {
            return "set $name $v"
        }
        return "set $name [format %.2f $v]"
    }}
    set lines [list "# Generated by iss size csa: [dict get $state command]" \
        "#" \
        "# Widths and lengths are in um, currents in uA. The schematic and the" \
        "# layout script read this file, and no size is kept anywhere else. The" \
        "# next run of iss size csa overwrites it." ""]
    foreach {title names} {
        "reference current into ibias" {IREF}
        "input device" {M1_W M1_L M1_NF}
        "fold cascode" {M2_W M2_L M2_NF}
        "fold current sink, in units of the reference diode" {M3_W M3_L M3_M}
        "output current source, in units of the PMOS reference diode, and its cascode" {M4_W M4_L M4_M M5_W M5_L}
        "reference diode and the PMOS reference branch" {MB1_W MB1_L MB2_W MB3_W MB3_L}
        "decoupling MOS capacitor on ibias, in rows of its own or in the leftover of the rows, with or without a MIM on each unit" {MC_W MC_L MC_M MC_PLACE MC_MIM}
        "cascode bias generators" {MB4_W MB4_L MB5_W MB5_L MB6_W MB7_W MB7_L}
        "feedback reset" {MF_W MF_L}
        "feedback capacitor, a square MIM" {CF_SIDE}
        "floor plan: row width in um, folding of long chains, order of the blocks" {FP_WIDTH FP_FOLD FP_ORDER}
        "replica divider units (10 in series or 10 in parallel per stage)" {DN1_W DP_W DP_L DN_W DN_L}
    } {
        lappend lines "# $title"
        foreach name $names {
            lappend lines [apply $value $name]
        }
        lappend lines ""
    }
    lappend lines $anchor
    return "[join $lines \n]\n[dict get $state derived]"
}

# Evaluate params.tcl text: dict of every variable
proc iss::size::evaluate {state text} {
    set interpreter [dict get $state interp]
    foreach name [$interpreter eval {info vars}] {
        if {$name ni {tcl_version tcl_patchLevel tcl_platform tcl_interactive}} {
            $interpreter eval [list unset -nocomplain $name]
        }
    }
    if {[catch {$interpreter eval $text} message]} {
        iss::fail "params.tcl does not evaluate: $message"
    }
    set values {}
    foreach name [$interpreter eval {info vars}] {
        if {[$interpreter eval [list array exists $name]]} continue
        dict set values $name [$interpreter eval [list set $name]]
    }
    return $values
}

# Side of CF that centres the extracted gain between its limits at the
# cap corners, in log, from the gains of a first pass
proc iss::size::centre_side {state gains side} {
    lassign [dict get $state rows charge_gain] low high
    set extraction [dict get $state extraction]
    set coupling [expr {[dict get $extraction coupling_ff] * 1e-15}]
    set scales {}
    dict for {corner gain} $gains {
        set context [dict get $state contexts $corner]
        set cf [iss::csa::cf $context $side]
        dict set scales $corner [list [expr {$gain * $cf}] [dict get $context mim ca] \
            [expr {[dict get $context mim dw] * 1e6}]]
    }
    set target [expr {log($low * $high)}]
    set lower 1.5
    set upper 6.0
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($lower + $upper) / 2.0}]
        set values {}
        dict for {corner scale} $scales {
            lassign $scale k ca dw
            set cf [expr {$ca * ($middle + $dw) ** 2}]
            lappend values [expr {$k / $cf * [residual $state $corner $cf $coupling]}]
        }
        set f [expr {log([tcl::mathfunc::min {*}$values]) + log([tcl::mathfunc::max {*}$values]) - $target}]
        if {$f > 0} {set lower $middle} else {set upper $middle}
    }
    return [expr {round(($lower + $upper) / 2.0 * 100.0) / 100.0}]
}

# Gain of the extracted block over the schematic's at a CF: the coupling
# adds to CF, and the rest of the last run's factor stays
proc iss::size::residual {state corner cf coupling} {
    return [expr {[dict get $state gainRest $corner] * $cf / ($cf + $coupling)}]
}

# Part of the last run's gain factor at each corner that the coupling does
# not explain
proc iss::size::gain_rest {contexts extraction} {
    set coupling [expr {[dict get $extraction coupling_ff] * 1e-15}]
    set rest {}
    dict for {corner context} $contexts {
        set reference [iss::csa::cf $context [dict get $extraction cf_side]]
        dict set rest $corner [expr {[dict get $extraction row charge_gain $corner]
            * ($reference + $coupling) / $reference}]
    }
    return $rest
}

# Judge one candidate: predictions of every held row at every corner,
# after extraction, and the model checks. Stops at the first failure
# unless full is set.
proc iss::size::judge {state point {full 0}} {
    variable order

    # reject on the supply current before any corner model
    set local [local $state $point]
    set sizes [evaluate $state [params_text $state [sizes_of $point 3.0]]]
    set verdict [dict create point $point area 0 feasible 1 rows {} checks {} failure {} signed {}]
    set rows [dict get $state rows]
    if {[dict exists $rows supply_current]} {
        set factors [lmap corner $order {
            expr {[dict get $state extraction row supply_current $corner] * [correction $local supply_current $corner]}
        }]
        set idd [expr {[dict get $sizes IDD] * [tcl::mathfunc::max {*}$factors]}]
        set slack [slack [dict get $rows supply_current] $idd]
        if {$slack < 0 && !$full} {
            return [dict merge $verdict [dict create feasible 0 failure [list supply_current all $idd $slack]]]
        }
    }

    # centre CF on the gain at the provisional side
    set gains {}
    if {[catch {
        foreach corner $order {
            dict set gains $corner [expr {[iss::csa::gain [dict get $state contexts $corner] $sizes [dict get $state cd]]
                * [correction $local charge_gain $corner]}]
        }
    } message]} {
        return [dict merge $verdict [dict create feasible 0 failure [list model all $message -1.0]]]
    }
    set side [centre_side $state $gains 3.0]
    set sizes [evaluate $state [params_text $state [sizes_of $point $side]]]
    dict set verdict sizes $sizes
    dict set verdict side $side

    set extraction [dict get $state extraction]
    set coupling [expr {[dict get $extraction coupling_ff] * 1e-15}]

    # each model is corrected and then scaled by its extraction factor
    set results {}
    foreach corner $order {
        set context [dict get $state contexts $corner]
        if {[catch {
            set small [iss::csa::predict $context $sizes [dict get $state cd] [dict get $state tp]]
            set large {}
            if {[dict exists $rows enc_400f]} {
                set large [iss::csa::predict $context $sizes 400e-15 [dict get $state tp]]
            }
        } message]} {
            return [dict merge $verdict [dict create feasible 0 failure [list model $corner $message -1.0]]]
        }
        set factor [dict get $extraction row]
        set cf [dict get $small cf_f]
        lappend results \
            [list enc_100f $corner [dict get $small enc_e] [dict get $factor enc_100f $corner]] \
            [list charge_gain $corner [dict get $small gain_mv_fc] [residual $state $corner $cf $coupling]] \
            [list rise_time $corner [dict get $small rise_ns] [dict get $factor rise_time $corner]] \
            [list rise_time_full_scale $corner [dict get $small rise_fs_ns] [dict get $factor rise_time_full_scale $corner]] \
            [list supply_current $corner [dict get $small idd_ua] [dict get $factor supply_current $corner]] \
            [list reset_decay $corner [dict get $small decay_us] [dict get $factor reset_decay $corner]]
        if {[llength $large]} {
            lappend results [list enc_400f $corner [dict get $large enc_e] [dict get $factor enc_400f $corner]]
        }
        if {$corner eq "tt"} {
            lappend results [list baseline_sigma tt [dict get $small baseline_sigma_v] 1.0]
        }
        dict set verdict models $corner $small
        if {[llength $large]} {dict set verdict models400 $corner $large}

        # model checks: headroom of both stacks and the fold pole
        dict set verdict checks $corner [list headroom [dict get $small headroom_v] fold [dict get $small fold_ratio]]
        set checks [list headroom [expr {[dict get $small headroom_v] - $iss::csa::headroomMin}] \
            fold [expr {[dict get $small fold_ratio] / $iss::csa::foldRatioMin - 1.0}]]
        foreach {check slack} $checks {
            if {$slack < 0} {
                dict set verdict feasible 0
                dict set verdict failure [worse [dict get $verdict failure] \
                    [list $check $corner [dict get $small ${check}[expr {$check eq "fold" ? "_ratio" : "_v"}]] $slack]]
            }
        }
        if {![dict get $verdict feasible] && !$full} break

        # rows against their limits after the margin
        foreach result $results {
            lassign $result row where raw scale
            if {![dict exists $rows $row]} continue
            set value [expr {$raw * [correction $local $row $where] * $scale}]
            dict set verdict raw $row $where $raw
            set slack [slack [dict get $rows $row] $value]
            dict set verdict rows $row $where [list $value $slack]
            if {$slack < 0} {
                dict set verdict feasible 0
                dict set verdict failure [worse [dict get $verdict failure] [list $row $where $value $slack]]
            }
        }
        set results {}
        if {![dict get $verdict feasible] && !$full} break
    }

    # place a candidate that meets the rows, and hold its area at every
    # corner alike; one that misses a row keeps no area, since the search
    # over the placement choices would only slow the report of the closest
    if {[dict get $verdict feasible]} {
        if {[catch {iss::area::place $sizes} placed options]} {
            if {[dict get $options -errorcode] ne "ISS"} {
                return -options $options $placed
            }
            # a point that no placement routes can never be drawn
            return [dict merge $verdict [dict create feasible 0 \
                failure [list placement all $placed -1e9]]]
        }
        set sizes [evaluate $state [params_text $state [dict merge $sizes [dict get $placed choice]]]]
        set area [dict get $placed area]
        dict set verdict sizes $sizes
        dict set verdict area $area
        if {[dict exists $rows area]} {
            set slack [slack [dict get $rows area] $area]
            dict set verdict rows area all [list $area $slack]
            if {$slack < 0} {
                dict set verdict feasible 0
                dict set verdict failure [worse [dict get $verdict failure] [list area all $area $slack]]
            }
        }
    }

    # a point already signed off is held to its extracted figures
    set key [point_text $point]
    if {[dict exists $state signed $key]} {
        dict for {row places} [dict get $state signed $key] {
            if {![dict exists $rows $row]} continue
            dict for {corner value} $places {
                set slack [slack [dict get $rows $row] $value]
                if {$slack < 0} {
                    set miss [list $row "$corner, signed off" $value $slack]
                    dict lappend verdict signed $miss
                    dict set verdict feasible 0
                    dict set verdict failure [worse [dict get $verdict failure] $miss]
                }
            }
        }
    }
    return $verdict
}

# Read the extracted figures of the points signed off so far: dict of the
# point's text, then row, corner and figure
proc iss::size::read_signed {file corners} {
    set lines [iss::read_lines $file "no record of signed-off points at $file (an empty record holds only comments)"]
    set signed {}
    set key {}
    foreach record [iss::records $lines] {
        lassign $record number line words
        if {[lindex $words 0] eq "point"} {
            set key [join [lrange $words 1 end] " "]
            if {$key eq "" || [lsearch -not -regexp [lrange $words 1 end] {^[A-Z0-9_]+=\S+$}] >= 0} {
                iss::fail "$file:$number: '$line' is not 'point NAME=VALUE ...'"
            }
            if {[dict exists $signed $key]} {
                iss::fail "$file:$number: the point $key is recorded twice"
            }
            dict set signed $key {}
            continue
        }
        if {$key eq ""} {iss::fail "$file:$number: figures before a point line"}
        set row [lindex $words 0]
        set pairs [lrange $words 1 end]
        if {![regexp {^[a-z0-9_]+$} $row] || ![llength $pairs] || [llength $pairs] % 2} {
            iss::fail "$file:$number: '$line' is not 'ROW CORNER FIGURE ...'"
        }
        foreach {corner value} $pairs {
            if {$corner ni $corners} {
                iss::fail "$file:$number: $row names the corner '$corner', not one of $corners"
            }
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                iss::fail "$file:$number: the figure '$value' of $row at $corner is not a number"
            }
            dict set signed $key $row $corner $value
        }
    }
    return $signed
}

# Write the record of signed-off points
proc iss::size::write_signed {file signed command} {
    set lines [list "# Extracted figures of the points that iss size csa has signed off" "#" \
        "# Written by $command after each sign-off pass. A candidate of the" \
        "# search at one of these grid points is held to these figures against the" \
        "# tightened limits of the held rows, as well as to its models." ""]
    dict for {key rows} $signed {
        lappend lines "point $key"
        dict for {row places} $rows {
            set words [list $row]
            dict for {corner value} $places {
                lappend words $corner [format %.6g $value]
            }
            lappend lines [join $words " "]
        }
        lappend lines ""
    }
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

# The worse of two misses, each a list of row, corner, value and slack
# (none when empty): the one of less slack, the first on a tie
proc iss::size::worse {first second} {
    if {![llength $first]} {return $second}
    if {![llength $second]} {return $first}
    return [expr {[lindex $second 3] < [lindex $first 3] ? $second : $first}]
}

# Search, and draw the shortlist where asked: the least drawn area wins
proc iss::size::pick {state} {
    set result [search $state [dict get $state options -evals]]
    if {[dict get $state options -draw] eq "yes"} {
        set result [draw $state $result]
    }
    return $result
}

# Raw model of every corrected row of a set of sizes at every corner
proc iss::size::raw_models {state sizes} {
    variable order
    set raw {}
    foreach corner $order {
        set context [dict get $state contexts $corner]
        set small [iss::csa::predict $context $sizes [dict get $state cd] [dict get $state tp]]
        set large [iss::csa::predict $context $sizes 400e-15 [dict get $state tp]]
        foreach {row key} {enc_100f enc_e charge_gain gain_mv_fc rise_time rise_ns
                           rise_time_full_scale rise_fs_ns supply_current idd_ua reset_decay decay_us} {
            dict set raw $row $corner [dict get $small $key]
        }
        dict set raw enc_400f $corner [dict get $large enc_e]
        if {$corner eq "tt"} {
            dict set raw baseline_sigma tt [dict get $small baseline_sigma_v]
        }
    }
    return $raw
}

# Simulate a pick on the schematic in its round's own folder
proc iss::size::simulate {state pick round} {
    set folder [file join [dict get $state options -work] round$round]
    return [iss::rounds::simulate $state [params_text $state [dict get $pick sizes]] $folder]
}

# Correction rounds: simulate the pick, correct every model by the bench
# over the model at the pick, and search again, until the search picks a
# point that was simulated or the count of rounds is spent. search,
# simulate and models are commands.
proc iss::size::rounds {state count search simulate models} {
    set result [{*}$search $state]
    set history {}
    for {set round 1} {$round <= $count} {incr round} {
        set pick [dict get $result pick]
        set point [dict get $pick point]
        puts "round $round: [point_text $point] CF_SIDE=[dict get $pick side]"
        set simulated [{*}$simulate $state $pick $round]
        set raw [{*}$models $state [dict get $pick sizes]]
        set before [local $state $point]
        set corrections [iss::rounds::corrections $raw [dict get $simulated rows]]
        dict for {row places} $corrections {
            dict for {corner value} $places {
                set model [expr {[dict get $raw $row $corner] * [correction $before $row $corner]}]
                puts [format "  %-22s %-8s model %-10.4g bench %-10.4g correction %.4f" $row $corner \
                    $model [dict get $simulated rows $row $corner] $value]
            }
        }
        dict set state corrections [remember [dict get $state corrections] $point $corrections]
        lappend history [dict create round $round point $point side [dict get $pick side] \
            raw $raw before $before after $corrections simulated $simulated]
        set result [{*}$search $state]
        set next [list [dict get $result pick point] [dict get $result pick side]]
        set same [expr {[lsearch -exact [lmap entry $history {list [dict get $entry point] [dict get $entry side]}] $next] >= 0}]
        lset history end [dict replace [lindex $history end] next $next same $same]
        if {$same} {
            puts "round $round: the search picks [expr {$next eq [list $point [dict get $pick side]] ? "the same point" : "a point that an earlier round simulated"}]"
            break
        }
    }
    return [list $state $result $history]
}

# Corrections of every simulated point, the latest first, with a point
# simulated again taking its new place
proc iss::size::remember {entries point corrections} {
    set kept [list [dict create point $point rows $corrections]]
    foreach entry $entries {
        if {[dict get $entry point] ne $point} {lappend kept $entry}
    }
    return $kept
}

# Corrections that hold at a grid point: those of the nearest simulated
# point, the latest of equals. The reference filter sets how well the ENC
# model follows the bench, so another MC counts as three steps.
proc iss::size::local {state point} {
    variable fine
    set best {}
    set nearest {}
    foreach entry [dict get $state corrections] {
        set distance 0
        dict for {name value} [dict get $entry point] {
            if {![dict exists $point $name]} {
                incr distance 100
                continue
            }
            set other [dict get $point $name]
            if {![dict exists $fine $name]} {
                if {$other ne $value} {incr distance 100}
                continue
            }
            if {$name eq "MC"} {
                if {$other ne $value} {incr distance 3}
                continue
            }
            set a [lsearch -exact [dict get $fine $name] $value]
            set b [lsearch -exact [dict get $fine $name] $other]
            incr distance [expr {$a < 0 || $b < 0 ? ($value eq $other ? 0 : 100) : abs($a - $b)}]
        }
        if {![llength $nearest] || $distance < $nearest} {
            set nearest $distance
            set best [dict get $entry rows]
        }
    }
    return $best
}

# Build the pick, judge it after extraction with signoff, and rewrite the
# extraction factors from that run: the pass's record and the reasons to
# size again
proc iss::size::sign_off {state result pass} {
    set work [dict get $state options -work]
    set pick [dict get $result pick]
    set text [params_text $state [dict get $pick sizes]]
    set corners [dict keys [dict get $state contexts]]

    # schematic figures of this very pick
    set simulated {}
    foreach entry [dict get $result history] {
        if {[dict get $entry point] eq [dict get $pick point] && [dict get $entry side] == [dict get $pick side]} {
            set simulated [dict get $entry simulated]
        }
    }
    if {![llength $simulated]} {
        set simulated [iss::rounds::simulate $state $text [file join $work pass$pass]]
    }

    # build and judge
    set log [file join $work pass$pass.log]
    file mkdir $work
    puts "sign-off pass $pass: make netlist benches layout"
    if {[catch {exec make netlist benches layout >& $log} message]} {
        iss::fail "make failed in sign-off pass $pass (see $log): $message"
    }
    puts "sign-off pass $pass: signoff run signoff/csa.toml --only spec"
    set started [clock seconds]
    # remove the figures of an earlier run, so that a run that writes none
    # fails here and does not pass them off as its own
    file delete build/signoff/csa/spec/values.csv build/signoff/csa/netlists/csa.spice
    catch {exec signoff run signoff/csa.toml --only spec >>& $log}
    puts "  [lindex [split [string trim [iss::rounds::read_file $log]] \n] end] ([expr {[clock seconds] - $started}] s)"
    set extracted [iss::rounds::extracted build/signoff/csa/spec/values.csv]
    lassign [iss::rounds::coupling build/signoff/csa/netlists/csa.spice] coupling wiring reference_wiring
    set factors [iss::rounds::factors $extracted [dict get $simulated rows] $corners]

    # new factors, read back as the sizer reads them
    set sizes [dict get $pick sizes]
    set file [file join $work pass$pass extraction.txt]
    file mkdir [file dirname $file]
    iss::rounds::write_extraction $file [dict create \
        blob [exec git hash-object [dict get $state options -out]] side [dict get $sizes CF_SIDE] \
        coupling $coupling wiring $wiring reference_wiring $reference_wiring corners $corners \
        factors $factors nodes [dict get $simulated nodes] \
        reference [dict create I4 [dict get $sizes I4] IB4 [dict get $sizes IB4] IB6 [dict get $sizes IB6] \
            MB5_L [dict get $sizes MB5_L] MB7_L [dict get $sizes MB7_L]]]
    set new [read_extraction $file $corners]

    # held rows against their limits, without the margins
    set limits {}
    foreach row [iss::spec::held [dict get $state spec]] {
        set entry [iss::spec::find_row [dict get $state spec] $row]
        dict set limits $row [list [dict get $entry min] [dict get $entry max]]
    }
    set reasons [iss::rounds::reasons $limits $extracted [dict get $state extraction] $new]
    file copy -force $file [dict get $state options -extraction]
    puts "wrote [dict get $state options -extraction]"

    # record the pick's extracted figures of the held rows
    set signed [dict get $state signed]
    set key [point_text [dict get $pick point]]
    dict set signed $key {}
    foreach row [dict keys [dict get $state rows]] {
        if {![dict exists $extracted $row]} continue
        dict for {corner value} [dict get $extracted $row] {
            if {$corner in $corners} {dict set signed $key $row $corner $value}
        }
    }
    write_signed [dict get $state options -signed] $signed [dict get $state command]
    puts "wrote [dict get $state options -signed]"
    set record [dict create pass $pass point [dict get $pick point] extracted $extracted \
        simulated [dict get $simulated rows] factors $factors reasons $reasons]
    return [list $record $reasons]
}

# Correction of a row's model at a corner, 1 where none is held
proc iss::size::correction {local row corner} {
    if {[dict exists $local $row $corner]} {
        return [dict get $local $row $corner]
    }
    return 1.0
}

# Relative distance of a value inside its limits; negative outside
proc iss::size::slack {limits value} {
    lassign $limits low high
    set slacks {}
    if {$low ne ""} {lappend slacks [expr {($value - $low) / abs($low)}]}
    if {$high ne ""} {lappend slacks [expr {($high - $value) / abs($high)}]}
    return [tcl::mathfunc::min {*}$slacks]
}

# Every grid point of a grid, in a fixed order
proc iss::size::points {grid} {
    set points [list {}]
    dict for {name values} $grid {
        set next {}
        foreach point $points {
            foreach value $values {
                lappend next [dict merge $point [dict create $name $value]]
            }
        }
        set points $next
    }
    return $points
}

# Neighbours of a point on the fine grid, one variable one step away
proc iss::size::neighbours {point} {
    variable fine
    set found {}
    dict for {name values} $fine {
        set position [lsearch -exact $values [dict get $point $name]]
        foreach step {-1 1} {
            set index [expr {$position + $step}]
            if {$position < 0 || $index < 0 || $index >= [llength $values]} continue
            lappend found [dict replace $point $name [lindex $values $index]]
        }
    }
    return $found
}

# Least area that meets every held row: a full pass over the coarse grid,
# then a refinement on the fine grid around the candidates that met the
# spec within the shortlist span of the least area. The models judge a
# point before it is placed, so only a candidate that meets the rows pays
# for the search over the placement choices.
proc iss::size::search {state evals} {
    variable coarse
    variable progressEvery
    variable shortlistMax
    variable shortlistSpan

    set grid [points $coarse]
    puts "coarse grid: [llength $grid] points"
    set count 0
    set feasible {}
    set seen {}
    set missed {}
    set best {}
    foreach point $grid {
        if {$count >= $evals} break
        dict set seen $point 1
        set verdict [judge $state $point]
        incr count
        if {[dict get $verdict feasible]} {
            lappend feasible $verdict
            if {![llength $best] || [dict get $verdict area] < [dict get $best area]} {set best $verdict}
        } else {
            lappend missed [list [lindex [dict get $verdict failure] 3] $point]
        }
        if {$count % $progressEvery == 0} {
            puts "  $count evaluations, [llength $feasible] meet the spec, least area [expr {[llength $best] ? [format %.0f [dict get $best area]] : "none yet"}] um^2"
            flush stdout
        }
    }
    set passCount $count
    puts "first pass: $count evaluations, [llength $feasible] meet the spec"
    if {![llength $best]} {
        fail_closest $state $missed $count $evals
    }

    # refine around every candidate within the span on the fine grid
    set changed 1
    while {$changed && $count < $evals} {
        set changed 0
        set limit [expr {[dict get $best area] * (1.0 + $shortlistSpan)}]
        foreach verdict [by_area $feasible] {
            if {[dict get $verdict area] > $limit} break
            foreach point [neighbours [dict get $verdict point]] {
                if {[dict exists $seen $point] || $count >= $evals} continue
                dict set seen $point 1
                set trial [judge $state $point]
                incr count
                if {$count % $progressEvery == 0} {
                    puts "  $count evaluations, [llength $feasible] meet the spec, least area [format %.0f [dict get $best area]] um^2"
                    flush stdout
                }
                if {![dict get $trial feasible]} continue
                lappend feasible $trial
                set changed 1
                if {[dict get $trial area] < [dict get $best area]} {set best $trial}
            }
        }
    }
    puts "refinement: [expr {$count - $passCount}] evaluations"

    # shortlist by area
    set shortlist [lrange [by_area $feasible] 0 [expr {$shortlistMax - 1}]]
    return [dict create pick [lindex $shortlist 0] shortlist $shortlist count $count \
        grid [llength $grid] feasible [llength $feasible]]
}

# Verdicts in order of model area, equals in the order given
proc iss::size::by_area {verdicts} {
    return [lmap pair [lsort -real -index 0 [lmap v $verdicts {list [dict get $v area] $v}]] {
        lindex $pair 1
    }]
}

# The feasible verdict of least value of a key, the first of equals
proc iss::size::least {verdicts {key area}} {
    set best {}
    foreach verdict $verdicts {
        if {![dict get $verdict feasible]} continue
        if {![llength $best] || [dict get $verdict $key] < [dict get $best $key]} {
            set best $verdict
        }
    }
    return $best
}

# Stop with the row and corner that came closest: the candidate whose
# worst miss over every corner is the least. MISSED holds the slack of each
# failed candidate up to its first failing corner, which the search judged,
# and a miss over every corner is no smaller, so the candidates are judged
# in full in that order until none can come closer.
proc iss::size::fail_closest {state missed count evals} {
    if {![llength $missed]} {
        iss::fail "no candidate was judged in $count evaluations (-evals $evals)"
    }
    set closest {}
    foreach entry [lsort -real -decreasing -index 0 $missed] {
        lassign $entry partial point
        if {[llength $closest] && $partial <= [lindex [dict get $closest failure] 3]} break
        set whole [judge $state $point 1]
        if {![llength $closest] || [lindex [dict get $whole failure] 3] > [lindex [dict get $closest failure] 3]} {
            set closest $whole
        }
    }
    lassign [dict get $closest failure] row corner value slack
    if {$row eq "model"} {
        iss::fail "no candidate meets the spec in $count evaluations; the models failed: $value"
    }
    switch -- $row {
        placement {set what "has no placement that the floor plan routes"}
        headroom {set what [format "misses the headroom of the stacks at %s by %.3f V" $corner [expr {-$slack}]]}
        fold {set what [format "has its fold pole at %s only %.2f times the loop bandwidth" $corner $value]}
        default {set what [format "misses %s at %s by %.1f%% (%.4g)" $row $corner [expr {-100.0 * $slack}] $value]}
    }
    iss::fail "no candidate meets the spec in $count evaluations; the closest ([point_text [dict get $closest point]]) $what"
}

proc iss::size::point_text {point} {
    return [join [lmap {name value} $point {string cat $name = $value}] " "]
}

# Draw the shortlist in Magic; the least drawn area decides
proc iss::size::draw {state result} {
    set work [dict get $state options -work]
    set drawn {}
    set index 0
    foreach verdict [dict get $result shortlist] {
        incr index
        set folder [file join $work shortlist $index]
        file mkdir $folder
        set file [file join $folder params.tcl]
        set channel [open $file w]
        puts -nonewline $channel [params_text $state [dict get $verdict sizes]]
        close $channel
        set magic [iss::area::magic $file $folder]
        puts [format "  drawn %d: model %.0f um^2, Magic %.0f um^2 (%s)" $index \
            [dict get $verdict area] $magic [point_text [dict get $verdict point]]]
        dict set verdict magic $magic
        lappend drawn $verdict
    }
    set best [least $drawn magic]
    dict set result shortlist $drawn
    dict set result pick $best
    return $result
}

# Print the pick, the binding row at each corner and every prediction
proc iss::size::report {state result} {
    set pick [dict get $result pick]
    puts "pick: [point_text [dict get $pick point]] CF_SIDE=[dict get $pick side]"
    puts [format "  model area %.0f um^2%s" [dict get $pick area] \
        [expr {[dict exists $pick magic] ? [format ", drawn %.0f um^2" [dict get $pick magic]] : ""}]]
    set parts [iss::area::parts [dict get $pick sizes]]
    puts [format "  the box holds devices %.0f um^2 (MC %.0f, CF %.0f), dummies %.0f, rings %.0f, channels %.0f, empty %.0f" \
        {*}[lmap key {devices filter cf dummies rings channels empty} {dict get $parts $key}]]
    puts "  placement: [lmap key {FP_WIDTH FP_FOLD FP_ORDER} {dict get $pick sizes $key}] (width in um, fold, order)"
    puts "  [dict get $result count] evaluations over a coarse grid of [dict get $result grid] points, [dict get $result feasible] meet the spec"
    dict for {corner binding} [binding $pick] {
        puts [format "  binding at %-8s %s, %.1f%% inside its limit" $corner [lindex $binding 0] [expr {100.0 * [lindex $binding 1]}]]
    }
}

# Row of least slack at each corner: dict of corner and {row slack}
proc iss::size::binding {pick} {
    set rows [dict get $pick rows]
    set corners {}
    dict for {row places} $rows {
        dict for {where pair} $places {
            if {$where ni $corners && $where ne "all"} {lappend corners $where}
        }
    }
    set result {}
    foreach corner $corners {
        set binding {}
        dict for {row places} $rows {
            if {![dict exists $places $corner]} continue
            set slack [lindex [dict get $places $corner] 1]
            if {![llength $binding] || $slack < [lindex $binding 1]} {set binding [list $row $slack]}
        }
        dict set result $corner $binding
    }
    return $result
}

# Write params.tcl
proc iss::size::write_params {state sizes file} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel [params_text $state $sizes]
    close $channel
}

# Write the pick's predictions for the sizing report
proc iss::size::write_record {state result file} {
    file mkdir [file dirname $file]
    set pick [dict get $result pick]
    set lines [list "# Predictions of iss size csa: [dict get $state command]" \
        "count [dict get $result count]" "grid [dict get $result grid]" \
        "feasible [dict get $result feasible]" "seconds [dict get $result seconds]" \
        "point [point_text [dict get $pick point]] CF_SIDE=[dict get $pick side]"]
    dict for {row places} [dict get $pick rows] {
        dict for {where pair} $places {
            lassign $pair value slack
            lappend lines [format "row %s %s %.6g %.4f" $row [string map {" " _} $where] $value $slack]
        }
    }
    dict for {corner binding} [binding $pick] {
        lappend lines [format "binding %s %s %.4f" $corner {*}$binding]
    }
    set parts [iss::area::parts [dict get $pick sizes]]
    lappend lines [join [concat space [concat {*}[lmap key {total devices filter cf dummies rings channels empty} {
        list $key [format %.2f [dict get $parts $key]]
    }]]] " "]
    dict for {corner checks} [dict get $pick checks] {
        lappend lines [format "check %s headroom %.4f fold %.3f" $corner {*}[dict values $checks]]
    }
    dict for {corner model} [dict get $pick models] {
        lappend lines [format "model %s enc_e %.4g gain_mv_fc %.4g rise_ns %.4g rise_fs_ns %.4g idd_ua %.4g decay_us %.4g" \
            $corner {*}[lmap key {enc_e gain_mv_fc rise_ns rise_fs_ns idd_ua decay_us} {dict get $model $key}]]
    }
    set index 0
    foreach verdict [dict get $result shortlist] {
        incr index
        lappend lines [format "shortlist %d %.1f %s %s" $index [dict get $verdict area] \
            [expr {[dict exists $verdict magic] ? [format %.1f [dict get $verdict magic]] : "-"}] \
            [string map {" " ,} [point_text [dict get $verdict point]]]]
    }

    # each round's model on the schematic, the bench and the new correction
    if {[dict exists $result history]} {
        foreach entry [dict get $result history] {
            set round [dict get $entry round]
            lappend lines [format "round %d point %s same %d" $round \
                [string map {" " ,} [point_text [dict get $entry point]]] [dict get $entry same]]
            dict for {row places} [dict get $entry after] {
                dict for {corner correction} $places {
                    set before 1.0
                    if {[dict exists $entry before $row $corner]} {set before [dict get $entry before $row $corner]}
                    lappend lines [format "round %d %s %s %.6g %.6g %.4f" $round $row $corner \
                        [expr {[dict get $entry raw $row $corner] * $before}] \
                        [dict get $entry simulated rows $row $corner] $correction]
                }
            }
        }
    }

    # each sign-off pass's extracted figures and its reasons to size again
    if {[dict exists $result passes]} {
        foreach entry [dict get $result passes] {
            set pass [dict get $entry pass]
            lappend lines [format "pass %d point %s" $pass [string map {" " ,} [point_text [dict get $entry point]]]]
            dict for {row places} [dict get $entry extracted] {
                dict for {corner value} $places {
                    lappend lines [format "pass %d %s %s %.6g" $pass $row $corner $value]
                }
            }
            foreach reason [dict get $entry reasons] {
                lappend lines "pass $pass reason $reason"
            }
        }
    }
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}
