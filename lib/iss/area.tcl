# Layout area of the CSA

namespace eval iss::area {
    # sizes that the layout script reads
    variable names {
        M1_W M1_L M1_NF M2_W M2_L M2_NF M3_W M3_L M3_M M4_W M4_L M4_M M5_W M5_L
        MB1_W MB1_L MB2_W MB2_L MB3_W MB3_L MB4_W MB4_L MB5_W MB5_L
        MB6_W MB6_L MB7_W MB7_L MB8_W MB8_L MIR_W MIR_L MF_W MF_L MFR_W MFR_L
        CF_SIDE DN1_W DN1_L DP_W DP_L DN_W DN_L MC_W MC_L MC_M
    }

    # Drawing rules of the layout script, in its 5 nm units
    variable R
    array set R {
        track_pitch 100 track_end 40 track_gap 60 channel_edge 60
        column_half 40 column_pitch 160 column_step 10 group_gap 100
        contact_edge 29 ring_inset_x 150 ring_n_to_p 220 ring_p_to_p 150
        ring_clear 72 mim_keepout 280 m3_pad_half 50 cf_gap 100
    }

    # The GDS writer puts hvi 0.185 um around the outer ring's 0.29 um tap,
    # 0.165 um past the box that Magic reports, and signoff measures the GDS.
    set R(hvi_over_ring) 66

    # The model follows the script's own arithmetic on the same grid, so it
    # should meet Magic's box to rounding. This bound is what the tests and
    # the grid run hold it to.
    variable tolerance 0.001

    variable placed
    array set placed {}

    variable script [file join [file dirname [file dirname $iss::home]] design csa layout.tcl]
}

# Size of a generated device in 5 nm units: half width, contact pitch, top, bottom
# The kit's generator centres each diffusion contact 0.145 um past the gate
# edge and the poly contact 0.275 um (nfet) or 0.32 um (pfet) past the
# diffusion, with 0.165 um of poly beyond it. The poly ends 0.13 um past
# the diffusion on the other side, and the pfet's n-well reaches 0.18 um
# past both. Magic rounds each half length to its 5 nm grid. Top and
# bottom are measured from the gate's centre.
proc iss::area::cell {model w l nf gateside} {
    variable R
    set pitch [expr {2 * round($l * 100.0) + 58}]
    set half_w [expr {$nf * $pitch / 2 + $R(contact_edge)}]
    set half_diff [expr {round($w * 100.0)}]
    if {$model eq "nfet"} {
        set gate_end [expr {$half_diff + 88}]
        set far_end [expr {$half_diff + 26}]
    } else {
        set gate_end [expr {$half_diff + 100}]
        set far_end [expr {$half_diff + 62}]
    }
    if {$gateside eq "up"} {
        return [list $half_w $pitch $gate_end $far_end]
    }
    return [list $half_w $pitch $far_end $gate_end]
}

# Check a dict of sizes and return it with the numbers made doubles
proc iss::area::check {sizes} {
    variable names
    set missing {}
    set checked {}
    foreach name $names {
        if {![dict exists $sizes $name]} {
            lappend missing $name
            continue
        }
        set value [dict get $sizes $name]
        if {![string is double -strict $value] || $value <= 0 && $name ne "MC_M"} {
            iss::fail "size $name is '$value', not a positive number"
        }
        dict set checked $name [expr {double($value)}]
    }
    if {![dict exists $sizes MC_PLACE]} {
        lappend missing MC_PLACE
    } elseif {[dict get $sizes MC_PLACE] ni {row sink}} {
        iss::fail "MC_PLACE is '[dict get $sizes MC_PLACE]', not row or sink"
    } else {
        dict set checked MC_PLACE [dict get $sizes MC_PLACE]
    }
    if {[llength $missing]} {
        iss::fail "the sizes lack [join $missing {, }]"
    }
    foreach name {M1_NF M2_NF M3_M M4_M MC_M} {
        set value [dict get $checked $name]
        if {$value != round($value) || $value < 0} {
            iss::fail "size $name is [dict get $sizes $name], not a count"
        }
        dict set checked $name [expr {int($value)}]
    }
    return $checked
}

# List the rows of the layout script: kind, then units {model w l nf gateside contacts gate}
proc iss::area::rows {sizes} {
    dict with sizes {}

    set m3units {}
    for {set k 0} {$k < $M3_M} {incr k} {
        lappend m3units [list nfet $M3_W $M3_L 1 up [expr {$k % 2 ? {vss x} : {x vss}}] ibias]
    }
    set m4units {}
    for {set k 0} {$k < $M4_M} {incr k} {
        lappend m4units [list pfet $M4_W $M4_L 1 up [expr {$k % 2 ? {vdd y} : {y vdd}}] vbp]
    }
    set mcunits {}
    for {set k 0} {$k < $MC_M} {incr k} {
        lappend mcunits [list nfet $MC_W $MC_L 1 up {vss vss} ibias]
    }
    set md2units {}
    for {set k 0} {$k < 10} {incr k} {
        lappend md2units [list pfet $DP_W $DP_L 1 up [expr {$k % 2 ? {vd1 vdd} : {vdd vd1}}] vd1]
    }

    set rows [list \
        [concat [list pmos \
            [list pfet $MIR_W $MIR_L 1 down {vrep vdd} vrep] \
            [list pfet [expr {$M1_W / $M1_NF}] $M1_L $M1_NF down [alternate vdd x $M1_NF] in] \
            [list pfet $MFR_W $MFR_L 1 down {vrep vgf} vgf] \
            [list pfet $MF_W $MF_L 1 up {in out} vgf] \
            [list CF $CF_SIDE] \
            [list pfet $M5_W $M5_L 1 up {out y} vcp]] \
            $m4units [list \
            [list pfet $MB3_W $MB3_L 1 down {vbp vdd} vbp] \
            [list pfet $MB4_W $MB4_L 1 down {vdd vcn} vbp] \
            [list pfet $MB7_W $MB7_L 1 down {vdd vcp} vcp]]] \
        [concat [list pmos] \
            [chain pfet $DP_W $DP_L up vd3 vdd vd1 {d3i d3h d3g d3f d3e d3d d3c d3b d3a}] \
            $md2units] \
        [concat [list nmos \
            [list nfet [expr {$M2_W / $M2_NF}] $M2_L $M2_NF down [alternate out x $M2_NF] vcn] \
            [list nfet $MB5_W $MB5_L 1 down {vcn vss} vcn]] \
            [chain nfet $DN_W $DN_L down vgf vss vd3 {d5a d5b d5c d5d d5e d5f d5g d5h d5i}] \
            [list [list nfet $DN_W $DN_L 1 down {vss vd3} vd3]]] \
        [concat [list nmos] $m3units [list \
            [list nfet $MB1_W $MB1_L 1 up {vss ibias} ibias] \
            [list nfet $MB2_W $MB2_L 1 up {vbp vss} ibias] \
            [list nfet $MB6_W $MB6_L 1 up {vss vcp} ibias] \
            [list nfet $MB8_W $MB8_L 1 up {vrep vss} ibias]] \
            [expr {$MC_PLACE eq "sink" ? $mcunits : {}}]] \
        [concat [list nmos] \
            [chain nfet $DN1_W $DN1_L up vd1 vss ibias {d1a d1b d1c d1d d1e d1f d1g d1h d1i}]] \
    ]
    if {$MC_PLACE eq "row" && $MC_M > 0} {
        lappend rows [concat [list nmos] $mcunits]
    }
    return $rows
}

proc iss::area::alternate {first second count} {
    set nets {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend nets [expr {$k % 2 ? $second : $first}]
    }
    return $nets
}

proc iss::area::chain {model w l gateside from to gate nodes} {
    set units {}
    set nets [concat [list $from] $nodes [list $to]]
    for {set k 0} {$k <= [llength $nodes]} {incr k} {
        lappend units [list $model $w $l 1 $gateside [lrange $nets $k [expr {$k + 1}]] $gate]
    }
    return $units
}

# Estimate the GDS box of the layout from a dict of sizes
proc iss::area::estimate {sizes} {
    variable R
    variable placed
    set rows [rows [check $sizes]]

    # Place each row, or take it from an earlier call
    if {[array size placed] > 20000} {array unset placed}
    set width 0
    set row_sizes {}
    set r 0
    foreach row $rows {
        if {![info exists placed($row)]} {
            set placed($row) [place [lrange $row 1 end]]
        }
        lassign $placed($row) row_width top bottom
        if {$row_width > $width} {set width $row_width}
        lappend row_sizes [dict create width [expr {$row_width / 200.0}] \
            height [expr {($top + $bottom) / 200.0}]]
        lappend placements $placed($row)
        lappend kinds [lindex $row 0]
        incr r
    }
    lassign [tracks $placements $kinds $width] above below ntracks region_first

    # Stack rows and channels from the top down
    set y 0
    set r 0
    foreach placement $placements first $region_first {
        lassign $placement row_width top bottom
        if {$first} {
            if {$r > 0} {
                set y [expr {$y - 2 * $R(ring_clear) - $R(ring_n_to_p)}]
            }
            set y [expr {$y - 2 * $R(channel_edge) - [lindex $ntracks [lindex $above $r]] * $R(track_pitch)}]
        }
        set y [expr {$y - $top - $bottom - 2 * $R(channel_edge)
            - [lindex $ntracks [lindex $below $r]] * $R(track_pitch)}]
        incr r
    }

    # Add the rings and the hvi around the outer one
    set outer_top [expr {$R(ring_clear) + $R(ring_n_to_p)}]
    set outer_bottom [expr {$y - $R(ring_clear) - $R(ring_p_to_p)}]
    set outer_width [expr {$width + 2 * ($R(ring_inset_x) + $R(ring_n_to_p))}]
    set box_width [expr {($outer_width + 2 * $R(hvi_over_ring)) / 200.0}]
    set box_height [expr {($outer_top - $outer_bottom + 2 * $R(hvi_over_ring)) / 200.0}]
    return [dict create width $box_width height $box_height \
        area [expr {$box_width * $box_height}] rows $row_sizes tracks $ntracks]
}

# Place the units of one row as the layout script does
# Returns the row's width, top and bottom extents, its terminals by net and
# direction, and CF's x, the x of the in terminal beside it and CF's half
# side when the row holds CF.
proc iss::area::place {units} {
    variable R
    set cursor 0
    set prev {}
    set first 1
    set top 0
    set bottom 0
    set after_cf 0
    set keys {}
    set last {}
    set cf {}
    foreach item $units {
        if {[lindex $item 0] eq "CF"} {
            # Keep the in via clear of the MIM keep-out
            set half_side [expr {round([lindex $item 1] * 100.0)}]
            set in_x -1
            foreach dir {up down} {
                if {[info exists xs(in,$dir)]} {
                    set x [lindex $xs(in,$dir) end]
                    if {$x > $in_x} {set in_x $x}
                }
            }
            set cf_x [expr {max($cursor + $R(cf_gap) + $half_side + 186,
                $in_x + $R(m3_pad_half) + $R(mim_keepout) + $half_side + 146)}]
            set cf [list $cf_x $in_x $half_side]

            # Drop an out contact just before CF, which is tied to its plate
            if {[lindex $last 0] eq "out"} {
                set xs($last) [lrange $xs($last) 0 end-1]
            }
            set after_cf 1
            set cursor [expr {$cf_x + $half_side + 186}]
            set half_h [expr {$half_side + 40 + $R(channel_edge)}]
            if {$half_h > $top} {set top $half_h}
            if {$half_h > $bottom} {set bottom $half_h}
            set prev {}
            set first 0
            continue
        }

        # Take the generated cell's size in closed form
        lassign $item model w l nf gateside contacts gate
        lassign [cell $model $w $l $nf $gateside] half pitch cell_top cell_bottom
        set half_pitch [expr {$pitch / 2}]
        if {$cell_top > $top} {set top $cell_top}
        if {$cell_bottom > $bottom} {set bottom $cell_bottom}
        if {$gateside eq "up"} {
            lassign {up down} gate_dir cont_dir
        } else {
            lassign {down up} gate_dir cont_dir
        }

        # Abut a unit that shares its first contact with the one before
        set merged [expr {$prev ne {} && [lindex $prev 0] eq $model && [lindex $prev 1] == $w
            && [lindex $prev 2] == $l && [lindex $prev 4] eq $gateside
            && [lindex $prev 5 end] eq [lindex $contacts 0]}]
        if {$merged} {
            set cx [expr {$cursor + $half - $R(contact_edge) * 2}]
        } elseif {$first} {
            set cx [expr {$cursor + $half}]
        } else {
            set cx [expr {$cursor + $R(group_gap) + $half}]
        }
        set first 0
        set cursor [expr {$cx + $half}]
        set prev $item

        # Collect gates toward the gate side and contacts away from it
        set key $gate,$gate_dir
        if {![info exists xs($key)]} {
            lappend keys $key
            set xs($key) {}
        }
        for {set j [expr {1 - $nf}]} {$j < $nf} {incr j 2} {
            lappend xs($key) [expr {$cx + $j * $half_pitch}]
        }
        set last $key
        set k [expr {-$nf}]
        foreach net $contacts {
            if {$k == -$nf && ($merged || $after_cf && $net eq "out")} {
                # shared with the unit before, or tied to CF's plate
            } else {
                set key $net,$cont_dir
                if {![info exists xs($key)]} {
                    lappend keys $key
                    set xs($key) {}
                }
                lappend xs($key) [expr {$cx + $k * $half_pitch}]
                set last $key
            }
            incr k 2
        }
        set after_cf 0
    }

    # List each net and direction with its x positions, which rise along
    # the row, their least, most and sum
    set terms {}
    foreach key $keys {
        if {[llength $xs($key)]} {
            lappend terms [list {*}[split $key ,] $xs($key) [lindex $xs($key) 0] \
                [lindex $xs($key) end] [tcl::mathop::+ {*}$xs($key)]]
        }
    }
    return [list $cursor $top $bottom $terms $cf]
}

# Count the tracks of every channel as the layout script routes them
# Returns the channel above and below each row, the track count of each
# channel, and whether each row starts a region.
proc iss::area::tracks {placements kinds width} {
    variable R

    # Number the channels: each region of rows has one more channel than rows
    set nrows [llength $kinds]
    set c 0
    set above {}
    set below {}
    set region_first {}
    for {set r 0} {$r < $nrows} {incr r} {
        set kind [lindex $kinds $r]
        if {$r == 0 || $kind ne [lindex $kinds $r-1]} {
            lappend region_first 1
            set region($c) $kind
            set place($c) top
        } else {
            lappend region_first 0
        }
        lappend above $c
        lappend below [incr c]
        set region($c) $kind
        if {$r == $nrows - 1 || $kind ne [lindex $kinds $r+1]} {
            set place($c) bottom
            incr c
        } else {
            set place($c) middle
        }
    }
    set nchannels $c

    # Count every net's terminals, and find CF
    set count {}
    set r 0
    foreach placement $placements {
        foreach term [lindex $placement 3] {
            dict incr count [lindex $term 0] [llength [lindex $term 2]]
        }
        if {[llength [lindex $placement 4]]} {
            set cfrow $r
            lassign [lindex $placement 4] cf_x cf_in_x half_side
        }
        incr r
    }
    if {![info exists cfrow]} {iss::fail "the layout has no slot for CF"}

    # Sort the stubs into channels, upper row first
    for {set c 0} {$c < $nchannels} {incr c} {set stubs($c) {}}
    set r 0
    foreach placement $placements {
        foreach term [lindex $placement 3] {
            if {[dict get $count [lindex $term 0]] < 2 && [lindex $term 0] ne "out"} continue
            if {[lindex $term 1] eq "up"} {
                lappend stubs([lindex $above $r]) [lreplace $term 1 1 below]
            } else {
                lappend stubs([lindex $below $r]) [lreplace $term 1 1 above]
            }
        }
        incr r
    }

    # Place the metal 3 columns of nets that span channels
    set chans {}
    set xs_of {}
    for {set c 0} {$c < $nchannels} {incr c} {
        foreach stub $stubs($c) {
            set net [lindex $stub 0]
            if {$net eq "vdd" || $net eq "vss"} continue
            dict lappend chans $net $c
            dict lappend xs_of $net [lindex $stub 2]
        }
    }
    set mim0 [expr {-$half_side - 146}]
    set mim2 [expr {$half_side - 146}]
    set in_channel [lindex $below $cfrow]
    set cf_pos [expr {[lindex $above $cfrow] + 0.5}]
    set column_x [dict create out [expr {$cf_x + ($mim0 + $mim2) / 2}]]
    set columns [list out [list [expr {$cf_x + ($mim0 + $mim2) / 2}] $cf_pos \
        [lindex [dict get $chans out] end]]]
    set wanted {}
    dict for {net list} $chans {
        set a [lindex $list 0]
        set b [lindex $list end]
        if {$net eq "out" || $a == $b} continue
        set xs [lsort -integer [concat {*}[dict get $xs_of $net]]]
        lappend wanted [list $net [lindex $xs [expr {[llength $xs] / 2}]] $a $b]
    }
    set blocks [list \
        [list [expr {$cf_x + $mim0 - $R(mim_keepout) - $R(column_half)}] \
            [expr {$cf_x + $mim2 + $R(mim_keepout) + $R(column_half)}] $cf_pos $cf_pos] \
        [list [expr {$cf_in_x - $R(m3_pad_half) - 60 - $R(column_half)}] \
            [expr {$cf_in_x + $R(m3_pad_half) + 60 + $R(column_half)}] $in_channel $in_channel]]
    foreach want [lsort -integer -index 1 $wanted] {
        lassign $want net desired a b
        set near {}
        foreach {other col} $columns {
            lassign $col ox oa ob
            if {$a <= $ob && $oa <= $b} {lappend near $ox}
        }
        set walls {}
        foreach block $blocks {
            lassign $block bx0 bx1 ba bb
            if {$a <= $bb && $ba <= $b} {lappend walls $bx0 $bx1}
        }
        set found 0
        for {set step 0} {$step < 4000} {incr step} {
            set x [expr {$desired + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $R(column_step)}]
            if {$x < $R(column_half) || $x > $width - $R(column_half)} continue
            set ok 1
            foreach ox $near {
                if {$x - $ox < $R(column_pitch) && $ox - $x < $R(column_pitch)} {set ok 0; break}
            }
            foreach {bx0 bx1} $walls {
                if {$x > $bx0 && $x < $bx1} {set ok 0; break}
            }
            if {$ok} {set found 1; break}
        }
        if {!$found} {iss::fail "the layout has no room for the $net column"}
        lappend columns $net [list $x $a $b]
        dict set column_x $net $x
    }

    # Pack each channel's intervals into tracks, net groups above, shared, below
    set ring_left [expr {-$R(ring_inset_x)}]
    set ring_right [expr {$width + $R(ring_inset_x)}]
    set ntracks {}
    for {set c 0} {$c < $nchannels} {incr c} {
        set pnet [expr {$region($c) eq "pmos" ? "vdd" : "vss"}]
        set skip_power [expr {$place($c) ne "middle"}]
        set spans {}
        foreach stub $stubs($c) {
            lassign $stub net side xs lo hi sum
            if {$skip_power && $net eq $pnet} continue
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] side0 lo0 hi0 sum0 n0
                dict set spans $net [list [expr {$side eq $side0 ? $side : "both"}] \
                    [expr {$lo < $lo0 ? $lo : $lo0}] [expr {$hi > $hi0 ? $hi : $hi0}] \
                    [expr {$sum + $sum0}] [expr {[llength $xs] + $n0}]]
            } else {
                dict set spans $net [list $side $lo $hi $sum [llength $xs]]
            }
        }
        set above_nets {}
        set shared 0
        set below_nets {}
        dict for {net span} $spans {
            lassign $span side lo hi sum n
            if {[dict exists $column_x $net]} {
                set x [dict get $column_x $net]
                if {$x < $lo} {set lo $x}
                if {$x > $hi} {set hi $x}
                set sum [expr {$sum + $x}]
                incr n
            }
            if {$net eq $pnet} {
                set x [expr {$sum / $n < $width / 2 ? $ring_left : $ring_right}]
                if {$x < $lo} {set lo $x}
                if {$x > $hi} {set hi $x}
                incr n
            }
            if {$n < 2} continue
            set interval [list [expr {$net eq "in" ? 0 : 1}] \
                [expr {$lo - $R(track_end)}] [expr {$hi + $R(track_end)}]]
            switch -- $side {
                above {lappend above_nets $interval}
                below {lappend below_nets $interval}
                default {incr shared}
            }
        }
        set count_tracks $shared
        foreach members [list $above_nets $below_nets] {
            if {[llength $members] < 2} {
                incr count_tracks [llength $members]
                continue
            }
            set ends {}
            foreach interval [lsort -integer -index 0 [lsort -integer -index 1 $members]] {
                lassign $interval priority x0 x1
                set slot -1
                set t 0
                foreach end $ends {
                    if {$end + $R(track_gap) <= $x0} {set slot $t; break}
                    incr t
                }
                if {$slot < 0} {
                    lappend ends $x1
                } else {
                    lset ends $slot $x1
                }
            }
            incr count_tracks [llength $ends]
        }
        lappend ntracks $count_tracks
    }
    return [list $above $below $ntracks $region_first]
}

# Tell whether a modelled area meets a drawn one within the tolerance
proc iss::area::agrees {model drawn} {
    variable tolerance
    if {![string is double -strict $model] || ![string is double -strict $drawn] || $drawn <= 0} {
        iss::fail "cannot compare a modelled area '$model' with a drawn one '$drawn'"
    }
    return [expr {abs($model - $drawn) <= $tolerance * $drawn}]
}

# Draw a params file with the layout script in WORKDIR and return the area of the GDS box
proc iss::area::magic {paramsfile workdir} {
    variable script
    if {![file isfile $paramsfile]} {
        iss::fail "no params file $paramsfile"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        iss::fail "PDK_ROOT is not set, so Magic has no kit to draw with"
    }
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set rcfile [file join $::env(PDK_ROOT) $pdk libs.tech magic $pdk.magicrc]
    if {![file isfile $rcfile]} {
        iss::fail "no Magic setup $rcfile"
    }

    # Copy the script and the sizes, and clear an earlier drawing
    file mkdir $workdir
    set workdir [file normalize $workdir]
    file copy -force $script [file join $workdir layout.tcl]
    file copy -force $paramsfile [file join $workdir params.tcl]
    set gds [file join $workdir csa.gds]
    set log [file join $workdir magic.log]
    file delete -force $gds $log

    # Run Magic once, stopped after five minutes
    set failed [catch {
        exec sh -c {cd "$1" && exec timeout 300 magic -dnull -noconsole -rcfile "$2" layout.tcl \
            </dev/null >magic.log 2>&1} sh $workdir $rcfile
    } message]
    set tail {}
    if {[file exists $log]} {
        set f [open $log]
        set lines [split [string trim [read $f]] \n]
        set tail [join [lsearch -all -inline -regexp $lines {^layout.tcl:|rror}] \n]
        if {$tail eq ""} {set tail [join [lrange $lines end-5 end] \n]}
        close $f
    }
    if {$failed} {
        iss::fail "Magic failed to draw $paramsfile ($message):\n$tail"
    }
    if {![file isfile $gds] || [file size $gds] == 0} {
        iss::fail "Magic wrote no GDS for $paramsfile:\n$tail"
    }

    lassign [gds_box $gds] x0 y0 x1 y1
    set area [expr {($x1 - $x0) * ($y1 - $y0)}]
    if {$area <= 0} {
        iss::fail "the GDS box of $gds is empty"
    }
    return $area
}

# Return the box of a GDS file's top cell in um: x0 y0 x1 y1
proc iss::area::gds_box {gds} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set code {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit("%d top cells" % len(tops))
box = tops[0].dbbox()
print(box.left, box.bottom, box.right, box.top)
}
    if {[catch {exec $python -c $code $gds 2>@1} output]} {
        iss::fail "klayout could not read $gds: $output"
    }
    set box [lindex [split [string trim $output] \n] end]
    if {[llength $box] != 4 || ![string is double -strict [lindex $box 0]]} {
        iss::fail "klayout gave no box for $gds: $output"
    }
    return $box
}
