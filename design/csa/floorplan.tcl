# CSA floor plan
#
# Pure Tcl: the layout script draws what floorplan::plan returns, and iss
# takes the sizer's area from the same box. Coordinates are integers on
# the kit's 5 nm grid.

namespace eval floorplan {
    # sizes that the floor plan reads
    variable names {
        M1_W M1_L M1_NF M2_W M2_L M2_NF M3_W M3_L M3_M M4_W M4_L M4_M M5_W M5_L
        MB1_W MB1_L MB2_W MB2_L MB3_W MB3_L MB4_W MB4_L MB5_W MB5_L
        MB6_W MB6_L MB7_W MB7_L MB8_W MB8_L MIR_W MIR_L MF_W MF_L MFR_W MFR_L
        CF_SIDE DN1_W DN1_L DP_W DP_L DN_W DN_L MC_W MC_L MC_M
    }
    variable counts {M1_NF M2_NF M3_M M4_M MC_M}

    # drawing rules and pitches, in 5 nm units
    variable R
    array set R {
        stub_half 26 via1_half 26 via_reach 36 track_half 30 track_pitch 100
        track_end 40 track_gap 60 channel_edge 60 via2_half 28 column_half 40
        column_pitch 160 column_step 10 group_gap 100 contact_edge 29
        ring_tap_half 29 ring_cut_half 17 ring_corner 60 ring_li_half 33
        ring_m1_half 32 ring_inset_x 150 ring_n_to_p 220 ring_p_to_p 150
        ring_clear 72 nwell_over_tap 68 mim_keepout 280 m3_pad_half 50
        m4_half 50 m4_strip_half 30 plate_via 60 cf_gap 100
    }

    # The GDS writer draws hvi 0.185 um past every thick-oxide tap. The outer
    # ring's tap is the outermost, so the GDS box is 0.165 um wider on every
    # side than Magic's box, which ends at the ring's li1.
    set R(hvi_over_tap) 37
}

proc floorplan::i {um} {return [expr {int(round($um * 200.0))}]}

# Outline of a generated device around its gate centre
# The kit's generator centres each diffusion contact 0.145 um past the gate
# edge, and the poly contact 0.275 um (nfet) or 0.32 um (pfet) past the
# diffusion with 0.165 um of poly beyond it. On the other side the poly
# ends 0.13 um past the diffusion. A pfet's n-well reaches 0.31 um past
# the diffusion on the far side, 0.5 um on the gate side and 0.18 um past
# the end contacts. Magic rounds each half length to its grid.
proc floorplan::cell {model w l nf gateside} {
    variable R
    set pitch [expr {2 * round($l * 100.0) + 58}]
    set half_diff [expr {round($w * 100.0)}]
    if {$model eq "nfet"} {
        set pad [expr {$half_diff + 55}]
        set gate_end [expr {$half_diff + 88}]
        set far_end [expr {$half_diff + 26}]
    } else {
        set pad [expr {$half_diff + 64}]
        set gate_end [expr {$half_diff + 100}]
        set far_end [expr {$half_diff + 62}]
    }
    if {$gateside eq "up"} {
        set top $gate_end
        set bottom $far_end
    } else {
        set pad [expr {-$pad}]
        set top $far_end
        set bottom $gate_end
    }
    set half_w [expr {$nf * $pitch / 2 + $R(contact_edge)}]
    set outline_w [expr {$model eq "nfet" ? $half_w : $half_w + 36}]
    return [dict create nf $nf pitch $pitch half_w $half_w outline_w $outline_w \
        half_diff $half_diff pad_y $pad top $top bottom $bottom]
}

# Outline of the generated MIM cap around its origin: cell box, capacitor and top plate contact
# The generator draws the capacitor on a 10 nm step, so a side of an odd
# count of 5 nm units comes out 5 nm larger, and the contact's inner edge
# rounds the other way.
proc floorplan::cap {side} {
    set units [expr {round($side * 200.0)}]
    set half [expr {($units + 1) / 2}]
    set inner [expr {-(($units + 84) / 2)}]
    return [dict create \
        box [list [expr {-$half - 186}] [expr {-$half - 40}] [expr {$half + 186}] [expr {$half + 40}]] \
        mim [list [expr {-$half - 146}] [expr {-$half}] [expr {$half - 146}] $half] \
        plate [list [expr {-$half - 106}] [expr {-$half + 40}] $inner [expr {$half - 40}]]]
}

# Check a dict of sizes and return it with numbers made doubles and counts integers
proc floorplan::check {sizes} {
    variable names
    variable counts
    set missing {}
    set checked {}
    foreach name $names {
        if {![dict exists $sizes $name]} {
            lappend missing $name
            continue
        }
        set value [dict get $sizes $name]
        if {![string is double -strict $value] || ($value <= 0 && $name ne "MC_M")} {
            error "size $name is '$value', not a positive number"
        }
        dict set checked $name [expr {double($value)}]
    }
    if {![dict exists $sizes MC_PLACE]} {
        lappend missing MC_PLACE
    } elseif {[dict get $sizes MC_PLACE] ni {row sink}} {
        error "MC_PLACE is '[dict get $sizes MC_PLACE]', not row or sink"
    } else {
        dict set checked MC_PLACE [dict get $sizes MC_PLACE]
    }
    if {[llength $missing]} {
        error "the sizes lack [join $missing {, }]"
    }
    foreach name $counts {
        set value [dict get $checked $name]
        if {$value != round($value) || $value < 0} {
            error "size $name is [dict get $sizes $name], not a count"
        }
        dict set checked $name [expr {int($value)}]
    }
    if {abs([i [dict get $checked CF_SIDE]] - [dict get $checked CF_SIDE] * 200.0) > 1e-6} {
        error "CF_SIDE is [dict get $checked CF_SIDE] um, off the 5 nm grid of the kit"
    }
    return $checked
}

# Order the units of a matched group so that each member's centroid is the group's
# Takes a list of unit counts and returns {order centred}: the member index of
# each slot, and whether every member's centroid falls on the centre slot.
# A mirror-symmetric order does it when at most one count is odd, the odd
# member on the centre slot and the smaller members nearer the centre.
# Otherwise a search over the slots looks for any exact order, and where
# none exists the mirror-symmetric attempt is returned as not centred. The
# search stops at 16 slots, so a larger group with two odd counts is
# reported as not centred even where an order exists.
proc floorplan::interleave {counts} {
    set total [tcl::mathop::+ {*}$counts]
    if {$total == 0} {return [list {} 1]}
    set members {}
    set odd {}
    set k 0
    foreach count $counts {
        lappend members [list $k $count]
        if {$count % 2} {lappend odd $k}
        incr k
    }

    # build the half from the centre outward
    set half {}
    foreach pair [lsort -integer -index 1 $members] {
        lassign $pair member count
        lappend half {*}[lrepeat [expr {$count / 2}] $member]
    }
    set order [concat [lreverse $half] $odd $half]
    if {[llength $odd] <= 1} {
        return [list $order 1]
    }

    # look for an exact order when two or more counts are odd
    set found [search_centred $counts]
    if {[llength $found]} {
        return [list $found 1]
    }
    return [list $order 0]
}

# Find slot assignments with every member's slot sum at its share of the centre
proc floorplan::search_centred {counts} {
    set total [tcl::mathop::+ {*}$counts]
    if {$total > 16} {return {}}
    foreach n $counts {
        # a member of odd count needs an integer centre
        if {$n % 2 && $total % 2 == 0} {return {}}
    }
    set targets [lmap n $counts {expr {$n * ($total - 1) / 2}}]
    return [search_step $counts $targets [lrepeat [llength $counts] 0] 0 $total {}]
}

proc floorplan::search_step {left targets sums slot total order} {
    if {$slot == $total} {
        if {$sums eq $targets} {return $order}
        return {}
    }
    set k 0
    foreach n $left {
        if {$n > 0} {
            # the rest of this member's units take the highest or lowest slots
            set sum [expr {[lindex $sums $k] + $slot}]
            set low [expr {$sum + ($n - 1) * ($slot + 1) + ($n - 1) * ($n - 2) / 2}]
            set high [expr {$sum + ($n - 1) * ($total - 1) - ($n - 1) * ($n - 2) / 2}]
            set target [lindex $targets $k]
            if {$target >= $low && $target <= $high} {
                set found [search_step [lreplace $left $k $k [expr {$n - 1}]] $targets \
                    [lreplace $sums $k $k $sum] [expr {$slot + 1}] $total [concat $order $k]]
                if {[llength $found]} {return $found}
            }
        }
        incr k
    }
    return {}
}

# Describe one generated device
proc floorplan::unit {name model w l nf gateside contacts gate args} {
    return [dict create name $name model $model w $w l $l nf $nf \
        gateside $gateside contacts $contacts gate $gate alone 0 group {} member $name {*}$args]
}

# List the nets of a multi-finger device's contacts
proc floorplan::alternate {first second count} {
    set nets {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend nets [expr {$k % 2 ? $second : $first}]
    }
    return $nets
}

# List a series chain of single-finger devices
proc floorplan::chain {prefix letters model w l gateside from to gate nodes} {
    set units {}
    set nets [concat [list $from] $nodes [list $to]]
    set k 0
    foreach letter $letters {
        lappend units [unit $prefix$letter $model $w $l 1 $gateside \
            [lrange $nets $k [expr {$k + 1}]] $gate]
        incr k
    }
    return $units
}

# List a matched group: its units in centroid order between two dummies
# Each member is {name count source drain gate w l}, every unit one finger
# and an island of its own at the group's pitch. Units left of the centre
# face their source outward and units right of it are mirrored, so the end
# units put their supply contact beside the dummies, whose terminals are
# all on the supply. The dummies take the size of the member with most units.
proc floorplan::group {name model gateside supply members} {
    set counts [lmap member $members {lindex $member 1}]
    lassign [interleave $counts] order centred
    set total [llength $order]
    set largest [lindex [lsort -integer -decreasing -index 1 $members] 0]
    lassign [lrange $largest 5 6] w l
    set units [list [unit ${name}_DL $model $w $l 1 $gateside [list $supply $supply] $supply \
        alone 1 group $name member dummy]]
    set used [lrepeat [llength $members] 0]
    set slot 0
    foreach k $order {
        lassign [lindex $members $k] member count source drain gate w l
        set index [expr {[lindex $used $k] + 1}]
        lset used $k $index
        set unit_name [expr {$count > 1 ? "${member}_$index" : $member}]
        set contacts [expr {2 * $slot < $total - 1 ? [list $source $drain] : [list $drain $source]}]
        lappend units [unit $unit_name $model $w $l 1 $gateside $contacts $gate \
            alone 1 group $name member $member]
        incr slot
    }
    lassign [lrange $largest 5 6] w l
    lappend units [unit ${name}_DR $model $w $l 1 $gateside [list $supply $supply] $supply \
        alone 1 group $name member dummy]
    return [list $units $centred]
}

# List the rows, top to bottom, PMOS rows first: kind, then the units
proc floorplan::rows {sizes} {
    dict with sizes {}
    set nfet nfet
    set pfet pfet
    set letters {A B C D E F G H I J}

    # matched groups
    lassign [group MA $pfet down vdd [list \
        [list M1 $M1_NF vdd x in [expr {$M1_W / $M1_NF}] $M1_L] \
        [list MIR 1 vdd vrep vrep $MIR_W $MIR_L]]] input_group input_centred
    lassign [group MO $pfet up vdd [list \
        [list M4 $M4_M vdd y vbp $M4_W $M4_L] \
        [list MB3 1 vdd vbp vbp $MB3_W $MB3_L]]] output_group output_centred
    lassign [group MS $nfet up vss [list \
        [list M3 $M3_M vss x ibias $M3_W $M3_L] \
        [list MB1 1 vss ibias ibias $MB1_W $MB1_L]]] sink_group sink_centred

    set mcunits {}
    for {set k 0} {$k < $MC_M} {incr k} {
        lappend mcunits [unit MC_[expr {$k + 1}] $nfet $MC_W $MC_L 1 up {vss vss} ibias]
    }
    set md2units {}
    for {set k 0} {$k < 10} {incr k} {
        lappend md2units [unit MD2_[expr {$k + 1}] $pfet $DP_W $DP_L 1 up \
            [expr {$k % 2 ? {vd1 vdd} : {vdd vd1}}] vd1]
    }

    set rows [list \
        [concat [list pmos] $input_group [list \
            [unit MFR $pfet $MFR_W $MFR_L 1 down {vrep vgf} vgf] \
            [unit MF $pfet $MF_W $MF_L 1 up {in out} vgf] \
            CF \
            [unit M5 $pfet $M5_W $M5_L 1 up {out y} vcp]] \
            $output_group] \
        [concat [list pmos] \
            [chain MD3 [lreverse $letters] $pfet $DP_W $DP_L up vd3 vdd vd1 \
                {d3i d3h d3g d3f d3e d3d d3c d3b d3a}] \
            $md2units [list \
            [unit MB4 $pfet $MB4_W $MB4_L 1 down {vdd vcn} vbp] \
            [unit MB7 $pfet $MB7_W $MB7_L 1 down {vdd vcp} vcp]]] \
        [concat [list nmos \
            [unit M2 $nfet [expr {$M2_W / $M2_NF}] $M2_L $M2_NF down \
                [alternate out x $M2_NF] vcn] \
            [unit MB5 $nfet $MB5_W $MB5_L 1 down {vcn vss} vcn]] \
            [chain MD5 $letters $nfet $DN_W $DN_L down vgf vss vd3 \
                {d5a d5b d5c d5d d5e d5f d5g d5h d5i}] \
            [list [unit MD4 $nfet $DN_W $DN_L 1 down {vss vd3} vd3]]] \
        [concat [list nmos] $sink_group [list \
            [unit MB2 $nfet $MB2_W $MB2_L 1 up {vbp vss} ibias] \
            [unit MB6 $nfet $MB6_W $MB6_L 1 up {vss vcp} ibias] \
            [unit MB8 $nfet $MB8_W $MB8_L 1 up {vrep vss} ibias]] \
            [expr {$MC_PLACE eq "sink" ? $mcunits : {}}]] \
        [concat [list nmos] \
            [chain MD1 $letters $nfet $DN1_W $DN1_L up vd1 vss ibias \
                {d1a d1b d1c d1d d1e d1f d1g d1h d1i}]] \
    ]

    # give MC a row of its own unless it sits in the sink row or is left out
    if {$MC_PLACE eq "row" && $MC_M > 0} {
        lappend rows [concat [list nmos] $mcunits]
    }
    return [list $rows [dict create MA $input_centred MO $output_centred MS $sink_centred]]
}

# Tell whether two neighbours in a row share a contact
proc floorplan::mergeable {a b} {
    if {[dict get $a alone] || [dict get $b alone]} {return 0}
    foreach key {model w l gateside} {
        if {[dict get $a $key] ne [dict get $b $key]} {return 0}
    }
    return [expr {[lindex [dict get $a contacts] end] eq [lindex [dict get $b contacts] 0]}]
}

proc floorplan::median {values} {
    set sorted [lsort -integer $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

proc floorplan::spans_overlap {a0 a1 b0 b1} {
    return [expr {$a0 <= $b1 && $b0 <= $a1}]
}

# Place and route the CSA from a dict of sizes
# Returns a dict: devices (name model w l nf gateside x y, gate centre),
# cap (side x y, cell origin), shapes (layer x0 y0 x1 y1), tracks (channel
# net track x0 x1 y of every metal 2 track), labels (net layer
# x0 y0 x1 y1), box (Magic's box), gds_box (with the GDS writer's hvi),
# groups (the centroid report) and notes.
proc floorplan::plan {sizes} {
    variable R
    set sizes [check $sizes]
    lassign [rows $sizes] rows centred
    set cf_side [dict get $sizes CF_SIDE]
    set shapes {}
    set notes {}

    set cf [cap $cf_side]
    lassign [dict get $cf box] cfb0 cfb1 cfb2 cfb3
    lassign [dict get $cf mim] mim0 mim1 mim2 mim3

    # Place units along each row, abutting units that share a contact
    set nrows [llength $rows]
    set width 0
    set terminals {}
    set local_out {}
    set after_cf 0
    set cfrow -1
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $rows $r]
        set kind($r) [lindex $row 0]
        set cursor 0
        set prev {}
        set first 1
        set ext_top($r) 0
        set ext_bottom($r) 0
        set placed($r) {}
        set contacts_seen [dict create]
        foreach item [lrange $row 1 end] {
            if {$item eq "CF"} {
                # Keep the in via stack clear of the MIM keep-out for metal 3
                set in_x -1
                foreach term $terminals {
                    lassign $term net x dir tr
                    if {$net eq "in" && $tr == $r && $x > $in_x} {set in_x $x}
                }
                set left [expr {$cursor + $R(cf_gap) - $cfb0}]
                set need [expr {$in_x + $R(m3_pad_half) + $R(mim_keepout) - $mim0}]
                if {$need > $left} {set left $need}
                set cf_x $left
                set cfrow $r
                set cf_in_x $in_x

                # Tie an out contact next to CF straight to its bottom plate
                set last [lindex $terminals end]
                if {[lindex $last 0] eq "out" && [lindex $last 3] == $r} {
                    lappend local_out [lindex $last 1]
                    set terminals [lrange $terminals 0 end-1]
                }
                set after_cf 1
                set cursor [expr {$cf_x + $cfb2}]
                set half_h [expr {($cfb3 - $cfb1) / 2 + $R(channel_edge)}]
                if {$half_h > $ext_top($r)} {set ext_top($r) $half_h}
                if {$half_h > $ext_bottom($r)} {set ext_bottom($r) $half_h}
                set prev {}
                set first 0
                continue
            }
            set info [cell [dict get $item model] [dict get $item w] \
                [dict get $item l] [dict get $item nf] [dict get $item gateside]]
            set half [dict get $info half_w]
            set pitch [dict get $info pitch]
            if {$pitch % 2} {error "contact pitch of [dict get $item name] is off grid"}
            if {$prev ne {} && [mergeable $prev $item]} {
                set cx [expr {[dict get $prev cx] + [dict get $prev half_w] + $half \
                    - 2 * $R(contact_edge)}]
            } elseif {$first} {
                set cx [expr {$cursor + $half}]
            } else {
                set cx [expr {$cursor + $R(group_gap) + $half}]
            }
            set first 0
            set cursor [expr {$cx + $half}]
            dict set item cx $cx
            dict set item half_w $half
            dict set item info $info
            lappend placed($r) $item
            set prev $item
            if {[dict get $info top] > $ext_top($r)} {set ext_top($r) [dict get $info top]}
            if {[dict get $info bottom] > $ext_bottom($r)} {set ext_bottom($r) [dict get $info bottom]}

            # Collect the terminals: gates toward the gate side, contacts away from it
            set nf [dict get $info nf]
            set half_pitch [expr {$pitch / 2}]
            set half_diff [dict get $info half_diff]
            if {[dict get $item gateside] eq "up"} {
                set gate_dir up
                set cont_dir down
                set cont_y [expr {-$half_diff + 20}]
            } else {
                set gate_dir down
                set cont_dir up
                set cont_y [expr {$half_diff - 20}]
            }
            for {set j 0} {$j < $nf} {incr j} {
                set x [expr {$cx + (2 * $j - $nf + 1) * $half_pitch}]
                lappend terminals [list [dict get $item gate] $x $gate_dir $r \
                    [dict get $info pad_y]]
            }
            set k 0
            foreach net [dict get $item contacts] {
                set x [expr {$cx + (2 * $k - $nf) * $half_pitch}]
                if {$k == 0 && $after_cf && $net eq "out"} {
                    lappend local_out $x
                } elseif {![dict exists $contacts_seen $x]} {
                    dict set contacts_seen $x $net
                    lappend terminals [list $net $x $cont_dir $r $cont_y]
                }
                incr k
            }
            set after_cf 0
        }
        if {$cursor > $width} {set width $cursor}
    }
    if {$cfrow < 0} {error "no slot for CF"}

    # Drop nets that live inside one shared contact
    # An out contact stays even when it is the only one, as it is with a
    # single-finger M2, because the out column ties it to CF.
    foreach term $terminals {dict incr count [lindex $term 0]}
    set kept {}
    foreach term $terminals {
        set net [lindex $term 0]
        if {[dict get $count $net] > 1 || $net eq "out"} {lappend kept $term}
    }
    set terminals $kept

    # Number the channels: each region of rows has one more channel than rows
    set c 0
    for {set r 0} {$r < $nrows} {incr r} {
        if {$r == 0 || $kind($r) ne $kind([expr {$r - 1}])} {
            set region_first($r) 1
            set channel_region($c) [list $kind($r) top]
        } else {
            set region_first($r) 0
        }
        set above($r) $c
        set below($r) [incr c]
        if {$r == $nrows - 1 || $kind($r) ne $kind([expr {$r + 1}])} {
            set channel_region($c) [list $kind($r) bottom]
            incr c
        } else {
            set channel_region($c) [list $kind($r) middle]
        }
    }
    set nchannels $c

    # Sort the stubs into channels
    for {set c 0} {$c < $nchannels} {incr c} {set stubs($c) {}}
    foreach term $terminals {
        lassign $term net x dir r y
        set c [expr {$dir eq "up" ? $above($r) : $below($r)}]
        lappend stubs($c) [list $net $x [expr {$dir eq "up" ? "below" : "above"}] $r $y]
    }

    # Find the nets that need a vertical metal 3 column
    set power(pmos) vdd
    set power(nmos) vss
    set channels_of [dict create]
    set xs_of [dict create]
    for {set c 0} {$c < $nchannels} {incr c} {
        foreach stub $stubs($c) {
            set net [lindex $stub 0]
            if {$net eq "vdd" || $net eq "vss"} continue
            if {![dict exists $channels_of $net] || [lsearch [dict get $channels_of $net] $c] < 0} {
                dict lappend channels_of $net $c
            }
            dict lappend xs_of $net [lindex $stub 1]
        }
    }
    set in_channel $below($cfrow)
    set cf_pos [expr {$above($cfrow) + 0.5}]
    set cf_cx [expr {$cf_x + ($mim0 + $mim2) / 2}]
    set columns [dict create]
    set out_channels [dict get $channels_of out]
    dict set columns out [list $cf_cx $cf_pos [tcl::mathfunc::max {*}$out_channels]]
    set blocks [list \
        [list [expr {$cf_x + $mim0 - $R(mim_keepout) - $R(column_half)}] \
              [expr {$cf_x + $mim2 + $R(mim_keepout) + $R(column_half)}] $cf_pos $cf_pos] \
        [list [expr {$cf_in_x - $R(m3_pad_half) - 60 - $R(column_half)}] \
              [expr {$cf_in_x + $R(m3_pad_half) + 60 + $R(column_half)}] \
              $in_channel $in_channel]]
    set wanted {}
    dict for {net chans} $channels_of {
        if {$net eq "out"} continue
        if {[llength $chans] < 2} continue
        lappend wanted [list $net [median [dict get $xs_of $net]] \
            [tcl::mathfunc::min {*}$chans] [tcl::mathfunc::max {*}$chans]]
    }
    foreach want [lsort -integer -index 1 $wanted] {
        lassign $want net desired a b
        set found 0
        for {set step 0} {$step < 4000} {incr step} {
            set x [expr {$desired + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $R(column_step)}]
            if {$x < $R(column_half) || $x > $width - $R(column_half)} continue
            set ok 1
            dict for {other col} $columns {
                lassign $col ox oa ob
                if {[spans_overlap $a $b $oa $ob] && abs($x - $ox) < $R(column_pitch)} {set ok 0; break}
            }
            if {$ok} {
                foreach block $blocks {
                    lassign $block bx0 bx1 ba bb
                    if {[spans_overlap $a $b $ba $bb] && $x > $bx0 && $x < $bx1} {set ok 0; break}
                }
            }
            if {$ok} {set found 1; break}
        }
        if {!$found} {error "no room for the $net column"}
        dict set columns $net [list $x $a $b]
    }

    # Build the track intervals of every channel
    set ring_left [expr {-$R(ring_inset_x)}]
    set ring_right [expr {$width + $R(ring_inset_x)}]
    for {set c 0} {$c < $nchannels} {incr c} {
        lassign $channel_region($c) ckind cplace
        set pnet $power($ckind)
        set nets [dict create]
        foreach stub $stubs($c) {
            lassign $stub net x side
            if {$net eq $pnet && $cplace ne "middle"} continue
            dict lappend nets $net [list $x $side]
        }
        set intervals {}
        dict for {net list} $nets {
            set xs {}
            set sides {}
            foreach entry $list {
                lappend xs [lindex $entry 0]
                if {[lsearch $sides [lindex $entry 1]] < 0} {lappend sides [lindex $entry 1]}
            }
            if {[dict exists $columns $net]} {lappend xs [lindex [dict get $columns $net] 0]}
            if {$net eq $pnet} {
                set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
                set ring_x [expr {$mean < $width / 2 ? $ring_left : $ring_right}]
                lappend xs $ring_x
                set ring_side($c,$net) $ring_x
            }
            if {[llength $xs] < 2} {
                lappend notes "net $net has a single terminal in channel $c"
                continue
            }
            set category [expr {[llength $sides] > 1 ? 1 : ($sides eq "above" ? 0 : 2)}]
            set priority [expr {$net eq "in" ? 0 : 1}]
            lappend intervals [list $net $category $priority \
                [expr {[tcl::mathfunc::min {*}$xs] - $R(track_end)}] \
                [expr {[tcl::mathfunc::max {*}$xs] + $R(track_end)}] $xs]
        }

        # Pack the intervals into tracks, net groups above, shared, below
        set tracks {}
        foreach category {0 1 2} {
            set members [lsearch -all -inline -index 1 $intervals $category]
            set members [lsort -integer -index 3 $members]
            set members [lsort -integer -index 2 $members]
            set start [llength $tracks]
            foreach interval $members {
                lassign $interval net cat prio x0 x1
                set slot -1
                if {$category != 1} {
                    for {set t $start} {$t < [llength $tracks]} {incr t} {
                        if {[lindex $tracks $t end] + $R(track_gap) <= $x0} {set slot $t; break}
                    }
                }
                if {$slot < 0} {
                    lappend tracks [list $x1]
                    set slot [expr {[llength $tracks] - 1}]
                } else {
                    lset tracks $slot end $x1
                }
                set track_of($c,$net) $slot
                set span($c,$net) [list $x0 $x1]
            }
        }
        set ntracks($c) [llength $tracks]

        # Check that crossing stubs never meet
        foreach s1 $stubs($c) {
            lassign $s1 n1 x1 side1
            if {$side1 ne "below" || ![info exists track_of($c,$n1)]} continue
            foreach s2 $stubs($c) {
                lassign $s2 n2 x2 side2
                if {$side2 ne "above" || $n1 eq $n2 || ![info exists track_of($c,$n2)]} continue
                if {$track_of($c,$n1) < $track_of($c,$n2) && \
                        abs($x1 - $x2) < 2 * $R(stub_half) + 28} {
                    error "stubs of $n1 and $n2 collide in channel $c"
                }
            }
        }
    }

    # Stack rows and channels from the top down
    set y 0
    for {set r 0} {$r < $nrows} {incr r} {
        if {$region_first($r)} {
            if {$r > 0} {
                set ring_bottom($kind([expr {$r - 1}])) [expr {$y - $R(ring_clear)}]
                set y [expr {$y - 2 * $R(ring_clear) - $R(ring_n_to_p)}]
            }
            set ring_top($kind($r)) [expr {$y + $R(ring_clear)}]
            set c $above($r)
            set channel_top($c) $y
            set y [expr {$y - 2 * $R(channel_edge) - $ntracks($c) * $R(track_pitch)}]
        }
        set center($r) [expr {$y - $ext_top($r)}]
        set y [expr {$center($r) - $ext_bottom($r)}]
        set c $below($r)
        set channel_top($c) $y
        set y [expr {$y - 2 * $R(channel_edge) - $ntracks($c) * $R(track_pitch)}]
    }
    set ring_bottom($kind([expr {$nrows - 1}])) [expr {$y - $R(ring_clear)}]
    for {set c 0} {$c < $nchannels} {incr c} {
        set first_track($c) [expr {$channel_top($c) - $R(channel_edge) - $R(track_pitch) / 2}]
    }

    # List the devices and CF
    set devices {}
    for {set r 0} {$r < $nrows} {incr r} {
        foreach item $placed($r) {
            lappend devices [dict create name [dict get $item name] model [dict get $item model] \
                w [dict get $item w] l [dict get $item l] nf [dict get $item nf] \
                gateside [dict get $item gateside] x [dict get $item cx] y $center($r) \
                group [dict get $item group] member [dict get $item member] \
                contacts [dict get $item contacts] gate [dict get $item gate] \
                top [dict get $item info top] bottom [dict get $item info bottom] \
                half_w [dict get $item half_w] outline_w [dict get $item info outline_w]]
        }
    }
    set cf_y $center($cfrow)

    # Draw stubs, vias and tracks
    set tracks_drawn {}
    for {set c 0} {$c < $nchannels} {incr c} {
        lassign $channel_region($c) ckind cplace
        set pnet $power($ckind)
        foreach stub $stubs($c) {
            lassign $stub net x side r ystart
            set y0 [expr {$center($r) + $ystart}]
            if {$net eq $pnet && $cplace ne "middle"} {
                set y1 [expr {$cplace eq "top" ? $ring_top($ckind) : $ring_bottom($ckind)}]
                lappend shapes [rect m1 [expr {$x - $R(stub_half)}] $y0 [expr {$x + $R(stub_half)}] $y1]
                continue
            }
            if {![info exists track_of($c,$net)]} continue
            set yt [expr {$first_track($c) - $track_of($c,$net) * $R(track_pitch)}]
            set y1 [expr {$side eq "above" ? $yt - $R(via_reach) : $yt + $R(via_reach)}]
            lappend shapes [rect m1 [expr {$x - $R(stub_half)}] $y0 [expr {$x + $R(stub_half)}] $y1]
            lappend shapes [centered via1 $x $yt $R(via1_half) $R(via1_half)]
        }
        foreach key [lsort [array names span $c,*]] {
            set net [lindex [split $key ,] 1]
            lassign $span($key) x0 x1
            set yt [expr {$first_track($c) - $track_of($key) * $R(track_pitch)}]
            lappend tracks_drawn [list $c $net $track_of($key) $x0 $x1 $yt]
            lappend shapes [rect m2 $x0 [expr {$yt - $R(track_half)}] $x1 [expr {$yt + $R(track_half)}]]
            if {[info exists ring_side($key)]} {
                lappend shapes [centered via1 $ring_side($key) $yt $R(via1_half) $R(via1_half)]
            }
        }
    }

    # Draw the metal 3 columns
    dict for {net col} $columns {
        lassign $col x a b
        set ys {}
        for {set c 0} {$c < $nchannels} {incr c} {
            if {[info exists track_of($c,$net)]} {
                set yt [expr {$first_track($c) - $track_of($c,$net) * $R(track_pitch)}]
                lappend ys $yt
                lappend shapes [centered via2 $x $yt $R(via2_half) $R(via2_half)]
            }
        }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - $R(via2_half) - 12}]
        if {$net eq "out"} {
            set y1 [expr {$cf_y + $cfb1 + 60}]
        } else {
            set y1 [expr {[tcl::mathfunc::max {*}$ys] + $R(via2_half) + 12}]
        }
        lappend shapes [rect m3 [expr {$x - $R(column_half)}] $y0 [expr {$x + $R(column_half)}] $y1]
    }

    # Tie the top plate of CF to the in track
    # The metal 4 enters the plate contact at its top end, away from the out
    # ties at mid-height, because Magic counts all metal 4 over the bottom
    # plate as coupling from in to out.
    lassign [dict get $cf plate] p0 p1 p2 p3
    set in_y [expr {$first_track($in_channel) - $track_of($in_channel,in) * $R(track_pitch)}]
    set strip_top [expr {$cf_y + $p3 + 1}]
    set strip_bottom [expr {$strip_top - 2 * $R(m4_strip_half)}]
    lappend shapes [centered via2 $cf_in_x $in_y $R(via2_half) $R(via2_half)]
    lappend shapes [centered m3 $cf_in_x $in_y $R(m3_pad_half) $R(m3_pad_half)]
    lappend shapes [centered via3 $cf_in_x $in_y 32 32]
    lappend shapes [centered m4 $cf_in_x $in_y $R(m4_half) $R(m4_half)]
    lappend shapes [rect m4 [expr {$cf_in_x - $R(m4_strip_half)}] $in_y \
        [expr {$cf_in_x + $R(m4_strip_half)}] $strip_top]
    lappend shapes [rect m4 [expr {$cf_in_x - $R(m4_strip_half)}] $strip_bottom \
        [expr {$cf_x + $p0 + 40}] $strip_top]

    # Tie the out contacts beside CF to its bottom plate through metal 2
    foreach x $local_out {
        if {$x < $cf_x} {
            set via_x [expr {$cf_x + $cfb0 - $R(plate_via)}]
            set edge [expr {$cf_x + $cfb0}]
        } else {
            set via_x [expr {$cf_x + $cfb2 + $R(plate_via)}]
            set edge [expr {$cf_x + $cfb2}]
        }
        lappend shapes [centered m1 $x $cf_y $R(stub_half) [expr {$R(via1_half) + 6}]]
        lappend shapes [centered via1 $x $cf_y $R(via1_half) $R(via1_half)]
        lappend shapes [rect m2 [expr {min($x, $via_x) - $R(track_end)}] [expr {$cf_y - $R(track_half)}] \
            [expr {max($x, $via_x) + $R(track_end)}] [expr {$cf_y + $R(track_half)}]]
        lappend shapes [centered via2 $via_x $cf_y $R(via2_half) $R(via2_half)]
        lappend shapes [rect m3 [expr {$via_x + ($x < $cf_x ? -1 : 1) * $R(track_end)}] [expr {$cf_y - 60}] \
            [expr {$edge + ($x < $cf_x ? 1 : -1) * 60}] [expr {$cf_y + 60}]]
    }

    # Draw the guard rings
    set left $ring_left
    set right $ring_right
    lappend shapes {*}[ring $left $ring_bottom(pmos) $right $ring_top(pmos) mvnsd mvnsc]
    lappend shapes {*}[ring $left $ring_bottom(nmos) $right $ring_top(nmos) mvpsd mvpsc]
    set outer_left [expr {$left - $R(ring_n_to_p)}]
    set outer_right [expr {$right + $R(ring_n_to_p)}]
    set outer_top [expr {$ring_top(pmos) + $R(ring_n_to_p)}]
    set outer_bottom [expr {$ring_bottom(nmos) - $R(ring_p_to_p)}]
    lappend shapes {*}[ring $outer_left $outer_bottom $outer_right $outer_top mvpsd mvpsc]
    set nwell_margin [expr {$R(ring_tap_half) + $R(nwell_over_tap)}]
    lappend shapes [rect nwell [expr {$left - $nwell_margin}] [expr {$ring_bottom(pmos) - $nwell_margin}] \
        [expr {$right + $nwell_margin}] [expr {$ring_top(pmos) + $nwell_margin}]]

    # Join the NMOS ring to the outer ring in metal 1
    set h $R(ring_m1_half)
    lappend shapes [rect m1 [expr {$outer_left - $h}] [expr {$outer_bottom - $h}] \
        [expr {$outer_right + $h}] [expr {$ring_bottom(nmos) + $h}]]
    lappend shapes [rect m1 [expr {$outer_left - $h}] [expr {$outer_bottom - $h}] \
        [expr {$left + $h}] [expr {$ring_top(nmos) + $h}]]
    lappend shapes [rect m1 [expr {$right - $h}] [expr {$outer_bottom - $h}] \
        [expr {$outer_right + $h}] [expr {$ring_top(nmos) + $h}]]

    # Label the ports
    set labels {}
    lassign $span($in_channel,in) x0 x1
    lappend labels [list in m2 $x0 [expr {$in_y - $R(track_half)}] \
        [expr {$x0 + 60}] [expr {$in_y + $R(track_half)}]]
    set out_x [lindex [dict get $columns out] 0]
    set out_y [expr {$cf_y + $cfb1 - 100}]
    lappend labels [list out m3 [expr {$out_x - $R(column_half)}] [expr {$out_y - 60}] \
        [expr {$out_x + $R(column_half)}] $out_y]
    set ibias_key [lindex [lsort [array names span *,ibias]] 0]
    set ibias_c [lindex [split $ibias_key ,] 0]
    lassign $span($ibias_key) x0 x1
    set yt [expr {$first_track($ibias_c) - $track_of($ibias_key) * $R(track_pitch)}]
    lappend labels [list ibias m2 $x0 [expr {$yt - $R(track_half)}] \
        [expr {$x0 + 60}] [expr {$yt + $R(track_half)}]]
    lappend labels [list vdd m1 [expr {$width / 2}] [expr {$ring_top(pmos) - $h}] \
        [expr {$width / 2 + 60}] [expr {$ring_top(pmos) + $h}]]
    lappend labels [list vss m1 [expr {$width / 2}] [expr {$outer_bottom - $h}] \
        [expr {$width / 2 + 60}] [expr {$outer_bottom + $h}]]

    # Take Magic's box over every shape and device, and the GDS box past it
    set box [list $outer_left $outer_bottom $outer_right $outer_top]
    foreach shape $shapes {
        set box [grow $box [lrange $shape 1 4]]
    }
    foreach device $devices {
        dict with device {
            set box [grow $box [list [expr {$x - $outline_w}] [expr {$y - $bottom}] \
                [expr {$x + $outline_w}] [expr {$y + $top}]]]
        }
    }
    set box [grow $box [list [expr {$cf_x + $cfb0}] [expr {$cf_y + $cfb1}] \
        [expr {$cf_x + $cfb2}] [expr {$cf_y + $cfb3}]]]
    set margin [expr {$R(ring_tap_half) + $R(hvi_over_tap)}]
    set gds_box [grow $box [list [expr {$outer_left - $margin}] [expr {$outer_bottom - $margin}] \
        [expr {$outer_right + $margin}] [expr {$outer_top + $margin}]]]

    return [dict create devices $devices cap [list $cf_side $cf_x $cf_y] shapes $shapes tracks $tracks_drawn \
        labels $labels box $box gds_box $gds_box notes $notes \
        groups [centroids $devices $centred] \
        rings [dict create pmos [list $left $ring_bottom(pmos) $right $ring_top(pmos)] \
            nmos [list $left $ring_bottom(nmos) $right $ring_top(nmos)] \
            outer [list $outer_left $outer_bottom $outer_right $outer_top]]]
}

proc floorplan::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    return [list $layer $x0 $y0 $x1 $y1]
}

proc floorplan::centered {layer x y half_w half_h} {
    return [rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] \
        [expr {$x + $half_w}] [expr {$y + $half_h}]]
}

proc floorplan::grow {box other} {
    lassign $box a0 b0 a1 b1
    lassign $other c0 d0 c1 d1
    return [list [expr {min($a0, $c0)}] [expr {min($b0, $d0)}] [expr {max($a1, $c1)}] [expr {max($b1, $d1)}]]
}

# Shapes of a guard ring on its centre line
# The tap contacts stop short of the corners, where the tap could not
# overlap them by 0.12 um in either direction.
proc floorplan::ring {x0 y0 x1 y1 tap contact} {
    variable R
    set shapes {}
    foreach {layer half} [list $tap $R(ring_tap_half) $contact $R(ring_cut_half) \
                              li $R(ring_li_half) mcon $R(ring_cut_half) m1 $R(ring_m1_half)] {
        set end [expr {$layer eq $contact ? -$R(ring_corner) : $half}]
        lappend shapes [rect $layer [expr {$x0 - $end}] [expr {$y0 - $half}] [expr {$x1 + $end}] [expr {$y0 + $half}]]
        lappend shapes [rect $layer [expr {$x0 - $end}] [expr {$y1 - $half}] [expr {$x1 + $end}] [expr {$y1 + $half}]]
        lappend shapes [rect $layer [expr {$x0 - $half}] [expr {$y0 - $end}] [expr {$x0 + $half}] [expr {$y1 + $end}]]
        lappend shapes [rect $layer [expr {$x1 - $half}] [expr {$y0 - $end}] [expr {$x1 + $half}] [expr {$y1 + $end}]]
    }
    return $shapes
}

# Centroid report of the matched groups, and of the pair that is not one
# Returns a list of {group member units dx dy centred}: each member's centroid
# offset in um from its group's centre, the mean gate centre of every unit
# but the dummies.
proc floorplan::centroids {devices centred} {
    foreach device $devices {
        set group [dict get $device group]
        set member [dict get $device member]
        if {$group eq {} || $member eq "dummy"} continue
        lappend points($group) [list [dict get $device x] [dict get $device y]]
        lappend points($group,$member) [list [dict get $device x] [dict get $device y]]
        if {![info exists members($group)] || $member ni $members($group)} {
            lappend members($group) $member
        }
    }

    # MF and MFR match but have unequal roles, so they stand side by side
    foreach name {MF MFR} {
        foreach device $devices {
            if {[dict get $device name] eq $name} {
                lappend points(RESET) [list [dict get $device x] [dict get $device y]]
                set points(RESET,$name) [list [list [dict get $device x] [dict get $device y]]]
                lappend members(RESET) $name
            }
        }
    }
    dict set centred RESET 0

    set report {}
    foreach group {MA MO MS RESET} {
        if {![info exists members($group)]} continue
        lassign [mean $points($group)] cx cy
        foreach member $members($group) {
            lassign [mean $points($group,$member)] mx my
            lappend report [list $group $member [llength $points($group,$member)] \
                [expr {($mx - $cx) / 200.0}] [expr {($my - $cy) / 200.0}] [dict get $centred $group]]
        }
    }
    return $report
}

proc floorplan::mean {points} {
    set sx 0.0
    set sy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    return [list [expr {$sx / [llength $points]}] [expr {$sy / [llength $points]}]]
}
