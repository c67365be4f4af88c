# Placement choice tests

set placementDir [file normalize [file join build tests placement]]

# Draw params files in Magic, a few at a time: dict of each name's GDS box in um
# Each job runs the layout script in its own folder, as iss::area::magic does.
proc placement_draw_all {files} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set jobs [expr {max(1, [lindex [exec nproc] 0])}]
    set queue [dict keys $files]
    set running {}
    set boxes {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $jobs} {
            set queue [lassign $queue name]
            set work [file dirname [dict get $files $name]]
            file copy -force design/csa/layout.tcl design/csa/floorplan.tcl $work
            file delete -force [file join $work csa.gds] [file join $work status]
            exec sh -c "cd '$work' && timeout 300 magic -dnull -noconsole -rcfile '$rc' layout.tcl \
                </dev/null >magic.log 2>&1; echo \$? > status" &
            lappend running $name
        }
        after 200
        set still {}
        foreach name $running {
            set work [file dirname [dict get $files $name]]
            if {![file exists [file join $work status]]} {
                lappend still $name
                continue
            }
            set status [string trim [read_text [file join $work status]]]
            if {$status ne "0" || ![file exists [file join $work csa.gds]]} {
                error "Magic failed to draw $name (status $status), see [file join $work magic.log]"
            }
            dict set boxes $name [iss::area::gds_box [file join $work csa.gds]]
        }
        set running $still
    }
    return $boxes
}

# Every choice that the placer routes at the committed sizes is drawn with
# the box that the floor plan gives it
case placement_every_choice_meets_magic {
    set sizes [csa_params]
    set choices [floorplan::choices $sizes]
    set files {}
    set plans {}
    set refused 0
    foreach choice $choices {
        set name [join [dict values $choice] _]
        if {[catch {floorplan::plan [dict merge $sizes $choice]} plan]} {
            incr refused
            continue
        }
        set text [read_text design/csa/params.tcl]
        dict for {key value} $choice {
            regsub -line "^set $key .*$" $text "set $key $value" text
        }
        set file [file join $::placementDir $name params.tcl]
        write_text $file $text
        dict set files $name $file
        dict set plans $name [lmap n [dict get $plan gds_box] {expr {$n / 200.0}}]
    }
    puts "  [llength $choices] choices, $refused refused by the placer, [dict size $files] drawn"
    expect {[dict size $files] > 0} "no choice routes at the committed sizes"
    set boxes [placement_draw_all $files]
    set worst 0.0
    dict for {name box} $boxes {
        foreach a $box b [dict get $plans $name] {
            set worst [expr {max($worst, abs($a - $b))}]
        }
        expect {[floorplan_same_box $box [dict get $plans $name]]} \
            "$name: the GDS box $box, the floor plan's [dict get $plans $name]"
    }
    puts [format "  every drawn box within %.4f um of the floor plan's" $worst]
}

# The least box wins, whichever comes first: a folded and an unfolded row
# at unequal widths
case placement_smaller_box_wins {
    set sizes [dict merge [csa_params] {M3_L 4.0 MB1_L 4.0 MB2_L 4.0 MB6_L 4.0 DN1_L 4.0 MB8_L 4.0 M3_M 6 MC_M 0}]
    set folded {FP_WIDTH 38 FP_FOLD yes FP_ORDER size}
    set unfolded {FP_WIDTH 48 FP_FOLD no FP_ORDER size}
    set areas {}
    foreach choice [list $folded $unfolded] {
        set plan [floorplan::plan [dict merge $sizes $choice]]
        lassign [dict get $plan gds_box] x0 y0 x1 y1
        lappend areas [expr {($x1 - $x0) * ($y1 - $y0) / 40000.0}]
    }
    lassign $areas folded_area unfolded_area
    puts [format "  folded at 38 um: %.1f um2, unfolded at 48 um: %.1f um2" $folded_area $unfolded_area]
    expect {abs($folded_area - $unfolded_area) > 1.0} "the two choices give the same box"
    set least [expr {min($folded_area, $unfolded_area)}]
    foreach order [list [list $folded $unfolded] [list $unfolded $folded]] {
        set best [iss::area::place $sizes $order]
        puts [format "  given %s first: %.1f um2 with %s" [dict get [lindex $order 0] FP_FOLD] \
            [dict get $best area] [dict get $best choice]]
        expect {abs([dict get $best area] - $least) < 1e-6} "the placement took [dict get $best area] um2, not $least"
    }

    # a choice that does not route is passed over, and none that routes fails
    set best [iss::area::place $sizes [list {FP_WIDTH 34 FP_FOLD yes FP_ORDER size} $unfolded]]
    expect {[dict get $best choice] eq $unfolded} "an unroutable choice was taken: [dict get $best choice]"
    set failed [catch {iss::area::place $sizes [list {FP_WIDTH 34 FP_FOLD yes FP_ORDER size}]} message]
    puts "  no choice routes: $message"
    expect {$failed && [string match "*no placement choice*" $message]} "a set of unroutable choices gave '$message'"
}

# A MIM one grid step inside MC's gate is placed, and one that reaches one
# step past the gate's edge is refused before Magic draws it
case placement_mim_within_gate {
    set sizes [dict merge [csa_params] {MC_PLACE row MC_M 1 MC_W 5.0 MC_L 10.0 MC_MIM yes}]
    foreach {what width length verdict} {
        "one step inside both edges" 9.99 4.99 placed
        "one step past the diffusion edges" 9.99 5.01 refused
        "one step past the gate ends" 10.01 4.99 refused
    } {
        set failed [catch {floorplan::plan [dict merge $sizes [list MCM_W $width MCM_L $length]]} message]
        puts "  MIM $width by $length on a 10 by 5 gate, $what: [expr {$failed ? $message : "placed"}]"
        if {$verdict eq "placed"} {
            expect {!$failed} "$what was refused: $message"
        } else {
            expect {$failed && [string match "*reaches past its gate*" $message]} "$what gave '$message'"
        }
    }

    # the refusal comes before Magic writes a GDS
    set text [read_text design/csa/params.tcl]
    foreach {key value} {MC_PLACE row MC_M 1 MC_W 5.00 MC_L 10.00 MC_MIM yes} {
        regsub -line "^set $key .*$" $text "set $key $value" text
    }
    append text "set MCM_L 5.01\n"
    set file [file join $::placementDir mim_past params.tcl]
    write_text $file $text
    set failed [catch {iss::area::magic $file [file dirname $file]} message]
    expect {$failed && [string match "*reaches past its gate*" $message]} "Magic drew the MIM past its gate: $message"
    expect {![file exists [file join [file dirname $file] csa.gds]]} "a GDS was written for the refused MIM"
    puts "  Magic: [lindex [split $message \n] end]"
}

# A MIM over li1 or metal 1 is refused, one beside it is placed
case placement_mim_clear_of_metal {
    set capm {1000 1000 2000 1400}
    set gate {900 900 2100 1500}
    set plate [list m3 972 972 2028 1428]
    foreach {what shape verdict} {
        "metal 1 one step into it" {m1 1995 1100 2100 1200} refused
        "li1 over one corner" {li 980 980 1005 1005} refused
        "metal 1 beside it" {m1 2000 1100 2100 1200} placed
        "metal 2 over it" {m2 1200 1100 1300 1200} placed
    } {
        set failed [catch {floorplan::mim_check [list $plate $shape] [list [list MC_1 $capm $gate]]} message]
        puts "  $what: [expr {$failed ? $message : "placed"}]"
        if {$verdict eq "placed"} {
            expect {!$failed} "$what was refused: $message"
        } else {
            expect {$failed && [string match "*over li1 or metal 1*" $message]} "$what gave '$message'"
        }
    }

    # metal 3 of another net keeps 1.34 um, a via 2 0.1 um
    foreach {what shape verdict} {
        "metal 3 1.33 um away" {m3 2266 1100 2300 1200} refused
        "metal 3 1.34 um away" {m3 2268 1100 2300 1200} placed
        "via 2 0.095 um away" {via2 2019 1100 2040 1200} refused
    } {
        set failed [catch {floorplan::mim_check [list $plate $shape] [list [list MC_1 $capm $gate]]} message]
        puts "  $what: [expr {$failed ? $message : "placed"}]"
        expect {$failed == ($verdict eq "refused")} "$what gave '$message'"
    }
}

# The parts of the box add up to it, and the channels agree with the tracks
case placement_white_space_adds_up {
    foreach {name changes} {
        today {}
        folded {M3_L 4.0 MB1_L 4.0 MB2_L 4.0 MB6_L 4.0 DN1_L 4.0 MB8_L 4.0 M3_M 6 MC_M 0 FP_WIDTH 38 FP_FOLD yes FP_ORDER size}
        leftover {MC_PLACE fill MC_M 4 MC_W 2.0 MC_L 8.0 MC_MIM no FP_WIDTH 44 FP_ORDER flow}
    } {
        set plan [floorplan::plan [dict merge [csa_params] $changes]]
        set parts [floorplan::breakdown $plan]
        set sum 0.0
        foreach part {devices dummies rings channels empty} {
            set sum [expr {$sum + [dict get $parts $part]}]
        }
        puts [format "  %-8s box %.2f um2: devices %.1f (filter %.1f, CF %.1f), dummies %.1f, rings %.1f, channels %.1f, empty %.1f" \
            $name [dict get $parts total] [dict get $parts devices] [dict get $parts filter] [dict get $parts cf] \
            [dict get $parts dummies] [dict get $parts rings] [dict get $parts channels] [dict get $parts empty]]
        expect {abs($sum - [dict get $parts total]) <= 0.000025} "$name: the parts add up to $sum, the box is [dict get $parts total]"

        # channels by hand: two edges and the tracks of each channel across
        # the rows' width, one channel more than rows in each region
        set tracks {}
        foreach track [dict get $plan tracks] {
            dict set tracks [lindex $track 0] [lindex $track 2] 1
        }
        set used 0
        dict for {channel seen} $tracks {incr used [dict size $seen]}
        set rows [llength [lsearch -all -index 0 [dict get $plan bands] row]]
        set count [expr {$rows + 2}]
        set hand [expr {[dict get $plan width] * (2 * $floorplan::R(channel_edge) * $count
            + $used * $floorplan::R(track_pitch)) / 40000.0}]
        set padding [expr {[dict get $parts channels] - $hand}]
        puts [format "  %-8s %d channels, %d tracks: %.1f um2 by hand, %.1f um2 of padding" $name $count $used $hand $padding]
        if {$name eq "folded"} {
            expect {$padding >= -0.01 && $padding < 3.0 * [dict get $plan width] / 200.0} "$name: $padding um2 of padding"
        } else {
            expect {abs($padding) < 0.01} "$name: channels $hand um2 by hand, [dict get $parts channels] in the report"
        }
    }
}

# Vias of one net that meet a track close together are merged, and metal 3
# keeps off CF's plate, at the points where the drawn grid found faults
case placement_vias_and_metal3_spaced {
    set sink2 {M3_L 2.0 MB1_L 2.0 MB2_L 2.0 MB6_L 2.0 DN1_L 2.0 MB8_L 2.0}
    foreach {name changes} [list \
        sink_l2 [concat $sink2 {FP_WIDTH 44 FP_FOLD no FP_ORDER size}] \
        wide_size {FP_WIDTH 64 FP_FOLD no FP_ORDER size} \
        least {M1_NF 2 M1_W 4.0 M1_L 0.5 M3_L 1.0 MB1_L 1.0 MB2_L 1.0 MB6_L 1.0 DN1_L 1.0 MB8_L 1.0
            MC_M 0 CF_SIDE 2.8 FP_WIDTH 26 FP_FOLD no FP_ORDER size}] {
        if {[catch {floorplan::plan [dict merge [csa_params] $changes]} plan]} {
            error "$name: the placer refused it: $plan"
        }
        set vias [lmap shape [dict get $plan shapes] {
            expr {[lindex $shape 0] eq "via1" ? [lrange $shape 1 4] : [continue]}
        }]
        set closest Inf
        foreach a $vias {
            foreach b $vias {
                if {$a eq $b} continue
                set closest [expr {min($closest, [floorplan::distance $a $b])}]
            }
        }
        lassign [dict get $plan cap] side cf_x cf_y
        lassign [dict get [floorplan::cap $side] box] b0 b1 b2 b3
        set box [list [expr {$cf_x + $b0}] [expr {$cf_y + $b1}] [expr {$cf_x + $b2}] [expr {$cf_y + $b3}]]
        set near Inf
        foreach shape [dict get $plan shapes] {
            if {[lindex $shape 0] ne "m3"} continue
            set gap [floorplan::distance $box [lrange $shape 1 4]]
            if {$gap > 0} {set near [expr {min($near, $gap)}]}
        }
        puts [format "  %-9s %d vias 1, closest %.3f um apart; metal 3 apart from CF at least %.3f um away" \
            $name [llength $vias] [expr {$closest / 200.0}] [expr {$near / 200.0}]]
        expect {$closest >= 12} "$name: two vias 1 are [expr {$closest / 200.0}] um apart"
        expect {$near >= 80} "$name: metal 3 lies [expr {$near / 200.0}] um from CF's plate"
    }
}
