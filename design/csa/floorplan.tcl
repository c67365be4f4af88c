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
        CF_SIDE DN1_W DN1_L DP_W DP_L DN_W DN_L MC_W MC_L MC_M FP_WIDTH
    }
    variable counts {M1_NF M2_NF M3_M M4_M MC_M}

    # drawing rules and pitches, in 5 nm units
    variable R
    array set R {
        stub_half 26 via1_half 26 via_reach 36 track_half 30 track_pitch 100
        track_end 40 track_gap 60 channel_edge 20 via2_half 28 column_half 40
        column_pitch 160 column_step 10 group_gap 100 contact_edge 29
        ring_tap_half 29 ring_cut_half 17 ring_corner 60 ring_li_half 33
        ring_m1_half 32 ring_inset_x 150 ring_n_to_p 220 ring_p_to_p 150
        ring_clear 72 nwell_over_tap 68 mim_keepout 280 m3_pad_half 50
        m4_half 50 m4_strip_half 30 plate_via 60 cf_gap 100
        plate_over_mim 28 mim_contact_inset 28 mim_contact_half 32 mim_strap_half 46
        mim_to_metal3 268 plate_to_metal3 240 tab_half 50 tap_reach 2950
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
    foreach {name choices} {MC_PLACE {row fill} MC_MIM {yes no} FP_FOLD {yes no} FP_ORDER {flow size height}} {
        if {![dict exists $sizes $name]} {
            lappend missing $name
        } elseif {[dict get $sizes $name] ni $choices} {
            error "$name is '[dict get $sizes $name]', not [join $choices { or }]"
        } else {
            dict set checked $name [dict get $sizes $name]
        }
    }
    if {[dict exists $checked MC_MIM] && [dict get $checked MC_MIM] eq "yes"} {
        foreach name {MCM_W MCM_L} {
            if {![dict exists $sizes $name]} {
                lappend missing $name
            } elseif {![string is double -strict [dict get $sizes $name]] || [dict get $sizes $name] <= 0} {
                error "size $name is '[dict get $sizes $name]', not a positive number"
            } else {
                dict set checked $name [expr {double([dict get $sizes $name])}]
            }
        }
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
        gateside $gateside contacts $contacts gate $gate alone 0 group {} member $name mim 0 tier {} {*}$args]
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
proc floorplan::group {name model gateside supply members {tier ""} {first {}}} {
    set counts [lmap member $members {lindex $member 1}]
    lassign [interleave $counts] order centred
    set total [llength $order]
    set largest [lindex [lsort -integer -decreasing -index 1 $members] 0]
    lassign [lrange $largest 5 6] w l
    set units [list [unit ${name}_${tier}DL $model $w $l 1 $gateside [list $supply $supply] $supply \
        alone 1 group $name member dummy tier $tier]]
    set used [lrepeat [llength $members] 0]
    set slot 0
    foreach k $order {
        lassign [lindex $members $k] member count source drain gate w l
        set index [expr {[lindex $used $k] + 1}]
        lset used $k $index
        set unit_name $member
        if {[dict exists $first $member]} {
            set unit_name ${member}_[expr {[dict get $first $member] + $index}]
        } elseif {$count > 1} {
            set unit_name ${member}_$index
        }
        set contacts [expr {2 * $slot < $total - 1 ? [list $source $drain] : [list $drain $source]}]
        lappend units [unit $unit_name $model $w $l 1 $gateside $contacts $gate \
            alone 1 group $name member $member tier $tier]
        incr slot
    }
    lassign [lrange $largest 5 6] w l
    lappend units [unit ${name}_${tier}DR $model $w $l 1 $gateside [list $supply $supply] $supply \
        alone 1 group $name member dummy tier $tier]
    return [list $units $centred]
}

# Split a matched group of units and one reference over three rows
# The reference stands in the middle row with K units about it, and the
# rows above and below hold the rest in halves, so that every member keeps
# the centre of the middle row as its centroid once the two rows lie at
# equal distances from it. K is the count that leaves two equal halves and
# gives the shortest widest row. Returns the three rows' units, top first.
proc floorplan::tiers {name model gateside supply unit reference} {
    lassign $unit member count source drain gate w l
    set best {}
    for {set k 0} {$k <= $count} {incr k} {
        if {($count - $k) % 2} continue
        set widest [expr {max($k + 3, ($count - $k) / 2 + 2)}]
        if {![llength $best] || $widest < [lindex $best 1]} {set best [list $k $widest]}
    }
    set k [lindex $best 0]
    set outer [expr {($count - $k) / 2}]
    set numbered [expr {$count > 1}]
    set rows {}
    set done 0
    foreach tier {A B C} {
        set members {}
        set here [expr {$tier eq "B" ? $k : $outer}]
        if {$here > 0} {
            lappend members [list $member $here $source $drain $gate $w $l]
        }
        if {$tier eq "B"} {lappend members $reference}
        set first [expr {$numbered ? [dict create $member $done] : {}}]
        lappend rows [lindex [group $name $model $gateside $supply $members $tier $first] 0]
        incr done $here
    }
    return $rows
}

# List the blocks of each region in signal-flow order
# A block is a dict: region, name, units, and how it may be split over
# rows (fold): none, half (a chain or array cut in two), unit (each unit
# on its own, to fill what the other blocks leave) or own (rows of its
# own). The input block always opens the first PMOS row, because the in
# wire and CF's ties stay in the channel below it.
proc floorplan::blocks {sizes} {
    dict with sizes {}
    set nfet nfet
    set pfet pfet
    set letters {A B C D E F G H I J}

    # matched groups
    lassign [group MA $pfet down vdd [list \
        [list M1 $M1_NF vdd x in [expr {$M1_W / $M1_NF}] $M1_L] \
        [list MIR 1 vdd vrep vrep $MIR_W $MIR_L]]] input_group input_centred
    set output_unit [list M4 $M4_M vdd y vbp $M4_W $M4_L]
    set output_reference [list MB3 1 vdd vbp vbp $MB3_W $MB3_L]
    lassign [group MO $pfet up vdd [list $output_unit $output_reference]] output_group output_centred
    set output_tiers [tiers MO $pfet up vdd $output_unit $output_reference]
    set sink_unit [list M3 $M3_M vss x ibias $M3_W $M3_L]
    set sink_reference [list MB1 1 vss ibias ibias $MB1_W $MB1_L]
    lassign [group MS $nfet up vss [list $sink_unit $sink_reference]] sink_group sink_centred
    set sink_tiers [tiers MS $nfet up vss $sink_unit $sink_reference]

    set mcunits {}
    for {set k 0} {$k < $MC_M} {incr k} {
        lappend mcunits [unit MC_[expr {$k + 1}] $nfet $MC_W $MC_L 1 up {vss vss} ibias \
            mim [expr {$MC_MIM eq "yes"}]]
    }
    set md2units {}
    for {set k 0} {$k < 10} {incr k} {
        lappend md2units [unit MD2_[expr {$k + 1}] $pfet $DP_W $DP_L 1 up \
            [expr {$k % 2 ? {vd1 vdd} : {vdd vd1}}] vd1]
    }

    set blocks {}
    foreach {region name fold units} [list \
        pmos input none [concat $input_group [list \
            [unit MFR $pfet $MFR_W $MFR_L 1 down {vrep vgf} vgf] \
            [unit MF $pfet $MF_W $MF_L 1 up {in out} vgf] \
            CF \
            [unit M5 $pfet $M5_W $M5_L 1 up {out y} vcp]]] \
        pmos output group $output_group \
        pmos md3 half [chain MD3 [lreverse $letters] $pfet $DP_W $DP_L up vd3 vdd vd1 \
            {d3i d3h d3g d3f d3e d3d d3c d3b d3a}] \
        pmos md2 half $md2units \
        pmos mb4 none [list [unit MB4 $pfet $MB4_W $MB4_L 1 down {vdd vcn} vbp]] \
        pmos mb7 none [list [unit MB7 $pfet $MB7_W $MB7_L 1 down {vdd vcp} vcp]] \
        nmos m2 none [list [unit M2 $nfet [expr {$M2_W / $M2_NF}] $M2_L $M2_NF down \
            [alternate out x $M2_NF] vcn]] \
        nmos mb5 none [list [unit MB5 $nfet $MB5_W $MB5_L 1 down {vcn vss} vcn]] \
        nmos md5 half [chain MD5 $letters $nfet $DN_W $DN_L down vgf vss vd3 \
            {d5a d5b d5c d5d d5e d5f d5g d5h d5i}] \
        nmos md4 none [list [unit MD4 $nfet $DN_W $DN_L 1 down {vss vd3} vd3]] \
        nmos sink group $sink_group \
        nmos mb2 none [list [unit MB2 $nfet $MB2_W $MB2_L 1 up {vbp vss} ibias]] \
        nmos mb6 none [list [unit MB6 $nfet $MB6_W $MB6_L 1 up {vss vcp} ibias]] \
        nmos mb8 none [list [unit MB8 $nfet $MB8_W $MB8_L 1 up {vrep vss} ibias]] \
        nmos md1 half [chain MD1 $letters $nfet $DN1_W $DN1_L up vd1 vss ibias \
            {d1a d1b d1c d1d d1e d1f d1g d1h d1i}] \
        nmos mc [expr {$MC_PLACE eq "row" ? "own" : "unit"}] $mcunits] {
        if {![llength $units]} continue
        set block [dict create region $region name $name fold $fold units $units]
        if {$name eq "output"} {dict set block tiers $output_tiers}
        if {$name eq "sink"} {dict set block tiers $sink_tiers}
        lappend blocks $block
    }
    return [list $blocks [dict create MA $input_centred MO $output_centred MS $sink_centred]]
}

# Pack the blocks into rows of at most WIDTH grid units, PMOS rows first
# Each block takes the first row of its region with room for it, else a
# new row, so a block longer than WIDTH stands in a row of its own. With
# FOLD set, a chain or array longer than WIDTH is cut in two first. ORDER
# flow takes the blocks as listed, size longest first, and height tallest
# first and then longest. Returns the rows,
# each a list of kind and units.
proc floorplan::pack {blocks width fold order cf} {
    variable R
    if {$order ne "flow"} {
        set keys {}
        set index 0
        foreach block $blocks {
            # the input block leads and MC comes last, under every other row
            set first [switch -- [dict get $block name] {input {expr 2} mc {expr 0} default {expr 1}}]
            lassign [row_extent [dict get $block units] $cf] length height
            if {$order ne "height"} {set height 0}
            lappend keys [list $first $height $length $index $block]
            incr index
        }
        set keys [lsort -integer -decreasing -index 2 [lsort -integer -index 3 $keys]]
        set keys [lsort -integer -decreasing -index 1 $keys]
        set blocks [lmap entry [lsort -integer -decreasing -index 0 $keys] {lindex $entry 4}]
    }
    set rows {}
    foreach region {pmos nmos} {
        # Each open row: owner, units, length, last unit. A block of rows of
        # its own packs first, so that the others can fill what it leaves.
        set open {}
        set ordered {}
        foreach pass {own other} {
            foreach block $blocks {
                if {([dict get $block fold] eq "own") == ($pass eq "own")} {lappend ordered $block}
            }
        }
        foreach block $ordered {
            if {[dict get $block region] ne $region} continue
            set units [dict get $block units]
            set how [dict get $block fold]
            set owner [expr {$how eq "own" ? [dict get $block name] : ""}]
            set parts [list $units]
            if {$how eq "unit"} {
                set parts [lmap unit $units {list $unit}]
            } elseif {$how eq "half" && $fold && [row_length $units $cf] > $width && [llength $units] > 1} {
                set cut [expr {([llength $units] + 1) / 2}]
                set parts [list [lrange $units 0 [expr {$cut - 1}]] [lrange $units $cut end]]
            } elseif {$how eq "group" && $fold && [row_length $units $cf] > $width} {
                # three new rows, each padded to centre on the widest
                set lengths [lmap tier [dict get $block tiers] {row_length $tier $cf}]
                set widest [tcl::mathfunc::max {*}$lengths]
                foreach tier [dict get $block tiers] length $lengths {
                    set skip [expr {($widest - $length) / 2}]
                    if {$skip > 0} {
                        set tier [concat [list [dict create name {} skip $skip]] $tier]
                    }
                    lappend open [list "" $tier [expr {$skip + $length}] [lindex $tier end]]
                }
                continue
            }
            foreach part $parts {
                # a part appended to a row adds its own length, less the
                # shared contact where it merges, or plus the gap
                set length [row_length $part $cf]
                set head [lindex $part 0]
                set placed 0
                if {[dict get $block name] ne "input"} {
                    set k 0
                    foreach row $open {
                        lassign $row row_owner row_units row_length last
                        if {$row_owner eq $owner || ($owner eq "" && $how ne "unit")} {
                            if {$last ne "CF" && [mergeable $last $head]} {
                                set joined [expr {$row_length + $length - 2 * $R(contact_edge)}]
                            } else {
                                set joined [expr {$row_length + $R(group_gap) + $length}]
                            }
                            if {$joined <= $width} {
                                lset open $k [list $row_owner [concat $row_units $part] $joined [lindex $part end]]
                                set placed 1
                                break
                            }
                        }
                        incr k
                    }
                }
                if {!$placed} {
                    lappend open [list $owner $part $length [lindex $part end]]
                }
            }
        }
        foreach pass {other own} {
            foreach row $open {
                if {([lindex $row 0] ne "") == ($pass eq "own")} {
                    lappend rows [concat [list $region] [lindex $row 1]]
                }
            }
        }
    }
    return $rows
}

# Place one row of units from x = 0, abutting units that share a contact
# Returns a dict: placed (the units with cx, half_w and info), cursor (the
# row's length), top and bottom (its extent about the gate line),
# terminals (net x direction row y), local_out (out contacts tied to CF
# beside it) and, for the row that holds CF, cf_x and cf_in_x.
proc floorplan::place_row {units r cf} {
    variable R
    lassign [dict get $cf box] cfb0 cfb1 cfb2 cfb3
    lassign [dict get $cf mim] mim0 mim1 mim2 mim3
    set cursor 0
    set prev {}
    set first 1
    set top 0
    set bottom 0
    set placed {}
    set terminals {}
    set local_out {}
    set after_cf 0
    set result [dict create]
    set contacts_seen [dict create]
    foreach item $units {
        if {$item eq "CF"} {
            # keep the in via stack clear of the MIM keep-out for metal 3
            set in_x -1
            foreach term $terminals {
                lassign $term net x
                if {$net eq "in" && $x > $in_x} {set in_x $x}
            }
            set left [expr {$cursor + $R(cf_gap) - $cfb0}]
            set need [expr {$in_x + $R(m3_pad_half) + $R(mim_keepout) - $mim0}]
            if {$need > $left} {set left $need}
            dict set result cf_x $left
            dict set result cf_in_x $in_x

            # tie an out contact next to CF straight to its bottom plate
            set last [lindex $terminals end]
            if {[lindex $last 0] eq "out"} {
                lappend local_out [lindex $last 1]
                set terminals [lrange $terminals 0 end-1]
            }
            set after_cf 1
            set cursor [expr {$left + $cfb2}]
            set half_h [expr {($cfb3 - $cfb1) / 2 + $R(channel_edge)}]
            if {$half_h > $top} {set top $half_h}
            if {$half_h > $bottom} {set bottom $half_h}
            set prev {}
            set first 0
            continue
        }
        if {[dict exists $item skip]} {
            set cursor [expr {$cursor + [dict get $item skip]}]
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
        lappend placed $item
        set prev $item
        if {[dict get $info top] > $top} {set top [dict get $info top]}
        if {[dict get $info bottom] > $bottom} {set bottom [dict get $info bottom]}

        # collect the terminals: gates toward the gate side, contacts away from it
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
            lappend terminals [list [dict get $item gate] $x $gate_dir $r [dict get $info pad_y]]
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
    return [dict merge $result [dict create placed $placed cursor $cursor top $top bottom $bottom \
        terminals $terminals local_out $local_out]]
}

# Length and height of a row of units in grid units, as the placement draws it
proc floorplan::row_extent {units cf} {
    variable extents
    set key [list $units [dict get $cf box]]
    if {![info exists extents($key)]} {
        if {[array size extents] > 20000} {array unset extents}
        set placement [place_row $units 0 $cf]
        set extents($key) [list [dict get $placement cursor] \
            [expr {[dict get $placement top] + [dict get $placement bottom]}]]
    }
    return $extents($key)
}

proc floorplan::row_length {units cf} {
    return [lindex [row_extent $units $cf] 0]
}

# Placement choices for a set of sizes: dicts of FP_WIDTH (um), FP_FOLD and FP_ORDER
# The widths start at the length of the input row, which no choice can
# shorten. Folding is offered only where a chain, an array or a matched
# group is longer than the width, since otherwise it packs the same rows.
proc floorplan::choices {sizes} {
    set sizes [check [dict merge $sizes {FP_WIDTH 1 FP_FOLD no FP_ORDER flow}]]
    lassign [blocks $sizes] blocks centred
    set cf [cap [dict get $sizes CF_SIDE]]
    set least 0
    set longest 0
    foreach block $blocks {
        set length [row_length [dict get $block units] $cf]
        if {[dict get $block name] eq "input"} {set least $length}
        if {[dict get $block fold] in {half group} && $length > $longest} {set longest $length}
    }
    set start [expr {int(ceil($least / 200.0))}]
    set found {}
    foreach extra {0 1 2 3 4 5 6 8 10 12 14 17 20 24 28} {
        set width [expr {$start + $extra}]
        foreach fold {no yes} {
            if {$fold eq "yes" && $longest <= [i $width]} continue
            foreach order {flow size height} {
                lappend found [dict create FP_WIDTH $width FP_FOLD $fold FP_ORDER $order]
            }
        }
    }
    return $found
}

# List the rows, top to bottom, PMOS rows first: kind, then the units
proc floorplan::rows {sizes} {
    lassign [blocks $sizes] blocks centred
    set width [i [dict get $sizes FP_WIDTH]]
    set cf [cap [dict get $sizes CF_SIDE]]
    set rows [pack $blocks $width [expr {[dict get $sizes FP_FOLD] eq "yes"}] [dict get $sizes FP_ORDER] $cf]
    return [list $rows $centred]
}

# Tell whether two neighbours in a row share a contact
proc floorplan::mergeable {a b} {
    if {[dict get $a alone] || [dict get $b alone]} {return 0}
    foreach key {model w l gateside} {
        if {[dict get $a $key] ne [dict get $b $key]} {return 0}
    }
    return [expr {[lindex [dict get $a contacts] end] eq [lindex [dict get $b contacts] 0]}]
}

# Order the tracks of nets that have stubs from both sides
# A stub from below that reaches a higher track than a stub from above at
# nearly the same x would cross it, so the net of the stub from above
# takes the higher track. Other nets keep their order.
proc floorplan::stack_order {members stubs} {
    variable R
    set nets [lmap member $members {lindex $member 0}]
    set before [dict create]
    foreach net $nets {dict set before $net {}}
    foreach low $stubs {
        lassign $low n1 x1 side1
        if {$side1 ne "below" || $n1 ni $nets} continue
        foreach high $stubs {
            lassign $high n2 x2 side2
            if {$side2 ne "above" || $n2 eq $n1 || $n2 ni $nets} continue
            if {abs($x1 - $x2) < 2 * $R(stub_half) + 28 && $n2 ni [dict get $before $n1]} {
                dict lappend before $n1 $n2
            }
        }
    }
    set ordered {}
    set left $members
    while {[llength $left]} {
        set pick 0
        set k 0
        foreach member $left {
            set waiting 0
            foreach other [dict get $before [lindex $member 0]] {
                if {[lsearch -exact -index 0 $left $other] >= 0} {set waiting 1; break}
            }
            if {!$waiting} {set pick $k; break}
            incr k
        }
        lappend ordered [lindex $left $pick]
        set left [lreplace $left $pick $pick]
    }
    return $ordered
}

# The point desired + k step nearest to desired, at most LIMIT steps away,
# that lies within low and high and inside none of the open intervals;
# on a tie the point above wins. Empty when there is none.
proc floorplan::nearest_free {desired step low high forbidden limit} {
    set best {}
    set cursor $low
    foreach interval [concat [lsort -integer -index 0 $forbidden] [list [list [expr {$high + 1}] [expr {$high + 1}]]]] {
        lassign $interval f0 f1
        # the points of [cursor, min(f0, high)] are free, and f0 itself is too
        set top [expr {min($f0, $high)}]
        if {$top >= $cursor} {
            set k0 [expr {int(ceil(($cursor - $desired) / double($step)))}]
            set k1 [expr {int(floor(($top - $desired) / double($step)))}]
            if {$k0 <= $k1} {
                set k [expr {$k0 > 0 ? $k0 : ($k1 < 0 ? $k1 : 0)}]
                if {$best eq {} || abs($k) < abs($best) || (abs($k) == abs($best) && $k > $best)} {
                    set best $k
                }
            }
        }
        if {$f1 > $cursor} {set cursor $f1}
    }
    if {$best eq {} || abs($best) > $limit} {return ""}
    return [expr {$desired + $best * $step}]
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
    set cfrow -1
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $rows $r]
        set kind($r) [lindex $row 0]
        set placement [place_row [lrange $row 1 end] $r $cf]
        set placed($r) [dict get $placement placed]
        set ext_top($r) [dict get $placement top]
        set ext_bottom($r) [dict get $placement bottom]
        lappend terminals {*}[dict get $placement terminals]
        lappend local_out {*}[dict get $placement local_out]
        if {[dict exists $placement cf_x]} {
            set cf_x [dict get $placement cf_x]
            set cf_in_x [dict get $placement cf_in_x]
            set cfrow $r
        }
        set cursor [dict get $placement cursor]
        if {$cursor > $width} {set width $cursor}
    }
    if {$cfrow < 0} {error "no slot for CF"}

    # Find the runs of MC units that carry a stacked MIM
    set runs {}
    for {set r 0} {$r < $nrows} {incr r} {
        set run {}
        foreach item [concat $placed($r) [list {}]] {
            if {$item ne {} && [dict get $item mim]} {
                lappend run $item
                continue
            }
            if {[llength $run]} {
                lappend runs [mim_run $r $run $sizes]
                set run {}
            }
        }
    }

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
    # Keep columns, and the vias where they end, clear of CF in its row and
    # in the channels beside it: 1.34 um from the MIM, and 0.4 um from the
    # plate, which is wider than 3 um
    set blocks [list \
        [list [expr {$cf_x + min($mim0 - $R(mim_keepout), $cfb0 - 80) - $R(column_half)}] \
              [expr {$cf_x + max($mim2 + $R(mim_keepout), $cfb2 + 80) + $R(column_half)}] $above($cfrow) $below($cfrow)] \
        [list [expr {$cf_in_x - $R(m3_pad_half) - 60 - $R(column_half)}] \
              [expr {$cf_in_x + $R(m3_pad_half) + 60 + $R(column_half)}] \
              $in_channel $in_channel]]
    # The ties of out to CF join its plate, which is wider than 3 um, so
    # other metal 3 keeps 0.4 um from them
    foreach x $local_out {
        set via_x [expr {$x < $cf_x ? $cf_x + $cfb0 - $R(plate_via) : $cf_x + $cfb2 + $R(plate_via)}]
        set edge [expr {$x < $cf_x ? $cf_x + $cfb0 : $cf_x + $cfb2}]
        lappend blocks [list [expr {min($via_x, $edge) - $R(track_end) - 80 - $R(column_half)}] \
            [expr {max($via_x, $edge) + $R(track_end) + 80 + $R(column_half)}] $cf_pos $cf_pos]
    }
    foreach run $runs {
        set r [dict get $run row]
        lassign [dict get $run plate] px0 px1
        lappend blocks [list [expr {$px0 - $R(plate_to_metal3) - $R(column_half)}] \
            [expr {$px1 + $R(plate_to_metal3) + $R(column_half)}] $above($r) [expr {$above($r) + 0.5}]]
    }
    set wanted {}
    dict for {net chans} $channels_of {
        if {$net eq "out"} continue
        if {[llength $chans] < 2} continue
        lappend wanted [list $net [median [dict get $xs_of $net]] \
            [tcl::mathfunc::min {*}$chans] [tcl::mathfunc::max {*}$chans]]
    }
    foreach want [lsort -integer -index 1 $wanted] {
        lassign $want net desired a b
        set forbidden {}
        dict for {other col} $columns {
            lassign $col ox oa ob
            if {[spans_overlap $a $b $oa $ob]} {
                lappend forbidden [list [expr {$ox - $R(column_pitch)}] [expr {$ox + $R(column_pitch)}]]
            }
        }
        foreach block $blocks {
            lassign $block bx0 bx1 ba bb
            if {[spans_overlap $a $b $ba $bb]} {lappend forbidden [list $bx0 $bx1]}
        }
        set x [nearest_free $desired $R(column_step) $R(column_half) \
            [expr {$width - $R(column_half)}] $forbidden 2000]
        if {$x eq ""} {error "no room for the $net column"}
        dict set columns $net [list $x $a $b]
    }

    # Build the track intervals of every channel
    # The tracks of in and ibias that carry their pins run out to the west
    # edge of the GDS box.
    set ring_left [expr {-$R(ring_inset_x)}]
    set ring_right [expr {$width + $R(ring_inset_x)}]
    set margin [expr {$R(ring_tap_half) + $R(hvi_over_tap)}]
    set edge_west [expr {$ring_left - $R(ring_n_to_p) - $margin}]
    set pin_channel(in) $in_channel
    set pin_channel(ibias) [tcl::mathfunc::min {*}[dict get $channels_of ibias]]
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
            if {[info exists pin_channel($net)] && $pin_channel($net) == $c} {
                lappend xs [expr {$edge_west + $R(track_end)}]
            }
            if {$net eq "ibias"} {
                foreach run $runs {
                    if {$above([dict get $run row]) == $c} {lappend xs [dict get $run tab_x]}
                }
            }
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
            if {$category == 1} {
                set members [stack_order $members $stubs($c)]
            }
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

    # Pad a channel so that the outer rows of a group drawn in three rows
    # stand at equal distances from its middle row
    for {set c 0} {$c < $nchannels} {incr c} {set pad($c) 0}
    for {set r 0} {$r < $nrows} {incr r} {
        foreach item $placed($r) {
            if {[dict get $item tier] ne ""} {set tier_row([dict get $item group],[dict get $item tier]) $r}
        }
    }
    foreach group {MO MS} {
        if {![info exists tier_row($group,B)]} continue
        set ra $tier_row($group,A)
        set rb $tier_row($group,B)
        set rc $tier_row($group,C)
        if {$rb != $ra + 1 || $rc != $rb + 1 || $kind($ra) ne $kind($rc)} {
            error "the three rows of $group are not one above the other"
        }
        set upper [expr {$ext_bottom($ra) + 2 * $R(channel_edge) + $ntracks($below($ra)) * $R(track_pitch) + $ext_top($rb)}]
        set lower [expr {$ext_bottom($rb) + 2 * $R(channel_edge) + $ntracks($below($rb)) * $R(track_pitch) + $ext_top($rc)}]
        if {$upper < $lower} {
            set pad($below($ra)) [expr {$lower - $upper}]
        } else {
            set pad($below($rb)) [expr {$upper - $lower}]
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
            set y [expr {$y - 2 * $R(channel_edge) - $ntracks($c) * $R(track_pitch) - $pad($c)}]
        }
        set center($r) [expr {$y - $ext_top($r)}]
        set y [expr {$center($r) - $ext_bottom($r)}]
        set c $below($r)
        set channel_top($c) $y
        set y [expr {$y - 2 * $R(channel_edge) - $ntracks($c) * $R(track_pitch) - $pad($c)}]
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

            # Two stubs of one net that meet a track too close together for
            # two vias share the first via, and metal 1 bridges them
            set near {}
            foreach done [array names via_at $c,$net,*] {
                set other [lindex [split $done ,] 2]
                if {abs($other - $x) < 2 * $R(stub_half) + 28} {set near $other}
            }
            if {$near ne ""} {
                lappend shapes [rect m1 [expr {min($x, $near) - $R(stub_half)}] [expr {$yt - $R(via_reach)}] \
                    [expr {max($x, $near) + $R(stub_half)}] [expr {$yt + $R(via_reach)}]]
                continue
            }
            set via_at($c,$net,$x) 1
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

    # Keep every diffusion within reach of its ring's taps (LU.2, LU.3)
    foreach device $devices {
        set region [expr {[dict get $device model] eq "pfet" ? "pmos" : "nmos"}]
        set bottom $ring_bottom($region)
        set top $ring_top($region)
        set x [dict get $device x]
        set y [dict get $device y]
        set half_x [dict get $device half_w]
        set half_y [expr {[i [dict get $device w]] / 2}]
        set px [expr {max($x - $half_x, min($x + $half_x, ($left + $right) / 2))}]
        set py [expr {max($y - $half_y, min($y + $half_y, ($bottom + $top) / 2))}]
        set reach [expr {min($px - $left, $right - $px, $py - $bottom, $top - $py)}]
        if {$reach > $R(tap_reach)} {
            error "[dict get $device name] lies [format %.2f [expr {$reach / 200.0}]] um from its ring's taps"
        }
    }

    # Join the NMOS ring to the outer ring in metal 1
    set h $R(ring_m1_half)
    lappend shapes [rect m1 [expr {$outer_left - $h}] [expr {$outer_bottom - $h}] \
        [expr {$outer_right + $h}] [expr {$ring_bottom(nmos) + $h}]]
    lappend shapes [rect m1 [expr {$outer_left - $h}] [expr {$outer_bottom - $h}] \
        [expr {$left + $h}] [expr {$ring_top(nmos) + $h}]]
    lappend shapes [rect m1 [expr {$right - $h}] [expr {$outer_bottom - $h}] \
        [expr {$outer_right + $h}] [expr {$ring_top(nmos) + $h}]]

    # Stack the MIMs on MC and tie them to ibias and vss
    set mims {}
    foreach run $runs {
        set r [dict get $run row]
        set c $above($r)
        if {![info exists track_of($c,ibias)]} {
            error "no ibias track above the MIM on [dict get $run first]"
        }
        set yt [expr {$first_track($c) - $track_of($c,ibias) * $R(track_pitch)}]
        lassign [mim_shapes $run $center($r) $yt $left $right $width] more gates
        lappend shapes {*}$more
        lappend mims {*}$gates
    }
    if {[llength $mims]} {
        mim_check $shapes $mims
    }

    # Bring vdd, out and vss out to the edges of the GDS box and label the
    # ports there: in and ibias on their tracks at the west edge, vdd on
    # metal 2 from the PMOS ring and out on metal 3 from CF's plate to the
    # north edge, vss on metal 1 from the outer ring to the south edge
    set edge_north [expr {$outer_top + $margin}]
    set edge_south [expr {$outer_bottom - $margin}]
    set vdd_x [expr {$width / 4}]
    lappend shapes [centered via1 $vdd_x $ring_top(pmos) $R(via1_half) $R(via1_half)]
    lappend shapes [rect m2 [expr {$vdd_x - $R(track_half)}] [expr {$ring_top(pmos) - $R(via1_half) - 14}] \
        [expr {$vdd_x + $R(track_half)}] $edge_north]
    set out_x [expr {$cf_x + ($mim0 + $mim2) / 2}]
    lappend shapes [rect m3 [expr {$out_x - $R(column_half)}] [expr {$cf_y + $mim3 - 20}] \
        [expr {$out_x + $R(column_half)}] $edge_north]
    set vss_x [expr {$width / 2}]
    lappend shapes [rect m1 [expr {$vss_x - $R(track_half)}] $edge_south [expr {$vss_x + $R(track_half)}] $outer_bottom]
    set labels {}
    lappend labels [list in m2 $edge_west [expr {$in_y - $R(track_half)}] \
        [expr {$edge_west + 60}] [expr {$in_y + $R(track_half)}]]
    lappend labels [list out m3 [expr {$out_x - $R(column_half)}] [expr {$edge_north - 60}] \
        [expr {$out_x + $R(column_half)}] $edge_north]
    set ibias_c $pin_channel(ibias)
    set yt [expr {$first_track($ibias_c) - $track_of($ibias_c,ibias) * $R(track_pitch)}]
    lappend labels [list ibias m2 $edge_west [expr {$yt - $R(track_half)}] \
        [expr {$edge_west + 60}] [expr {$yt + $R(track_half)}]]
    lappend labels [list vdd m2 [expr {$vdd_x - $R(track_half)}] [expr {$edge_north - 60}] \
        [expr {$vdd_x + $R(track_half)}] $edge_north]
    lappend labels [list vss m1 [expr {$vss_x - $R(track_half)}] $edge_south \
        [expr {$vss_x + $R(track_half)}] [expr {$edge_south + 60}]]

    # Take Magic's box over every shape and device, and the GDS box past it
    lassign [list $outer_left $outer_bottom $outer_right $outer_top] bx0 by0 bx1 by1
    foreach shape $shapes {
        lassign $shape layer sx0 sy0 sx1 sy1
        if {$sx0 < $bx0} {set bx0 $sx0}
        if {$sy0 < $by0} {set by0 $sy0}
        if {$sx1 > $bx1} {set bx1 $sx1}
        if {$sy1 > $by1} {set by1 $sy1}
    }
    set box [list $bx0 $by0 $bx1 $by1]
    foreach device $devices {
        set x [dict get $device x]
        set y [dict get $device y]
        set outline_w [dict get $device outline_w]
        set box [grow $box [list [expr {$x - $outline_w}] [expr {$y - [dict get $device bottom]}] \
            [expr {$x + $outline_w}] [expr {$y + [dict get $device top]}]]]
    }
    set box [grow $box [list [expr {$cf_x + $cfb0}] [expr {$cf_y + $cfb1}] \
        [expr {$cf_x + $cfb2}] [expr {$cf_y + $cfb3}]]]
    set gds_box [grow $box [list [expr {$outer_left - $margin}] [expr {$outer_bottom - $margin}] \
        [expr {$outer_right + $margin}] [expr {$outer_top + $margin}]]]

    # Keep the bands of rows and channels for the area report
    set bands {}
    for {set r 0} {$r < $nrows} {incr r} {
        lappend bands [list row $kind($r) [expr {$center($r) - $ext_bottom($r)}] [expr {$center($r) + $ext_top($r)}]]
    }
    for {set c 0} {$c < $nchannels} {incr c} {
        lappend bands [list channel [lindex $channel_region($c) 0] \
            [expr {$channel_top($c) - 2 * $R(channel_edge) - $ntracks($c) * $R(track_pitch) - $pad($c)}] $channel_top($c)]
    }

    return [dict create devices $devices cap [list $cf_side $cf_x $cf_y] shapes $shapes tracks $tracks_drawn \
        labels $labels box $box gds_box $gds_box notes $notes bands $bands width $width \
        groups [centroids $devices $centred] \
        rings [dict create pmos [list $left $ring_bottom(pmos) $right $ring_top(pmos)] \
            nmos [list $left $ring_bottom(nmos) $right $ring_top(nmos)] \
            outer [list $outer_left $outer_bottom $outer_right $outer_top]]]
}

# Describe a run of MC units that carry a MIM: row, first unit, the
# centre and half lengths of each unit, and the plate's x range
proc floorplan::mim_run {r units sizes} {
    variable R
    set half_l [expr {[i [dict get $sizes MCM_W]] / 2}]
    set half_w [expr {[i [dict get $sizes MCM_L]] / 2}]
    set cells {}
    foreach unit $units {
        lappend cells [list [dict get $unit name] [dict get $unit cx] \
            [expr {[i [dict get $unit l]] / 2}] [expr {[i [dict get $unit w]] / 2}]]
    }
    set px0 [expr {[lindex $cells 0 1] - $half_l - $R(plate_over_mim)}]
    set px1 [expr {[lindex $cells end 1] + $half_l + $R(plate_over_mim)}]
    return [dict create row $r first [dict get [lindex $units 0] name] cells $cells \
        half_l $half_l half_w $half_w plate [list $px0 $px1] tab_x [expr {$px0 + $R(tab_half)}]]
}

# Shapes of a run's MIMs and their ties, and each MIM with its gate
# The bottom plates share one metal 3 plate, which a tab takes up to the
# ibias track above the row. The top plates meet on a metal 4 strap that
# runs to the metal 1 between the NMOS ring and the outer ring, on the
# nearer side, where a via stack takes it down to vss. The stack stands
# outside the ring so that its metal 3 keeps the MIM spacing.
proc floorplan::mim_shapes {run cy track_y left right width} {
    variable R
    set shapes {}
    set gates {}
    set half_l [dict get $run half_l]
    set half_w [dict get $run half_w]
    foreach cell [dict get $run cells] {
        lassign $cell name cx gate_l gate_w
        set capm [list [expr {$cx - $half_l}] [expr {$cy - $half_w}] [expr {$cx + $half_l}] [expr {$cy + $half_w}]]
        lappend gates [list $name $capm [list [expr {$cx - $gate_l}] [expr {$cy - $gate_w}] \
            [expr {$cx + $gate_l}] [expr {$cy + $gate_w}]]]
        lappend shapes [rect mimcap {*}$capm]
        lappend shapes [rect mimcc [expr {$cx - $half_l + $R(mim_contact_inset)}] [expr {$cy - $R(mim_contact_half)}] \
            [expr {$cx + $half_l - $R(mim_contact_inset)}] [expr {$cy + $R(mim_contact_half)}]]
    }

    # bottom plate and its tab to ibias
    lassign [dict get $run plate] px0 px1
    set top [expr {$cy + $half_w + $R(plate_over_mim)}]
    lappend shapes [rect m3 $px0 [expr {$cy - $half_w - $R(plate_over_mim)}] $px1 $top]
    set tab_x [dict get $run tab_x]
    lappend shapes [rect m3 $px0 $top [expr {$px0 + 2 * $R(tab_half)}] [expr {$track_y + $R(via2_half) + 20}]]
    lappend shapes [centered via2 $tab_x $track_y $R(via2_half) $R(via2_half)]

    # top plates to vss
    set side [expr {($px0 + $px1) / 2 < $width / 2 ? $left - $R(ring_n_to_p) / 2 : $right + $R(ring_n_to_p) / 2}]
    set first_x [expr {[lindex [dict get $run cells] 0 1] - $half_l + $R(mim_contact_inset)}]
    set last_x [expr {[lindex [dict get $run cells] end 1] + $half_l - $R(mim_contact_inset)}]
    lappend shapes [rect m4 [expr {min($side - $R(m4_half), $first_x)}] [expr {$cy - $R(mim_strap_half)}] \
        [expr {max($side + $R(m4_half), $last_x)}] [expr {$cy + $R(mim_strap_half)}]]
    lappend shapes [centered via3 $side $cy 32 32]
    lappend shapes [centered m3 $side $cy $R(m3_pad_half) $R(m3_pad_half)]
    lappend shapes [centered via2 $side $cy $R(via2_half) $R(via2_half)]
    lappend shapes [centered m2 $side $cy $R(m3_pad_half) $R(m3_pad_half)]
    lappend shapes [centered via1 $side $cy $R(via1_half) $R(via1_half)]
    return [list $shapes $gates]
}

# Stop where a MIM breaks a rule that the placement must keep
# Each MIM must lie within its unit's gate, so that it straddles no edge
# of diffusion or poly, and clear of li1 and metal 1 (capm.10). Metal 3
# that is not its own plate keeps 1.34 um from it and 1.2 um from the
# plate, vias 2 keep 0.1 um, and MIMs keep 0.84 um from each other.
proc floorplan::mim_check {shapes mims} {
    variable R
    set metal3 {}
    set low {}
    set vias {}
    foreach shape $shapes {
        switch -- [lindex $shape 0] {
            m3 {lappend metal3 [lrange $shape 1 4]}
            li - m1 - mcon {lappend low [lrange $shape 1 4]}
            via2 {lappend vias [lrange $shape 1 4]}
        }
    }

    foreach mim $mims {
        lassign $mim name capm gate
        lassign $capm c0 c1 c2 c3
        lassign $gate g0 g1 g2 g3
        if {$c0 < $g0 || $c1 < $g1 || $c2 > $g2 || $c3 > $g3} {
            error "the MIM on $name reaches past its gate"
        }
        if {min($c2 - $c0, $c3 - $c1) < 200} {
            error "the MIM on $name is narrower than 1 um"
        }
        foreach box $low {
            lassign $box b0 b1 b2 b3
            if {$b2 > $c0 && $b0 < $c2 && $b3 > $c1 && $b1 < $c3} {
                error "the MIM on $name lies over li1 or metal 1"
            }
        }

        # its plate is the metal 3 under it with all that touches it
        set piece {}
        set index 0
        foreach box $metal3 {
            lassign $box b0 b1 b2 b3
            if {$b0 <= $c0 && $b1 <= $c1 && $b2 >= $c2 && $b3 >= $c3} {lappend piece $index}
            incr index
        }
        if {![llength $piece]} {error "the MIM on $name has no metal 3 plate"}
        set plate [lindex $piece 0]
        for {set k 0} {$k < [llength $piece]} {incr k} {
            lassign [lindex $metal3 [lindex $piece $k]] a0 a1 a2 a3
            set index 0
            foreach box $metal3 {
                lassign $box b0 b1 b2 b3
                if {$b2 >= $a0 && $b0 <= $a2 && $b3 >= $a1 && $b1 <= $a3 && $index ni $piece} {
                    lappend piece $index
                }
                incr index
            }
        }

        # other metal 3 keeps off the MIM and its plate
        lassign [lindex $metal3 $plate] p0 p1 p2 p3
        set index 0
        foreach box $metal3 {
            if {$index ni $piece} {
                if {[distance $capm $box] < $R(mim_to_metal3)} {
                    error "metal 3 at $box is too near the MIM on $name"
                }
                if {[distance [list $p0 $p1 $p2 $p3] $box] < $R(plate_to_metal3)} {
                    error "metal 3 at $box is too near the plate of the MIM on $name"
                }
            }
            incr index
        }
        foreach via $vias {
            if {[distance $capm $via] < 20} {
                error "a via 2 at $via is too near the MIM on $name"
            }
        }
        foreach other $mims {
            lassign $other other_name other_capm
            if {$other_name ne $name && [distance $capm $other_capm] < 168} {
                error "the MIMs on $name and $other_name are closer than 0.84 um"
            }
        }
    }
}

# Gap between two boxes, 0 where they touch or overlap
proc floorplan::distance {a b} {
    lassign $a a0 a1 a2 a3
    lassign $b b0 b1 b2 b3
    set dx [expr {max(0, max($a0, $b0) - min($a2, $b2))}]
    set dy [expr {max(0, max($a1, $b1) - min($a3, $b3))}]
    return [expr {sqrt($dx * $dx + $dy * $dy)}]
}

proc floorplan::overlap {a b} {
    lassign $a a0 a1 a2 a3
    lassign $b b0 b1 b2 b3
    return [expr {min($a2, $b2) > max($a0, $b0) && min($a3, $b3) > max($a1, $b1)}]
}

proc floorplan::inside {a b} {
    lassign $a a0 a1 a2 a3
    lassign $b b0 b1 b2 b3
    return [expr {$a0 >= $b0 && $a1 >= $b1 && $a2 <= $b2 && $a3 <= $b3}]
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

# Split the GDS box into the area of devices, dummies, rings, routing channels and empty space
# Returns a dict of areas in um^2: devices (every device but the dummies,
# with CF), filter and cf (the parts of devices that MC and CF take),
# dummies, rings (everything outside the placed rows and channels: the
# guard rings, their spacing and the hvi margin), channels and empty.
# A device counts by its contacts and gate extent; where two overlap
# within a row, the taller one takes the overlap.
proc floorplan::breakdown {plan} {
    lassign [dict get $plan gds_box] x0 y0 x1 y1
    set width [dict get $plan width]
    set total [expr {($x1 - $x0) * ($y1 - $y0)}]
    set parts [dict create devices 0 filter 0 cf 0 dummies 0 channels 0 empty 0]
    set core 0

    # collect the outline of each device and CF, row by row
    foreach device [dict get $plan devices] {
        set kind device
        if {[dict get $device member] eq "dummy"} {
            set kind dummy
        } elseif {[string match MC_* [dict get $device name]]} {
            set kind filter
        }
        dict lappend outlines [dict get $device y] [list \
            [expr {[dict get $device x] - [dict get $device half_w]}] \
            [expr {[dict get $device x] + [dict get $device half_w]}] \
            [dict get $device top] [dict get $device bottom] $kind]
    }
    lassign [dict get $plan cap] side cf_x cf_y
    lassign [dict get [cap $side] box] b0 b1 b2 b3
    dict lappend outlines $cf_y [list [expr {$cf_x + $b0}] [expr {$cf_x + $b2}] $b3 [expr {-$b1}] cf]

    foreach band [dict get $plan bands] {
        lassign $band what region bottom top
        set area [expr {$width * ($top - $bottom)}]
        incr core $area
        if {$what eq "channel"} {
            dict incr parts channels $area
            continue
        }

        # sweep the row's outlines along x
        set centre {}
        foreach y [dict keys $outlines] {
            if {$y > $bottom && $y < $top} {set centre $y}
        }
        set rects [expr {$centre eq {} ? {} : [dict get $outlines $centre]}]
        set edges [lsort -integer -unique [concat {*}[lmap rect $rects {lrange $rect 0 1}]]]
        set covered 0
        foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
            set up 0
            set down 0
            set kind {}
            set tallest -1
            foreach rect $rects {
                lassign $rect r0 r1 rtop rbottom rkind
                if {$r0 > $a || $r1 < $b} continue
                set up [expr {max($up, $rtop)}]
                set down [expr {max($down, $rbottom)}]
                if {$rtop + $rbottom > $tallest} {
                    set tallest [expr {$rtop + $rbottom}]
                    set kind $rkind
                }
            }
            if {$kind eq {}} continue
            set piece [expr {($b - $a) * ($up + $down)}]
            dict incr parts [dict get {device devices dummy dummies filter filter cf cf} $kind] $piece
            incr covered $piece
        }
        dict incr parts empty [expr {$area - $covered}]
    }
    dict set parts rings [expr {$total - $core}]

    # the filter and CF are devices too
    dict set parts devices [expr {[dict get $parts devices] + [dict get $parts filter] + [dict get $parts cf]}]
    set result [dict create total [expr {$total / 40000.0}]]
    dict for {name value} $parts {
        dict set result $name [expr {$value / 40000.0}]
    }
    return $result
}
