# CSA layout

# Internal units are 5 nm, so every coordinate below is an integer.
proc i {um} {return [expr {int(round($um * 200.0))}]}
proc um {n} {return [format %.3f [expr {$n / 200.0}]]}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values ${x0}i ${y0}i ${x1}i ${y1}i
    paint $layer
}

proc centered {layer x y half_w half_h} {
    rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] \
        [expr {$x + $half_w}] [expr {$y + $half_h}]
}

proc note {text} {puts "layout: $text"}

# Set drawing rules and pitches
array set R [list \
    stub_half     [i 0.13] \
    via1_half     [i 0.13] \
    via_reach     [i 0.18] \
    track_half    [i 0.15] \
    track_pitch   [i 0.50] \
    track_end     [i 0.20] \
    track_gap     [i 0.30] \
    channel_edge  [i 0.30] \
    via2_half     [i 0.14] \
    column_half   [i 0.20] \
    column_pitch  [i 0.80] \
    column_step   [i 0.05] \
    group_gap     [i 0.50] \
    contact_edge  [i 0.145] \
    ring_tap_half [i 0.145] \
    ring_cut_half [i 0.085] \
    ring_corner   [i 0.30] \
    ring_li_half  [i 0.165] \
    ring_m1_half  [i 0.16] \
    ring_inset_x  [i 0.75] \
    ring_n_to_p   [i 1.10] \
    ring_p_to_p   [i 0.75] \
    nwell_over_tap [i 0.34] \
    mim_keepout   [i 1.40] \
    m3_pad_half   [i 0.25] \
    m4_half       [i 0.25] \
    m4_strip_half [i 0.15] \
    plate_via     [i 0.30] \
    cf_gap        [i 0.50] \
]

# Read the sizes
set here [file dirname [file normalize [info script]]]
set sizes [interp create]
if {[catch {$sizes eval [list source [file join $here params.tcl]]} err]} {
    puts stderr "layout.tcl: params.tcl: $err"
    exit 1
}
proc size {name} {
    global sizes
    return [expr {double([$sizes eval [list set $name]])}]
}
proc setting {name choices} {
    global sizes
    set value [$sizes eval [list set $name]]
    if {$value ni $choices} {error "$name is $value, not one of $choices"}
    return $value
}

# Measure a cell's box and the box of each of its layers
proc measure {cell types} {
    global top
    load $cell
    select top cell
    set cellbox [box values]
    set measured [list $cellbox]
    foreach type $types {
        select clear
        box values {*}$cellbox
        select area $type
        lappend measured [select bbox]
    }
    select clear
    load $top
    return $measured
}

# Generate a device and measure its terminals
proc device_cell {model w l nf gateside} {
    global cellinfo R
    set key [list $model $w $l $nf $gateside]
    if {[info exists cellinfo($key)]} {return $cellinfo($key)}
    set params [list w $w l $l nf $nf m 1 guard 0 \
        topc [expr {$gateside eq "up"}] botc [expr {$gateside eq "down"}] \
        diffcov 100 polycov 100 viasrc 100 viadrn 100 viagate 100]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$params]
    if {[string match nfet* $model]} {
        set gatetype mvnfet
        set conttype mvndc
    } else {
        set gatetype mvpfet
        set conttype mvpdc
    }
    lassign [measure $cell [list $gatetype pc $conttype]] cellbox gate pad cont
    lassign $gate gx0 gy0 gx1 gy1
    set cx [expr {($gx0 + $gx1) / 2}]
    set cy [expr {($gy0 + $gy1) / 2}]
    set pitch [expr {([lindex $cont 2] - [lindex $cont 0] - [i 0.17]) / $nf}]
    set info [dict create cell $cell cx $cx cy $cy nf $nf pitch $pitch \
        half_w [expr {$nf * $pitch / 2 + $R(contact_edge)}] \
        half_diff [expr {($gy1 - $gy0) / 2}] \
        pad_y [expr {([lindex $pad 1] + [lindex $pad 3]) / 2 - $cy}] \
        top [expr {[lindex $cellbox 3] - $cy}] \
        bottom [expr {$cy - [lindex $cellbox 1]}]]
    set cellinfo($key) $info
    return $info
}

# Describe one generated device
proc unit {name model w l nf gateside contacts gate} {
    return [dict create name $name model $model w $w l $l nf $nf \
        gateside $gateside contacts $contacts gate $gate]
}

# List the nets of a multi-finger device's contacts
proc alternate {first second count} {
    set nets {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend nets [expr {$k % 2 ? $second : $first}]
    }
    return $nets
}

# List a series chain of single-finger devices
proc chain {prefix letters model w l gateside from to gate nodes} {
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

# Describe the rows and build them
proc run {} {
    global R top
    set top csa
    load $top

    set nfet nfet_g5v0d10v5
    set pfet pfet_g5v0d10v5
    foreach name {M1_W M1_L M1_NF M2_W M2_L M2_NF M3_W M3_L M3_M M4_W M4_L M4_M
                  M5_W M5_L MB1_W MB1_L MB2_W MB2_L MB3_W MB3_L MB4_W MB4_L
                  MB5_W MB5_L MB6_W MB6_L MB7_W MB7_L MB8_W MB8_L MIR_W MIR_L
                  MF_W MF_L MFR_W MFR_L CF_SIDE DN1_W DN1_L DP_W DP_L DN_W DN_L
                  MC_W MC_L MC_M} {
        set $name [size $name]
    }
    # Refuse a side of CF off the kit's 5 nm grid: the MIM generator then
    # may draw a top plate contact too narrow for its cut
    if {abs([i $CF_SIDE] - $CF_SIDE * 200.0) > 1e-6} {
        error "CF_SIDE is $CF_SIDE um, off the 5 nm grid of the kit"
    }
    set M1_NF [expr {int($M1_NF)}]
    set M2_NF [expr {int($M2_NF)}]
    set M3_M [expr {int($M3_M)}]
    set M4_M [expr {int($M4_M)}]
    set MC_M [expr {int($MC_M)}]
    set MC_PLACE [setting MC_PLACE {row sink}]
    set letters {A B C D E F G H I J}

    # List the rows, top to bottom, PMOS rows first
    set m3units {}
    for {set k 0} {$k < $M3_M} {incr k} {
        lappend m3units [unit M3_[expr {$k + 1}] $nfet $M3_W $M3_L 1 up \
            [expr {$k % 2 ? {vss x} : {x vss}}] ibias]
    }

    set m4units {}
    for {set k 0} {$k < $M4_M} {incr k} {
        lappend m4units [unit M4_[expr {$k + 1}] $pfet $M4_W $M4_L 1 up \
            [expr {$k % 2 ? {vdd y} : {y vdd}}] vbp]
    }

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
        [concat [list pmos \
            [unit MIR $pfet $MIR_W $MIR_L 1 down {vrep vdd} vrep] \
            [unit M1 $pfet [expr {$M1_W / $M1_NF}] $M1_L $M1_NF down \
                [alternate vdd x $M1_NF] in] \
            [unit MFR $pfet $MFR_W $MFR_L 1 down {vrep vgf} vgf] \
            [unit MF $pfet $MF_W $MF_L 1 up {in out} vgf] \
            CF \
            [unit M5 $pfet $M5_W $M5_L 1 up {out y} vcp]] \
            $m4units [list \
            [unit MB3 $pfet $MB3_W $MB3_L 1 down {vbp vdd} vbp] \
            [unit MB4 $pfet $MB4_W $MB4_L 1 down {vdd vcn} vbp] \
            [unit MB7 $pfet $MB7_W $MB7_L 1 down {vdd vcp} vcp]]] \
        [concat [list pmos] \
            [chain MD3 [lreverse $letters] $pfet $DP_W $DP_L up vd3 vdd vd1 \
                {d3i d3h d3g d3f d3e d3d d3c d3b d3a}] \
            $md2units] \
        [concat [list nmos \
            [unit M2 $nfet [expr {$M2_W / $M2_NF}] $M2_L $M2_NF down \
                [alternate out x $M2_NF] vcn] \
            [unit MB5 $nfet $MB5_W $MB5_L 1 down {vcn vss} vcn]] \
            [chain MD5 $letters $nfet $DN_W $DN_L down vgf vss vd3 \
                {d5a d5b d5c d5d d5e d5f d5g d5h d5i}] \
            [list [unit MD4 $nfet $DN_W $DN_L 1 down {vss vd3} vd3]]] \
        [concat [list nmos] $m3units [list \
            [unit MB1 $nfet $MB1_W $MB1_L 1 up {vss ibias} ibias] \
            [unit MB2 $nfet $MB2_W $MB2_L 1 up {vbp vss} ibias] \
            [unit MB6 $nfet $MB6_W $MB6_L 1 up {vss vcp} ibias] \
            [unit MB8 $nfet $MB8_W $MB8_L 1 up {vrep vss} ibias]] \
            [expr {$MC_PLACE eq "sink" ? $mcunits : {}}]] \
        [concat [list nmos] \
            [chain MD1 $letters $nfet $DN1_W $DN1_L up vd1 vss ibias \
                {d1a d1b d1c d1d d1e d1f d1g d1h d1i}]] \
    ]

    # Give MC a row of its own unless it sits in the sink row or is left out
    if {$MC_PLACE eq "row" && $MC_M > 0} {
        lappend rows [concat [list nmos] $mcunits]
    }
    return [build $rows $CF_SIDE]
}

# Generate CF and measure its plates
proc cap_cell {side} {
    # A narrow top plate contact on the west side keeps little metal 4 over
    # the bottom plate, which Magic extracts as in-to-out coupling.
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $side l $side ccov +1]
    lassign [measure $cell {mimcap mimcc}] cellbox mim plate
    return [dict create cell $cell box $cellbox mim $mim plate $plate]
}

# Check whether two devices can share a contact
proc mergeable {a b} {
    foreach key {model w l gateside} {
        if {[dict get $a $key] ne [dict get $b $key]} {return 0}
    }
    return [expr {[lindex [dict get $a contacts] end] eq [lindex [dict get $b contacts] 0]}]
}

proc median {values} {
    set sorted [lsort -integer $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

proc spans_overlap {a0 a1 b0 b1} {
    return [expr {$a0 <= $b1 && $b0 <= $a1}]
}

proc build {rows cf_side} {
    global R top

    set cf [cap_cell $cf_side]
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
            set info [device_cell [dict get $item model] [dict get $item w] \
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
                set cont_y [expr {-$half_diff + [i 0.1]}]
            } else {
                set gate_dir down
                set cont_dir up
                set cont_y [expr {$half_diff - [i 0.1]}]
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
        [list [expr {$cf_in_x - $R(m3_pad_half) - [i 0.3] - $R(column_half)}] \
              [expr {$cf_in_x + $R(m3_pad_half) + [i 0.3] + $R(column_half)}] \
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
                note "net $net has a single terminal in channel $c"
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
                        abs($x1 - $x2) < 2 * $R(stub_half) + [i 0.14]} {
                    error "stubs of $n1 and $n2 collide in channel $c"
                }
            }
        }
    }

    # Stack rows and channels from the top down
    set ring_clear [i 0.36]
    set y 0
    for {set r 0} {$r < $nrows} {incr r} {
        if {$region_first($r)} {
            if {$r > 0} {
                set ring_bottom($kind([expr {$r - 1}])) [expr {$y - $ring_clear}]
                set y [expr {$y - 2 * $ring_clear - $R(ring_n_to_p)}]
            }
            set ring_top($kind($r)) [expr {$y + $ring_clear}]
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
    set ring_bottom($kind([expr {$nrows - 1}])) [expr {$y - $ring_clear}]
    for {set c 0} {$c < $nchannels} {incr c} {
        set first_track($c) [expr {$channel_top($c) - $R(channel_edge) - $R(track_pitch) / 2}]
    }
    proc track_y {c net} {
        upvar first_track first_track track_of track_of R R
        return [expr {$first_track($c) - $track_of($c,$net) * $R(track_pitch)}]
    }

    # Place the devices
    for {set r 0} {$r < $nrows} {incr r} {
        foreach item $placed($r) {
            set info [dict get $item info]
            box values 0 0 0 0
            getcell [dict get $info cell] child [dict get $info cx]i [dict get $info cy]i \
                parent [dict get $item cx]i $center($r)i
            identify [dict get $item name]
        }
    }
    set cf_y $center($cfrow)
    box values 0 0 0 0
    getcell [dict get $cf cell] child 0i 0i parent ${cf_x}i ${cf_y}i
    identify CF

    # Draw stubs, vias and tracks
    for {set c 0} {$c < $nchannels} {incr c} {
        lassign $channel_region($c) ckind cplace
        set pnet $power($ckind)
        foreach stub $stubs($c) {
            lassign $stub net x side r ystart
            set y0 [expr {$center($r) + $ystart}]
            if {$net eq $pnet && $cplace ne "middle"} {
                set y1 [expr {$cplace eq "top" ? $ring_top($ckind) : $ring_bottom($ckind)}]
                rect m1 [expr {$x - $R(stub_half)}] $y0 [expr {$x + $R(stub_half)}] $y1
                continue
            }
            if {![info exists track_of($c,$net)]} continue
            set yt [track_y $c $net]
            set y1 [expr {$side eq "above" ? $yt - $R(via_reach) : $yt + $R(via_reach)}]
            rect m1 [expr {$x - $R(stub_half)}] $y0 [expr {$x + $R(stub_half)}] $y1
            centered via1 $x $yt $R(via1_half) $R(via1_half)
        }
        foreach key [array names span $c,*] {
            set net [lindex [split $key ,] 1]
            lassign $span($key) x0 x1
            set yt [track_y $c $net]
            rect m2 $x0 [expr {$yt - $R(track_half)}] $x1 [expr {$yt + $R(track_half)}]
            if {[info exists ring_side($key)]} {
                centered via1 $ring_side($key) $yt $R(via1_half) $R(via1_half)
            }
        }
    }

    # Draw the metal 3 columns
    dict for {net col} $columns {
        lassign $col x a b
        set ys {}
        for {set c 0} {$c < $nchannels} {incr c} {
            if {[info exists track_of($c,$net)]} {
                set yt [track_y $c $net]
                lappend ys $yt
                centered via2 $x $yt $R(via2_half) $R(via2_half)
            }
        }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - $R(via2_half) - [i 0.06]}]
        if {$net eq "out"} {
            set y1 [expr {$cf_y + $cfb1 + [i 0.3]}]
        } else {
            set y1 [expr {[tcl::mathfunc::max {*}$ys] + $R(via2_half) + [i 0.06]}]
        }
        rect m3 [expr {$x - $R(column_half)}] $y0 [expr {$x + $R(column_half)}] $y1
    }

    # Tie the top plate of CF to the in track
    # The metal 4 enters the plate contact at its top end, away from the out
    # ties at mid-height, because Magic counts all metal 4 over the bottom
    # plate as coupling from in to out.
    lassign [dict get $cf plate] p0 p1 p2 p3
    set in_y [track_y $in_channel in]
    set strip_top [expr {$cf_y + $p3 + [i 0.005]}]
    set strip_bottom [expr {$strip_top - 2 * $R(m4_strip_half)}]
    centered via2 $cf_in_x $in_y $R(via2_half) $R(via2_half)
    centered m3 $cf_in_x $in_y $R(m3_pad_half) $R(m3_pad_half)
    centered via3 $cf_in_x $in_y [i 0.16] [i 0.16]
    centered m4 $cf_in_x $in_y $R(m4_half) $R(m4_half)
    rect m4 [expr {$cf_in_x - $R(m4_strip_half)}] $in_y \
        [expr {$cf_in_x + $R(m4_strip_half)}] $strip_top
    rect m4 [expr {$cf_in_x - $R(m4_strip_half)}] $strip_bottom \
        [expr {$cf_x + $p0 + [i 0.2]}] $strip_top

    # Tie the out contacts beside CF to its bottom plate through metal 2
    foreach x $local_out {
        if {$x < $cf_x} {
            set via_x [expr {$cf_x + $cfb0 - $R(plate_via)}]
            set edge [expr {$cf_x + $cfb0}]
        } else {
            set via_x [expr {$cf_x + $cfb2 + $R(plate_via)}]
            set edge [expr {$cf_x + $cfb2}]
        }
        centered m1 $x $cf_y $R(stub_half) [expr {$R(via1_half) + [i 0.03]}]
        centered via1 $x $cf_y $R(via1_half) $R(via1_half)
        rect m2 [expr {min($x, $via_x) - $R(track_end)}] [expr {$cf_y - $R(track_half)}] \
            [expr {max($x, $via_x) + $R(track_end)}] [expr {$cf_y + $R(track_half)}]
        centered via2 $via_x $cf_y $R(via2_half) $R(via2_half)
        rect m3 [expr {$via_x + ($x < $cf_x ? -1 : 1) * $R(track_end)}] [expr {$cf_y - [i 0.3]}] \
            [expr {$edge + ($x < $cf_x ? 1 : -1) * [i 0.3]}] [expr {$cf_y + [i 0.3]}]
    }

    # Draw the guard rings
    set left $ring_left
    set right $ring_right
    ring $left $ring_bottom(pmos) $right $ring_top(pmos) mvnsd mvnsc
    ring $left $ring_bottom(nmos) $right $ring_top(nmos) mvpsd mvpsc
    set outer_left [expr {$left - $R(ring_n_to_p)}]
    set outer_right [expr {$right + $R(ring_n_to_p)}]
    set outer_top [expr {$ring_top(pmos) + $R(ring_n_to_p)}]
    set outer_bottom [expr {$ring_bottom(nmos) - $R(ring_p_to_p)}]
    ring $outer_left $outer_bottom $outer_right $outer_top mvpsd mvpsc
    set nwell_margin [expr {$R(ring_tap_half) + $R(nwell_over_tap)}]
    rect nwell [expr {$left - $nwell_margin}] [expr {$ring_bottom(pmos) - $nwell_margin}] \
        [expr {$right + $nwell_margin}] [expr {$ring_top(pmos) + $nwell_margin}]

    # Join the NMOS ring to the outer ring in metal 1
    set h $R(ring_m1_half)
    rect m1 [expr {$outer_left - $h}] [expr {$outer_bottom - $h}] \
        [expr {$outer_right + $h}] [expr {$ring_bottom(nmos) + $h}]
    rect m1 [expr {$outer_left - $h}] [expr {$outer_bottom - $h}] \
        [expr {$left + $h}] [expr {$ring_top(nmos) + $h}]
    rect m1 [expr {$right - $h}] [expr {$outer_bottom - $h}] \
        [expr {$outer_right + $h}] [expr {$ring_top(nmos) + $h}]

    # Label the ports
    set ports {}
    lassign $span($in_channel,in) x0 x1
    lappend ports [list in m2 $x0 [expr {$in_y - $R(track_half)}] \
        [expr {$x0 + [i 0.3]}] [expr {$in_y + $R(track_half)}]]
    set out_x [lindex [dict get $columns out] 0]
    set out_y [expr {$cf_y + $cfb1 - [i 0.5]}]
    lappend ports [list out m3 [expr {$out_x - $R(column_half)}] [expr {$out_y - [i 0.3]}] \
        [expr {$out_x + $R(column_half)}] $out_y]
    set ibias_key [lindex [lsort [array names span *,ibias]] 0]
    set ibias_c [lindex [split $ibias_key ,] 0]
    lassign $span($ibias_key) x0 x1
    set yt [track_y $ibias_c ibias]
    lappend ports [list ibias m2 $x0 [expr {$yt - $R(track_half)}] \
        [expr {$x0 + [i 0.3]}] [expr {$yt + $R(track_half)}]]
    lappend ports [list vdd m1 [expr {$width / 2}] [expr {$ring_top(pmos) - $h}] \
        [expr {$width / 2 + [i 0.3]}] [expr {$ring_top(pmos) + $h}]]
    lappend ports [list vss m1 [expr {$width / 2}] [expr {$outer_bottom - $h}] \
        [expr {$width / 2 + [i 0.3]}] [expr {$outer_bottom + $h}]]
    set index 1
    foreach port $ports {
        lassign $port name layer x0 y0 x1 y1
        box values ${x0}i ${y0}i ${x1}i ${y1}i
        label $name c $layer
        port make $index
        incr index
    }
    return [list $outer_left $outer_bottom $outer_right $outer_top]
}

# Draw a guard ring on its centre line
# The tap contacts stop short of the corners, where the tap could not
# overlap them by 0.12 um in either direction.
proc ring {x0 y0 x1 y1 tap contact} {
    global R
    foreach {layer half} [list $tap $R(ring_tap_half) $contact $R(ring_cut_half) \
                              li $R(ring_li_half) mcon $R(ring_cut_half) m1 $R(ring_m1_half)] {
        set end [expr {$layer eq $contact ? -$R(ring_corner) : $half}]
        rect $layer [expr {$x0 - $end}] [expr {$y0 - $half}] [expr {$x1 + $end}] [expr {$y0 + $half}]
        rect $layer [expr {$x0 - $end}] [expr {$y1 - $half}] [expr {$x1 + $end}] [expr {$y1 + $half}]
        rect $layer [expr {$x0 - $half}] [expr {$y0 - $end}] [expr {$x0 + $half}] [expr {$y1 + $end}]
        rect $layer [expr {$x1 - $half}] [expr {$y0 - $end}] [expr {$x1 + $half}] [expr {$y1 + $end}]
    }
}

# Build, write the GDS and report the size
if {[catch {
    set box [run]
    select top cell
    lassign [box values] x0 y0 x1 y1
    gds write csa
    set w [expr {($x1 - $x0) / 200.0}]
    set h [expr {($y1 - $y0) / 200.0}]
    puts [format "csa bbox_um = %.3f %.3f %.3f %.3f" [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] \
        [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
    puts [format "csa size_um = %.3f x %.3f" $w $h]
    puts [format "csa area_um2 = %.1f" [expr {$w * $h}]]
} err]} {
    puts stderr "layout.tcl: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
