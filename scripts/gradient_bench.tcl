#!/usr/bin/env tclsh
# Threshold gradient bench

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require iss

iss::kit::environment

# mirrors: floor plan group, unit member, reference member, polarity,
# reference current in params.tcl, held drain level in V
# The drain levels are those of the fold node x and of y, the drain of M4,
# at the csa's operating point at tt. The reference diodes sit at about
# 0.99 V (ibias) and 2.04 V (vbp), so each mirror also carries a
# systematic error of its own, which the flat copy in every deck measures.
set mirrors {
    ms {group MS unit M3 reference MB1 polarity n current IREF drain 0.42 supply 0}
    mo {group MO unit M4 reference MB3 polarity p current IB2 drain 2.90 supply vdd}
}
set supply 3.3
set corner tt
set temperature 27

proc stop {message} {
    puts stderr "gradient_bench: $message"
    exit 1
}

proc write_text {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Read the sizes of a params.tcl in a safe interpreter
proc read_params {file} {
    if {![file exists $file]} {
        iss::fail "no params file $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set interpreter [interp create -safe]
    if {[catch {interp eval $interpreter $text} message]} {
        interp delete $interpreter
        iss::fail "params file $file does not evaluate: [lindex [split $message \n] 0]"
    }
    set values {}
    foreach name [interp eval $interpreter {info vars}] {
        if {[interp eval $interpreter [list array exists $name]]} continue
        dict set values $name [interp eval $interpreter [list set $name]]
    }
    interp delete $interpreter

    foreach name {IREF IB2} {
        if {![dict exists $values $name]} {
            iss::fail "params file $file does not set $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || $value <= 0} {
            iss::fail "$name is '$value' in $file, not a positive current"
        }
    }
    return $values
}

# Run the floor plan of a set of sizes
proc read_plan {file sizes} {
    if {![file exists $file]} {
        iss::fail "no floor plan $file"
    }
    if {[catch {uplevel #0 [list source $file]} message]} {
        iss::fail "floor plan $file does not load: $message"
    }
    if {[catch {floorplan::plan $sizes} plan]} {
        iss::fail "the floor plan fails: $plan"
    }
    if {[catch {dict get $plan devices} devices]} {
        iss::fail "the floor plan result has no device list"
    }
    return $devices
}

# Collect the units and the reference of one mirror from the floor plan
# Returns a dict: model, w, l, the units sorted by name and the reference,
# each a list of {name x y} in um.
proc mirror_devices {devices spec} {
    set group [dict get $spec group]
    set unitMember [dict get $spec unit]
    set referenceMember [dict get $spec reference]
    set units {}
    set references {}
    set models {}
    set sizes {}
    foreach device $devices {
        if {[dict get $device group] ne $group || [dict get $device member] eq "dummy"} continue
        set member [dict get $device member]
        set entry [list [dict get $device name] \
            [expr {[dict get $device x] / 200.0}] [expr {[dict get $device y] / 200.0}]]
        if {$member eq $unitMember} {
            lappend units $entry
        } elseif {$member eq $referenceMember} {
            lappend references $entry
        } else {
            iss::fail "group $group of the floor plan holds member $member, not only $unitMember and $referenceMember"
        }
        lappend models [dict get $device model]
        lappend sizes [list [dict get $device w] [dict get $device l] [dict get $device nf]]
    }
    if {![llength $units] && ![llength $references]} {
        iss::fail "the floor plan has no group $group"
    }
    if {![llength $units]} {
        iss::fail "group $group of the floor plan has no $unitMember unit"
    }
    if {[llength $references] != 1} {
        iss::fail "group $group of the floor plan has [llength $references] $referenceMember devices, not one"
    }

    # check that every unit is one finger of the reference's own size
    set wanted [expr {[dict get $spec polarity] eq "n" ? "nfet" : "pfet"}]
    if {[lsort -unique $models] ne $wanted} {
        iss::fail "group $group of the floor plan holds [join [lsort -unique $models] { and }], not $wanted only"
    }
    if {[llength [lsort -unique $sizes]] != 1 || [lindex $sizes 0 2] != 1} {
        iss::fail "the units of group $group are not all single fingers of one size ([lsort -unique $sizes])"
    }
    lassign [lindex $sizes 0] w l
    return [dict create model $wanted w $w l $l \
        units [lsort -dictionary -index 0 $units] reference [lindex $references 0]]
}

# Return the unit pitch of a group in um
proc unit_pitch {group slots} {
    set xs [lsort -real [lmap slot $slots {lindex $slot 1}]]
    set steps {}
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        lappend steps [format %.3f [expr {$b - $a}]]
    }
    set steps [lsort -unique -real $steps]
    if {[llength $steps] != 1 || [lindex $steps 0] <= 0} {
        iss::fail "the units of group $group are not at one pitch (steps [join $steps {, }] um)"
    }
    return [lindex $steps 0]
}

# Build both arrangements of a mirror: dict of arrangement to its slots
# Each slot is {name role x y} in um, left to right.
proc arrangements {mirror referenceSide} {
    set units [dict get $mirror units]
    set reference [dict get $mirror reference]
    set all [concat $units [list $reference]]
    set pitch [unit_pitch [dict get $mirror group] $all]
    set xs [lmap slot $all {lindex $slot 1}]
    set ys [lmap slot $all {lindex $slot 2}]
    set left [tcl::mathfunc::min {*}$xs]
    set row [expr {[tcl::mathop::+ {*}$ys] / [llength $ys]}]

    # common centroid as placed
    set centroid {}
    foreach slot $units {
        lappend centroid [list [lindex $slot 0] unit {*}[lrange $slot 1 2]]
    }
    lappend centroid [list [lindex $reference 0] reference {*}[lrange $reference 1 2]]
    set centroid [lsort -real -index 2 $centroid]

    # side by side in netlist order
    set order [lmap slot $units {list [lindex $slot 0] unit}]
    if {$referenceSide eq "first"} {
        set order [linsert $order 0 [list [lindex $reference 0] reference]]
    } else {
        lappend order [list [lindex $reference 0] reference]
    }
    set side {}
    set k 0
    foreach entry $order {
        lappend side [list {*}$entry [expr {$left + $k * $pitch}] $row]
        incr k
    }
    return [dict create side $side centroid $centroid pitch $pitch]
}

# Drop the rounding residue of a sum that is zero on the grid
proc tidy {value limit} {
    return [expr {abs($value) < $limit ? 0.0 : $value}]
}

# Apply the gradient to an arrangement
# Returns a dict: the slots with dVth in V appended, the centre, each
# member's centroid offset in um and the mean dVth of the units less the
# reference's, in V.
proc apply_gradient {slots gradientX gradientY} {
    set count [llength $slots]
    set x0 [expr {[tcl::mathop::+ {*}[lmap slot $slots {lindex $slot 2}]] / double($count)}]
    set y0 [expr {[tcl::mathop::+ {*}[lmap slot $slots {lindex $slot 3}]] / double($count)}]
    set graded {}
    set sums {unit {0.0 0.0 0.0 0} reference {0.0 0.0 0.0 0}}
    foreach slot $slots {
        lassign $slot name role x y
        set dx [tidy [expr {$x - $x0}] 1e-9]
        set dy [tidy [expr {$y - $y0}] 1e-9]
        set shift [tidy [expr {1e-3 * ($gradientX * $dx + $gradientY * $dy)}] 1e-12]
        lappend graded [list $name $role $x $y $shift]
        lassign [dict get $sums $role] sx sy sv n
        dict set sums $role [list [expr {$sx + $dx}] [expr {$sy + $dy}] [expr {$sv + $shift}] [incr n]]
    }
    set result [dict create slots $graded centre [list $x0 $y0]]
    foreach role {unit reference} {
        lassign [dict get $sums $role] sx sy sv n
        dict set result $role [list [tidy [expr {$sx / $n}] 1e-9] [tidy [expr {$sy / $n}] 1e-9] \
            [tidy [expr {$sv / $n}] 1e-12]]
    }
    dict set result difference [tidy [expr {[lindex [dict get $result unit] 2] - [lindex [dict get $result reference] 2]}] 1e-12]
    return $result
}

# Write the netlist of one copy of a mirror
# A raised threshold is a lowered gate drive, so each gate source takes
# dVth from the gate of an nfet and adds it to the gate of a pfet.
proc mirror_copy {copy spec mirror slots current flat} {
    set polarity [dict get $spec polarity]
    set kit sky130_fd_pr__[dict get $mirror model]_g5v0d10v5
    set size "w=[dict get $mirror w] l=[dict get $mirror l] nf=1"
    set rail [dict get $spec supply]
    set lines {}
    if {$polarity eq "n"} {
        lappend lines "iref_$copy vdd gate_$copy dc ${current}u"
        lappend lines "vsense_$copy gate_$copy dref_$copy dc 0"
    } else {
        lappend lines "iref_$copy gate_$copy 0 dc ${current}u"
        lappend lines "vsense_$copy dref_$copy gate_$copy dc 0"
    }
    lappend lines "vdrain_$copy drain_$copy 0 dc [dict get $spec drain]"
    foreach slot $slots {
        lassign $slot name role x y shift
        set device [string tolower $name]_$copy
        set shift [expr {$flat ? 0.0 : $shift}]
        if {$polarity eq "n"} {
            lappend lines [format "vth_%s gate_%s g_%s dc %.9g" $device $copy $device $shift]
        } else {
            lappend lines [format "vth_%s g_%s gate_%s dc %.9g" $device $device $copy $shift]
        }
        set drain [expr {$role eq "reference" ? "dref_$copy" : "drain_$copy"}]
        lappend lines "x$device $drain g_$device $rail $rail $kit $size"
    }
    return $lines
}

# Write the deck of one mirror and arrangement
proc mirror_deck {arrangement spec mirror graded current} {
    global corner temperature supply
    set polarity [dict get $spec polarity]
    set kit sky130_fd_pr__[dict get $mirror model]_g5v0d10v5
    set slots [dict get $graded slots]
    set units [llength [lsearch -all -index 1 $slots unit]]
    set reference [string tolower [lindex [lsearch -inline -index 1 $slots reference] 0]]
    set sign [expr {$polarity eq "n" ? -1 : 1}]

    set lines [list \
        "* gradient bench, [dict get $spec unit] to [dict get $spec reference], $arrangement" \
        ".lib \"[iss::kit::library]\" $corner" \
        ".temp $temperature" \
        ".option reltol=1e-7 abstol=1e-16" \
        "" \
        "vdd vdd 0 dc $supply" \
        "" \
        "* mirror with the gradient"]
    lappend lines {*}[mirror_copy graded $spec $mirror $slots $current 0]
    lappend lines "" "* mirror without it"
    lappend lines {*}[mirror_copy flat $spec $mirror $slots $current 1]

    # Read the ratios inside ngspice to keep the full precision of the solution
    set instance "@m.x${reference}_graded.m$kit"
    lappend lines "" ".control" "set num_threads=1" "set numdgt=12" "op"
    foreach copy {graded flat} {
        lappend lines \
            "let iref_$copy = i(vsense_$copy)" \
            "let iunits_$copy = $sign * i(vdrain_$copy)" \
            "let error_$copy = iunits_$copy / ($units * iref_$copy) - 1"
    }
    lappend lines \
        "let gm_ref = $instance\[gm\]" \
        "let id_ref = abs($instance\[id\])" \
        "let gmid_ref = gm_ref / id_ref"
    foreach name {iref_graded iunits_graded error_graded iref_flat iunits_flat error_flat gm_ref id_ref gmid_ref} {
        lappend lines "print $name"
    }
    lappend lines "echo \"gradient bench done\"" ".endc" ".end"
    return [join $lines \n]\n
}

# Run every deck at once, one thread each, and return each one's output
# A deck that has not ended after two minutes is stopped.
proc run_decks {decks} {
    if {[auto_execok ngspice] eq ""} {
        iss::fail "ngspice is not on the PATH"
    }
    set ::env(OMP_NUM_THREADS) 1
    set limit {}
    if {[auto_execok timeout] ne ""} {
        set limit {timeout 120}
    }
    set started {}
    foreach deck $decks {
        set start [clock milliseconds]
        set channel [open |[list {*}$limit ngspice -n -b $deck 2>@1] r]
        lappend started $deck $channel $start
    }

    # Wait for every run before judging any, to leave no ngspice behind
    set ended {}
    foreach {deck channel start} $started {
        set output [read $channel]
        set status 0
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
        }
        write_text [file rootname $deck].log $output
        set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
        set verdict [expr {$status eq "0" ? "ended" : "FAILED (exit $status)"}]
        puts "  ngspice [file tail $deck] $verdict in $seconds s"
        flush stdout
        lappend ended $deck $status $output
    }

    # Check each run
    set outputs {}
    foreach {deck status output} $ended {
        set log [file rootname $deck].log
        if {$status eq "124"} {
            iss::fail "ngspice ran out of time on $deck (log in $log)"
        }
        if {$status ne "0"} {
            iss::fail "ngspice failed on $deck with status $status (log in $log)"
        }
        set errors [iss::ngspice::errors $output]
        if {[llength $errors]} {
            iss::fail "ngspice reported '[lindex $errors 0]' on $deck (log in $log)"
        }
        if {![regexp -line {^gradient bench done$} $output]} {
            iss::fail "ngspice did not reach the end of $deck (log in $log)"
        }
        dict set outputs $deck $output
    }
    return $outputs
}

# Read the printed figures of one run
proc figures {deck output} {
    set figures {}
    foreach name {iref_graded iunits_graded error_graded iref_flat iunits_flat error_flat gm_ref id_ref gmid_ref} {
        if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value] || ![string is double -strict $value]} {
            iss::fail "no figure $name in the output of $deck"
        }
        dict set figures $name $value
    }
    foreach name {iref_graded iunits_graded iref_flat iunits_flat gm_ref id_ref} {
        if {[dict get $figures $name] <= 0} {
            iss::fail "$name is [dict get $figures $name] in the output of $deck, not positive"
        }
    }
    return $figures
}

# Give a path relative to the repository where it lies inside it
proc shown {path} {
    set path [file normalize $path]
    if {[string first $::root/ $path] == 0} {
        return [string range $path [string length $::root/] end]
    }
    set kit [file normalize $::env(PDK_ROOT)]
    if {[string first $kit/ $path] == 0} {
        return "\$PDK_ROOT/[string range $path [string length $kit/] end]"
    }
    return $path
}

proc main {arguments} {
    global root mirrors

    set options [iss::options $arguments [dict create \
        -gradient 0.05 -gradient-y 0 -reference last \
        -params [file join $root design csa params.tcl] \
        -floorplan [file join $root design csa floorplan.tcl] \
        -out [file join $root doc reports gradient.md] \
        -work [file join $root build gradient]]]
    foreach name {gradient gradient-y reference params floorplan out work} {
        set $name [dict get $options -$name]
    }
    foreach {name value} [list -gradient $gradient -gradient-y ${gradient-y}] {
        if {![string is double -strict $value]} {
            iss::fail "$name is '$value', not a number of mV/um"
        }
    }
    if {$reference ni {last first}} {
        iss::fail "-reference is '$reference', not last or first"
    }
    set work [file normalize $work]
    set out [file normalize $out]
    set gradientX [expr {double($gradient)}]
    set gradientY [expr {double(${gradient-y})}]

    # Read the sizes and the floor plan
    puts "gradient_bench: [shown $params], [shown $floorplan], $gradientX mV/um in x, $gradientY mV/um in y"
    set sizes [read_params $params]
    set devices [read_plan $floorplan $sizes]

    # Write the decks
    file mkdir $work
    set plans {}
    set decks {}
    foreach key [dict keys $mirrors] {
        set spec [dict get $mirrors $key]
        set mirror [mirror_devices $devices $spec]
        dict set mirror group [dict get $spec group]
        set current [dict get $sizes [dict get $spec current]]
        set both [arrangements $mirror $reference]
        foreach arrangement {side centroid} {
            set graded [apply_gradient [dict get $both $arrangement] $gradientX $gradientY]
            set deck [file join $work ${key}_$arrangement.spice]
            write_text $deck [mirror_deck $arrangement $spec $mirror $graded $current]
            puts "  wrote [shown $deck]"
            lappend decks $deck
            dict set plans $key $arrangement [dict create deck $deck graded $graded \
                pitch [dict get $both pitch] current $current mirror $mirror]
        }
    }

    # Run them
    set outputs [run_decks $decks]

    # Gather the figures
    set rows {}
    set csv [list "mirror,arrangement,gradient_mv_per_um,gradient_y_mv_per_um,units_dx_um,units_dy_um,reference_dx_um,reference_dy_um,dvth_difference_mv,gmid_per_v,error_flat_pct,error_graded_pct,gradient_error_pct,hand_pct"]
    foreach key [dict keys $plans] {
        set spec [dict get $mirrors $key]
        foreach arrangement {side centroid} {
            set plan [dict get $plans $key $arrangement]
            set deck [dict get $plan deck]
            set figures [figures $deck [dict get $outputs $deck]]
            set graded [dict get $plan graded]
            set difference [dict get $graded difference]
            set gmid [dict get $figures gmid_ref]
            set flatError [expr {100 * [dict get $figures error_flat]}]
            set gradedError [expr {100 * [dict get $figures error_graded]}]
            set row [dict create key $key arrangement $arrangement spec $spec plan $plan \
                unit [dict get $graded unit] reference [dict get $graded reference] \
                difference $difference gmid $gmid flat $flatError graded $gradedError \
                part [expr {$gradedError - $flatError}] \
                hand [expr {-100 * $gmid * $difference + 0.0}] \
                order [lmap slot [dict get $graded slots] {lindex $slot 0}]]
            lappend rows $row
            lassign [dict get $row unit] udx udy
            lassign [dict get $row reference] rdx rdy
            lappend csv [join [list $key $arrangement $gradientX $gradientY \
                [format %.4f $udx] [format %.4f $udy] [format %.4f $rdx] [format %.4f $rdy] \
                [format %.6g [expr {1e3 * $difference}]] [format %.6g $gmid] \
                [format %.6g $flatError] [format %.6g $gradedError] \
                [format %.6g [dict get $row part]] [format %.6g [dict get $row hand]]] ,]
            puts [format "  %s to %s, %-8s error %+.4f%% flat, %+.4f%% graded, gradient part %+.4f%%, hand %+.4f%%" \
                [dict get $spec unit] [dict get $spec reference] $arrangement $flatError $gradedError \
                [dict get $row part] [dict get $row hand]]
        }
    }
    write_text [file join $work figures.csv] [join $csv \n]\n

    # Write the report
    set command [concat {tclsh scripts/gradient_bench.tcl} $arguments]
    write_text $out [report $command $params $floorplan $gradientX $gradientY $reference $rows]
    puts "gradient_bench: wrote [shown $out]"
}

# Fill in the report
proc report {command params floorplan gradientX gradientY referenceSide rows} {
    global corner temperature supply
    set arrangementNames {side "side by side" centroid "common centroid"}

    # Arrangement table
    set placed {}
    foreach row $rows {
        set spec [dict get $row spec]
        lassign [dict get $row unit] udx udy
        lassign [dict get $row reference] rdx rdy
        lappend placed [format "| %s to %s | %s | %s | %.2f, %.2f | %.2f, %.2f | %+.4f |" \
            [dict get $spec unit] [dict get $spec reference] \
            [dict get $arrangementNames [dict get $row arrangement]] \
            [join [dict get $row order] " "] $udx $udy $rdx $rdy [expr {1e3 * [dict get $row difference]}]]
    }

    # Figures table
    set results {}
    foreach row $rows {
        set spec [dict get $row spec]
        lappend results [format "| %s to %s | %s | %+.4f | %+.4f | %+.5f | %+.5f | %.2f |" \
            [dict get $spec unit] [dict get $spec reference] \
            [dict get $arrangementNames [dict get $row arrangement]] \
            [dict get $row flat] [dict get $row graded] [dict get $row part] [dict get $row hand] \
            [dict get $row gmid]]
    }

    # Setup table
    set setup {}
    foreach row $rows {
        if {[dict get $row arrangement] ne "side"} continue
        set spec [dict get $row spec]
        set plan [dict get $row plan]
        set mirror [dict get $plan mirror]
        set units [llength [dict get $mirror units]]
        lappend setup [format "| %s to %s | %s | %d x %s, W/L %s/%s um | %.3f uA (%s) | %.2f V | %.2f um |" \
            [dict get $spec unit] [dict get $spec reference] [dict get $spec group] $units \
            [dict get $mirror model] [dict get $mirror w] [dict get $mirror l] \
            [dict get $plan current] [dict get $spec current] [dict get $spec drain] [dict get $plan pitch]]
    }

    # Sum up what each order costs
    set summary {}
    foreach row $rows {
        set spec [dict get $row spec]
        dict set summary [dict get $row key] [dict get $row arrangement] [dict get $row part]
        dict set summary [dict get $row key] name [dict get $spec unit]
    }
    set costs {}
    set kept {}
    dict for {key entry} $summary {
        lappend costs [format "%+.3f%% on %s" [dict get $entry side] [dict get $entry name]]
        lappend kept [format "%+.5f%%" [dict get $entry centroid]]
    }
    set sentence [format "At this gradient the side-by-side order moves the ratio by %s, and the common-centroid order by %s." \
        [join $costs " and "] [join $kept " and "]]

    set sideOrder [expr {$referenceSide eq "last" ? "all units and then the reference" : "the reference and then all units"}]

    return [string map [list \
        @COMMAND@ $command @PARAMS@ [shown $params] @FLOORPLAN@ [shown $floorplan] \
        @GX@ [format %g $gradientX] @GY@ [format %g $gradientY] @CORNER@ $corner \
        @TEMP@ $temperature @SUPPLY@ $supply @LIBRARY@ [shown [iss::kit::library]] \
        @SIDE@ $sideOrder @SETUP@ [join $setup \n] @PLACED@ [join $placed \n] \
        @RESULTS@ [join $results \n] @SUMMARY@ $sentence] {# Threshold gradient on the current mirrors

Generated by `scripts/gradient_bench.tcl`. Run it again rather than editing this file.

The fold sink (M3 units copying MB1, group MS) and the output source (M4 units copying MB3, group MO) are placed in a common-centroid order with the reference diode among its units. The kit's mismatch model draws a random offset per device with no position in it, so a mismatch run cannot show what that order is worth. This bench applies a linear threshold gradient from the floor plan's coordinates instead, and compares the common-centroid order with the side-by-side order that the block used before. It was written from the repository root with:

    @COMMAND@

The sizes come from `@PARAMS@` and the unit positions from `floorplan::plan` of `@FLOORPLAN@`.

## Setup

Every unit takes dVth = Gx (x - x0) + Gy (y - y0), where x0 and y0 are the centre of its group's units (dummies left out), Gx = @GX@ mV/um and Gy = @GY@ mV/um. The common-centroid arrangement is the floor plan's own. The side-by-side arrangement places the same units at the floor plan's unit pitch in netlist order, @SIDE@.

The thick-oxide subcircuits of the kit take no threshold offset per instance. Their `delvto` is set inside the subcircuit from the corner and mismatch parameters of the kit, and an instance can set only the geometry and `mult`. Each unit therefore has an ideal DC source in series with its gate. A threshold raised by dVth is a gate drive lowered by dVth, so the source takes dVth from the gate of an nfet and adds it to the gate of a pfet.

| Mirror | Group | Devices | Reference current | Held drain level | Unit pitch |
|---|---|---|---:|---:|---:|
@SETUP@

Every deck is a DC operating point at @CORNER@ and @TEMP@ C with `@LIBRARY@` and a supply of @SUPPLY@ V. The reference current is forced into (or out of) the diode, and the drains of the units are held at the level of their own node (the fold node x for M3, y for M4) at the operating point of the csa schematic at tt. Note that this level differs from the diode's own, so each mirror has a systematic error without any gradient. Each deck therefore holds a second copy of the mirror with the gate sources at zero. The gradient part of the error is the error with the gradient less the error of that copy.

## Arrangements

| Mirror | Arrangement | Order, left to right | Units' centroid (dx, dy, um) | Reference (dx, dy, um) | Mean dVth of units less reference (mV) |
|---|---|---|---:|---:|---:|
@PLACED@

## Mirror ratio error

The error is I(all units) / (units x I(reference)) - 1. The hand estimate is -(gm/ID) (mean dVth of the units - dVth of the reference), with gm/ID read from the reference diode of the graded copy at its operating point.

| Mirror | Arrangement | Without gradient (%) | With gradient (%) | Gradient part (%) | Hand estimate (%) | gm/ID of reference (1/V) |
|---|---|---:|---:|---:|---:|---:|
@RESULTS@

@SUMMARY@ The common-centroid order puts each member's centroid on the group's centre, so a linear gradient leaves only the second-order term of the current law, which the hand estimate leaves out. The decks, their logs and the figures as CSV are left in the work folder (`build/gradient/` by default).
}]
}

if {[catch {main $argv} message options]} {
    if {[dict get $options -errorcode] eq "ISS"} {
        stop $message
    }
    stop "[lindex [split $message \n] 0]\n[dict get $options -errorinfo]"
}
