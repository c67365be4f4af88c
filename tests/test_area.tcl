# Area model tests

lappend auto_path [file join $root lib]
package require iss

set areaDir [file normalize [file join build tests area]]
set firstBlock tests/cases/params_first_block.tcl

# Write a copy of params.tcl with some literal sizes replaced, and return its path
# A size that params.tcl derives from another (MB2_L from MB1_L, say) is
# left to follow it.
proc area_variant {name changes {base design/csa/params.tcl}} {
    set text [read_text $base]
    foreach {size value} $changes {
        set pattern "^set $size (?:\[-0-9.\]+|\[a-z\]+)(\[ \t\]*(;#\[^\n\]*)?)$"
        set count [regsub -line $pattern $text "set $size $value\\1" text]
        if {$count == 0 && $size ni {MB2_L MB6_L DN1_L}} {
            error "params.tcl has no literal line for $size"
        }
    }
    set file [file join $::areaDir $name params.tcl]
    write_text $file $text
    return $file
}

# Sizes of one device of a netlist, continuation lines joined: dict of its parameters
proc area_netlist_device {netlist name} {
    set text [string map {"\n+" " "} [read_text $netlist]]
    foreach line [split $text \n] {
        if {[string toupper [lindex $line 0]] ne $name} continue
        set sizes {}
        foreach word [lrange $line 1 end] {
            if {[regexp {^([A-Za-z]+)=(.+)$} $word -> key value]} {
                dict set sizes [string tolower $key] $value
            }
        }
        return $sizes
    }
    return {}
}

# Sink and reference length, with the mirrors on ibias that follow it
proc area_sink {length} {
    return [list M3_L $length MB1_L $length MB2_L $length MB6_L $length DN1_L $length]
}

# Run a script and return the ISS error message, or fail when it passes
proc area_failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        error "passed: $script"
    }
    if {[dict get $options -errorcode] ne "ISS"} {
        error "failed without an iss message: $message"
    }
    return $message
}

# The model reproduces the layout script's arithmetic and the generator's
# closed forms, so it meets Magic to the 5 nm grid. A tolerance of 0.1%
# still catches the least real miss, one track of 0.5 um across a side of
# about 50 um (1%).
case area_today_meets_magic {
    set file design/csa/params.tcl
    set model [dict get [iss::area::estimate [csa_params $file]] area]
    set drawn [iss::area::magic $file [file join $::areaDir today]]
    puts [format "  today: model %.1f um2, Magic %.1f um2" $model $drawn]
    expect {[iss::area::agrees $model $drawn]} "the model gives $model um2, Magic $drawn um2"
}

case area_candidates_meet_magic {
    set candidates [list \
        mc_none {MC_M 0} \
        sink_8_by_6 [concat [area_sink 8.0] {M3_M 6}] \
        m1_2um_12 {M1_L 2.0 M1_NF 12 M1_W 24.0} \
        mc_in_leftover {MC_PLACE fill MC_M 3 MC_W 2.0 MC_L 8.0} \
        mc_with_mim {MC_PLACE row MC_M 2 MC_W 5.0 MC_L 10.0 MC_MIM yes} \
        sink_folded [concat [area_sink 4.0] {M3_M 6 MC_M 0 FP_FOLD yes FP_WIDTH 38 FP_ORDER size}] \
        m2_one_finger {M2_W 4.0 M2_NF 1} \
    ]
    set models {}
    set drawings {}
    foreach {name changes} $candidates {
        set file [area_variant $name $changes]
        set model [dict get [iss::area::estimate [csa_params $file]] area]
        set drawn [iss::area::magic $file [file join $::areaDir $name]]
        puts [format "  %-14s model %7.1f um2, Magic %7.1f um2" $name $model $drawn]
        expect {[iss::area::agrees $model $drawn]} "$name: the model gives $model um2, Magic $drawn um2"
        lappend models $name $model
        lappend drawings $name $drawn
    }
    set by_model [dict keys [lsort -real -stride 2 -index 1 $models]]
    set by_magic [dict keys [lsort -real -stride 2 -index 1 $drawings]]
    expect {$by_model eq $by_magic} "the model ranks $by_model, Magic $by_magic"
}

# The review's cases on the first block's sizes, drawn
# The review measured these on the floor plan before the matched groups
# and their dummies (halving MC and a sixth sink unit then cost nothing,
# removing MC saved 587 um2). The floor plan has changed since, so each
# case is now held to Magic's drawing of the same sizes.
case area_review_cases_drawn {
    set base [csa_params $::firstBlock]
    set today [dict get [iss::area::estimate $base] area]
    foreach {name what changes} {
        mc_half "halving MC" {MC_M 1}
        mc_none "removing MC" {MC_M 0}
        sink_m6 "a sixth sink unit" {M3_M 6}
        sink_l8 "a sink and reference at L = 8 um" {M3_L 8.0 MB1_L 8.0}
        m1_l4 "M1 at L = 4 um" {M1_L 4.0}
    } {
        set file [area_variant review_$name $changes $::firstBlock]
        set model [dict get [iss::area::estimate [csa_params $file]] area]
        set drawn [iss::area::magic $file [file dirname $file]]
        puts [format "  %s: %+.1f um2 on the model, %.1f um2 drawn" $what [expr {$model - $today}] $drawn]
        expect {[iss::area::agrees $model $drawn]} "$what: the model gives $model um2, Magic $drawn um2"
    }
}

case area_agrees_at_tolerance {
    set limit $iss::area::tolerance
    foreach {factor verdict} [list [expr {1 + 0.99 * $limit}] 1 [expr {1 + 1.01 * $limit}] 0 \
                                   [expr {1 - 0.99 * $limit}] 1 [expr {1 - 1.01 * $limit}] 0] {
        set got [iss::area::agrees [expr {2400.0 * $factor}] 2400.0]
        expect {$got == $verdict} "a model $factor times the drawn area gives $got"
    }
    area_failure {iss::area::agrees 2400.0 0}
    area_failure {iss::area::agrees abc 2400.0}
}

case area_magic_fails_on_bad_params {
    set file [file join $::areaDir garbled params.tcl]
    write_text $file "[read_text design/csa/params.tcl]\nset M1_W \[expr \{20 +\]\n"
    set message [area_failure {iss::area::magic $file [file join $::areaDir garbled]}]
    puts "  garbled: [lindex [split $message \n] 0]"

    set message [area_failure {iss::area::magic [file join $::areaDir nothing params.tcl] [file join $::areaDir nothing]}]
    puts "  missing: $message"
    expect {[string match "no params file*" $message]} "a missing file fails with '$message'"
}

# A side off the 5 nm grid drew CF's top plate contact without a cut
case area_magic_fails_off_grid {
    foreach {label side} {"off the grid" 4.2426 "on the grid" 4.245} {
        set file [area_variant [string map {" " _} $label] [list CF_SIDE $side]]
        set failed [catch {iss::area::magic $file [file dirname $file]} message]
        puts "  CF_SIDE $side, $label: [expr {$failed ? [lindex [split $message \n] 0] : {drawn}}]"
        if {$label eq "off the grid"} {
            expect {$failed && [string match "*CF_SIDE is 4.2426 um, off the 5 nm grid*" $message]} \
                "CF_SIDE $side was drawn or failed with '$message'"
        } else {
            expect {!$failed} "CF_SIDE $side failed: $message"
        }
    }
}

case area_estimate_names_missing_size {
    set sizes [csa_params]
    foreach name {M3_L MC_PLACE} {
        set message [area_failure {iss::area::estimate [dict remove $sizes $name]}]
        puts "  without $name: $message"
        expect {[string first $name $message] >= 0} "the message '$message' does not name $name"
    }
    foreach {name value} {M1_L abc M1_L -1 M1_NF 2.5 MC_M -1 MC_PLACE middle} {
        set message [area_failure {iss::area::estimate [dict replace $sizes $name $value]}]
        puts "  $name = $value: $message"
        expect {[string first $name $message] >= 0} "the message '$message' does not name $name"
    }
}

# The sizer calls the model for every candidate of its grid
case area_estimate_is_fast {
    set first [csa_params]
    set second [csa_params [area_variant fast {CF_SIDE 3.2 M1_NF 10 M1_W 20.0}]]
    array unset iss::area::planned
    set cold [lindex [time {iss::area::estimate $first} 1] 0]
    iss::area::estimate $second
    set warm [lindex [time {iss::area::estimate $first; iss::area::estimate $second} 250] 0]
    set warm [expr {$warm / 2.0}]
    puts [format "  %.0f us for a new layout, %.0f us for one of known rows" $cold $warm]
    expect {$warm < 1000} "one estimate takes $warm us"
}

# MC_M = 0 leaves MC and its MIMs out of both views, and units in the
# leftover of the rows are drawn with a MIM on each
case area_mc_follows_params {
    set nfet sky130_fd_pr__nfet_g5v0d10v5
    set mim sky130_fd_pr__cap_mim_m3_1
    set sizes [csa_params]
    set copy [project_copy area_mc_none]
    set_param $copy/design/csa/params.tcl MC_M 0
    set_param $copy/design/csa/params.tcl MC_MIM yes
    exec make -C $copy netlist layout >@ stdout 2>@ stderr
    foreach name {XMC XCM} {
        set device [area_netlist_device $copy/build/netlist/csa.spice $name]
        expect {$device eq {}} "the netlist with MC_M 0 still has $name $device"
    }
    set devices [layout_devices $copy/build/layout/csa.gds]
    set n [count_devices $devices $nfet [dict get $sizes MC_W] [dict get $sizes MC_L]]
    set caps [llength [lsearch -all -index 0 $devices $mim]]
    puts "  MC_M 0: $n MC units and [expr {$caps - 1}] MIMs beside CF in the layout"
    expect {$n == 0 && $caps == 1} "the layout with MC_M 0 has $n MC units and $caps MIMs"

    set copy [project_copy area_mc_fill]
    foreach {name value} {MC_PLACE fill MC_M 4 MC_W 2.0 MC_L 8.0 MC_MIM yes} {
        set_param $copy/design/csa/params.tcl $name $value
    }
    exec make -C $copy netlist layout >@ stdout 2>@ stderr
    set device [area_netlist_device $copy/build/netlist/csa.spice XMC]
    expect {$device ne {} && [dict get $device w] == 2.0 && [dict get $device l] == 8.0 && [dict get $device m] == 4} \
        "XMC in the leftover placement is $device"
    set cap [area_netlist_device $copy/build/netlist/csa.spice XCM]
    expect {$cap ne {} && [dict get $cap w] == 7.44 && [dict get $cap l] == 1.9 && [dict get $cap m] == 4} \
        "XCM on the leftover units is $cap"
    set devices [layout_devices $copy/build/layout/csa.gds]
    set n [count_devices $devices $nfet 2.0 8.0]
    set caps [count_devices $devices $mim 7.44 1.9]
    puts "  MC_PLACE fill: $n units of 2/8 and $caps MIMs of 7.44 by 1.9 in the layout"
    expect {$n == 4 && $caps == 4} "the layout in the leftover placement has $n units of 2/8 and $caps MIMs"
}
