# Floor plan tests

set floorplanDir [file normalize [file join build tests floorplan]]

# Draw a params file in Magic: dict of the floor plan's boxes and the drawn ones, in um
proc floorplan_drawn {name changes} {
    set file [area_variant floorplan_$name $changes]
    set work [file dirname $file]
    set plan [floorplan::plan [csa_params $file]]
    iss::area::magic $file $work
    set log [read_text [file join $work magic.log]]
    if {![regexp {csa bbox_um = (\S+) (\S+) (\S+) (\S+)} $log -> x0 y0 x1 y1]} {
        error "$name: Magic reported no box"
    }
    return [dict create \
        plan_box [lmap n [dict get $plan box] {expr {$n / 200.0}}] \
        plan_gds [lmap n [dict get $plan gds_box] {expr {$n / 200.0}}] \
        magic_box [list $x0 $y0 $x1 $y1] \
        gds_box [iss::area::gds_box [file join $work csa.gds]]]
}

proc floorplan_same_box {a b} {
    foreach p $a q $b {
        if {abs($p - $q) > 0.0001} {return 0}
    }
    return 1
}

# The GDS box is the floor plan's at the committed sizes, at the grid's
# edges and at the placement choices' extremes
# Each point but today's puts one dimension at least at an extreme of the
# sizing grid or of the placement choices. The pins reach the west, south
# and north edges of the GDS box, and the east side keeps the hvi margin,
# 0.165 um past Magic's box.
case floorplan_box_meets_magic {
    set least {M1_NF 2 M1_W 4.0 M1_L 0.5 M3_L 1.0 MB1_L 1.0 M3_M 4 M4_M 2 CF_SIDE 2.8 MC_M 0 FP_WIDTH 20 FP_ORDER flow}
    set most {M1_NF 16 M1_W 32.0 M1_L 2.0 M3_L 8.0 MB1_L 8.0 M3_M 8 M4_M 2 CF_SIDE 3.4 MC_PLACE row MC_M 3
        MC_W 10.0 MC_L 20.0 MC_MIM yes FP_WIDTH 90 FP_ORDER height}
    set mixed {M1_NF 16 M1_W 32.0 M1_L 0.5 M3_L 1.0 MB1_L 1.0 M3_M 8 M4_M 2 MC_PLACE fill MC_M 4 MC_W 2.0 MC_L 8.0
        MC_MIM yes FP_WIDTH 38 FP_ORDER size}
    set folded {M3_L 4.0 MB1_L 4.0 M3_M 6 FP_WIDTH 38 FP_FOLD yes FP_ORDER size MC_M 0}
    foreach {name changes} [list today {} least $least most $most mixed $mixed folded $folded] {
        set boxes [floorplan_drawn $name $changes]
        dict with boxes {}
        lassign $gds_box x0 y0 x1 y1
        puts [format "  %-6s GDS box %.3f x %.3f um, floor plan %s" $name [expr {$x1 - $x0}] [expr {$y1 - $y0}] $plan_gds]
        expect {[floorplan_same_box $plan_box $magic_box]} "$name: Magic's box $magic_box, the floor plan's $plan_box"
        expect {[floorplan_same_box $plan_gds $gds_box]} "$name: the GDS box $gds_box, the floor plan's $plan_gds"
        set margin [lmap g $gds_box m $magic_box {format %.3f [expr {abs($g - $m)}]}]
        expect {$margin eq {0.000 0.000 0.165 0.000}} "$name: the GDS box is $margin past Magic's"
    }
    set plan [floorplan::plan [csa_params [file join $::areaDir floorplan_folded params.tcl]]]
    set rows [lsort -unique [lmap device [dict get $plan devices] {
        expr {[dict get $device group] eq "MS" ? [dict get $device y] : [continue]}
    }]]
    puts "  folded: group MS stands in [llength $rows] rows"
    expect {[llength $rows] == 3} "the folded choice draws MS in [llength $rows] rows"
}

# The outline facts at the least and largest W, L and finger count of the grid
case floorplan_outlines_meet_generator {
    set cells {
        nfet 0.42 0.5 1 up  nfet 0.42 20.0 1 down  nfet 10.0 0.5 1 down  nfet 10.0 20.0 1 up
        nfet 2.0 8.0 1 up  nfet 4.0 0.5 2 down  pfet 0.42 0.5 1 up  pfet 0.5 8.0 1 down
        pfet 2.0 0.5 16 down  pfet 2.0 2.0 16 up  pfet 2.0 2.0 1 down  pfet 10.0 0.5 1 up
    }
    set work [file join $::floorplanDir cells]
    file mkdir $work
    write_text [file join $work probe.tcl] [string map [list @CELLS@ [list $cells]] {
        load probe
        set out [open cells.txt w]
        foreach {model w l nf gateside} @CELLS@ {
            set cell [magic::gencell_makecell sky130::sky130_fd_pr__${model}_g5v0d10v5 \
                w $w l $l nf $nf m 1 guard 0 topc [expr {$gateside eq "up"}] \
                botc [expr {$gateside eq "down"}] diffcov 100 polycov 100 \
                viasrc 100 viadrn 100 viagate 100]
            load $cell
            select top cell
            set cellbox [box values]
            foreach type [list [expr {$model eq "nfet" ? "mvnfet" : "mvpfet"}] pc \
                              [expr {$model eq "nfet" ? "mvndc" : "mvpdc"}]] {
                select clear
                box values {*}$cellbox
                select area $type
                set bbox($type) [select bbox]
            }
            lassign $bbox([expr {$model eq "nfet" ? "mvnfet" : "mvpfet"}]) gx0 gy0 gx1 gy1
            set cont $bbox([expr {$model eq "nfet" ? "mvndc" : "mvpdc"}])
            set cx [expr {($gx0 + $gx1) / 2}]
            set cy [expr {($gy0 + $gy1) / 2}]
            puts $out [list \
                [expr {([lindex $cont 2] - [lindex $cont 0] - 34) / $nf}] \
                [expr {max($cx - [lindex $cellbox 0], [lindex $cellbox 2] - $cx)}] \
                [expr {($gy1 - $gy0) / 2}] \
                [expr {([lindex $bbox(pc) 1] + [lindex $bbox(pc) 3]) / 2 - $cy}] \
                [expr {[lindex $cellbox 3] - $cy}] [expr {$cy - [lindex $cellbox 1]}]]
            load probe
        }
        close $out
        quit -noprompt
    }]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    file delete -force [file join $work cells.txt]
    exec sh -c "cd $work && magic -dnull -noconsole -rcfile $rc probe.tcl < /dev/null > magic.out 2>&1"
    set drawn [split [string trim [read_text [file join $work cells.txt]]] \n]
    expect {[llength $drawn] == [llength $cells] / 5} "Magic measured [llength $drawn] cells"
    foreach {model w l nf gateside} $cells measured $drawn {
        set planned [floorplan::cell $model $w $l $nf $gateside]
        set got [lmap key {pitch outline_w half_diff pad_y top bottom} {dict get $planned $key}]
        expect {$got eq $measured} "$model $w/$l nf=$nf $gateside: Magic $measured, floor plan $got"
    }
    puts "  [llength $drawn] cells: pitch, outline, diffusion, poly contact, top and bottom agree"
}

# Every member of a matched group sits on its group's centre
case floorplan_committed_groups_centred {
    set plan [floorplan::plan [csa_params]]
    set seen {}
    foreach entry [dict get $plan groups] {
        lassign $entry group member units dx dy centred
        puts [format "  %-5s %-4s %2d units, offset %.3f %.3f um%s" $group $member $units $dx $dy \
            [expr {$centred ? "" : ", not common-centroid"}]]
        dict lappend seen $group $member
        if {$group eq "RESET"} {
            expect {!$centred && abs($dx) > 0.005} "MF and MFR are reported as centred"
            continue
        }
        expect {$centred} "$group is not reported as centred"
        expect {abs($dx) <= 0.005 && abs($dy) <= 0.005} "$member of $group is $dx, $dy um off its centre"
    }
    expect {[dict get $seen MS] eq {M3 MB1} && [dict get $seen MO] eq {M4 MB3} && [dict get $seen MA] eq {M1 MIR}} \
        "the groups hold $seen"
}

# Unequal unit counts in both orders, and splits that cannot be centred
case floorplan_interleave_centres {
    foreach {counts expected} {
        {6 1} 1  {1 6} 1  {2 1} 1  {1 2} 1  {6 2} 1  {3 3 1} 1
        {1 1} 0  {3 3} 0  {2 3 1 1} 0
    } {
        lassign [floorplan::interleave $counts] order centred
        set total [llength $order]
        set centre [expr {($total - 1) / 2.0}]
        set worst 0.0
        set k 0
        foreach count $counts {
            set slots [lsearch -all $order $k]
            expect {[llength $slots] == $count} "$counts: member $k has [llength $slots] slots"
            set mean [expr {[tcl::mathop::+ 0.0 {*}$slots] / $count}]
            set worst [expr {max($worst, abs($mean - $centre))}]
            incr k
        }
        puts [format "  counts %-9s order %-22s worst offset %.2f slots, %s" $counts $order $worst \
            [expr {$centred ? "centred" : "reported not centred"}]]
        expect {$centred == $expected} "$counts: centred is $centred"
        expect {$centred ? $worst == 0.0 : $worst > 0.0} "$counts: a worst offset of $worst slots is reported as centred $centred"
    }
}

# The placed sink group in um: 6 and 2 units against MB1 centre, 1 against 1 cannot
case floorplan_group_offsets_in_um {
    foreach {units expected} {6 1 2 1 1 0} {
        set plan [floorplan::plan [dict merge [csa_params] [list M3_M $units]]]
        set offsets [lsearch -all -inline -index 0 [dict get $plan groups] MS]
        foreach entry $offsets {
            lassign $entry group member count dx dy centred
            puts [format "  M3_M %d: %-4s offset %.3f um, %s" $units $member $dx \
                [expr {$centred ? "centred" : "not centred"}]]
            expect {$centred == $expected} "M3_M $units: centred is $centred"
            expect {$expected ? abs($dx) <= 0.005 : abs($dx) > 0.005} "M3_M $units: $member is $dx um off"
        }
    }
    set plan [floorplan::plan [dict merge [csa_params] {M4_M 1}]]
    foreach entry [lsearch -all -inline -index 0 [dict get $plan groups] MO] {
        lassign $entry group member count dx dy centred
        puts [format "  M4_M 1: %-4s offset %.3f um, %s" $member $dx [expr {$centred ? "centred" : "not centred"}]]
        expect {!$centred && abs($dx) > 0.005} "M4_M 1 against MB3 is reported centred at $dx um"
    }
}

# Dummies close every group and the end units face them with their supply
case floorplan_dummies_on_supply {
    set plan [floorplan::plan [csa_params]]
    foreach {group supply} {MA vdd MO vdd MS vss} {
        set units {}
        foreach device [dict get $plan devices] {
            if {[dict get $device group] eq $group} {lappend units $device}
        }
        set units [lsort -integer -command {apply {{a b} {expr {[dict get $a x] - [dict get $b x]}}}} $units]
        set first [lindex $units 0]
        set last [lindex $units end]
        foreach dummy [list $first $last] {
            expect {[dict get $dummy member] eq "dummy"} "$group ends in [dict get $dummy name], not a dummy"
            expect {[dict get $dummy contacts] eq [list $supply $supply] && [dict get $dummy gate] eq $supply} \
                "[dict get $dummy name] has contacts [dict get $dummy contacts] and gate [dict get $dummy gate]"
        }
        set inner [lindex $units 1]
        set outer [lindex $units end-1]
        expect {[lindex [dict get $inner contacts] 0] eq $supply && [lindex [dict get $outer contacts] end] eq $supply} \
            "$group's end units face the dummies with [lindex [dict get $inner contacts] 0] and [lindex [dict get $outer contacts] end]"
        set sizes [lsort -unique [lmap unit [lrange $units 1 end-1] {list [dict get $unit w] [dict get $unit l]}]]
        expect {[llength $sizes] == 1 && [list [dict get $first w] [dict get $first l]] eq [lindex $sizes 0]} \
            "$group's dummies are [dict get $first w]/[dict get $first l], its units $sizes"
        puts "  $group: [llength $units] islands, dummies [dict get $first name] and [dict get $last name] on $supply"
    }
    foreach device [dict get $plan devices] {
        expect {[dict get $device name] ni {MF_DL MF_DR} && ![string match MF_* [dict get $device name]]} \
            "MF has a dummy [dict get $device name]"
    }
}

# A missing or garbled size fails the floor plan with its name
case floorplan_refuses_bad_sizes {
    set sizes [csa_params]
    foreach {name value} {M3_M 2.5 CF_SIDE 3.0001 M4_L -4 FP_WIDTH 0 FP_ORDER sideways FP_FOLD maybe MC_MIM 1 MC_PLACE sink} {
        set failed [catch {floorplan::plan [dict replace $sizes $name $value]} message]
        puts "  $name = $value: $message"
        expect {$failed && [string first $name $message] >= 0} "$name = $value gave '$message'"
    }
    set failed [catch {floorplan::plan [dict remove $sizes MB1_W]} message]
    expect {$failed && [string first MB1_W $message] >= 0} "a missing MB1_W gave '$message'"
    set failed [catch {floorplan::plan [dict remove [dict replace $sizes MC_MIM yes] MCM_W]} message]
    puts "  MC_MIM yes without MCM_W: $message"
    expect {$failed && [string first MCM_W $message] >= 0} "a MIM without its width gave '$message'"
    set failed [catch {floorplan::plan [dict remove $sizes FP_WIDTH]} message]
    expect {$failed && [string first FP_WIDTH $message] >= 0} "a missing FP_WIDTH gave '$message'"
}

# The in and out tracks never share a channel
# CF's plate contact carries the in-to-out coupling that the gain budget
# allows, so the metal 2 of in and out must stay apart.
case floorplan_in_and_out_apart {
    foreach {name changes} {
        today {}
        least {M1_NF 2 M1_W 4.0 M1_L 0.5 M3_L 1.0 MB1_L 1.0 M3_M 4 MC_M 0 CF_SIDE 2.8}
        most {M1_NF 16 M1_W 32.0 M1_L 2.0 M3_L 8.0 MB1_L 8.0 M3_M 8 CF_SIDE 3.4}
    } {
        set plan [floorplan::plan [dict merge [csa_params] $changes]]
        set channels {}
        foreach track [dict get $plan tracks] {
            lassign $track channel net
            if {$net in {in out}} {dict lappend channels $net $channel}
        }
        puts "  $name: in in channel [dict get $channels in], out in channel [dict get $channels out]"
        foreach channel [dict get $channels in] {
            expect {$channel ni [dict get $channels out]} "$name: in and out share channel $channel"
        }
    }
}
