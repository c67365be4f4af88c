# Branch current tests

set paramsAnchor "# ---- derived sizes below; fault patches add their overrides on the line after this one ----"

# Line number of the one anchor line of a params.tcl
proc params_anchor {file} {
    set found {}
    set number 0
    foreach line [split [read_text $file] \n] {
        incr number
        if {$line eq $::paramsAnchor} {
            lappend found $number
        }
    }
    if {[llength $found] != 1} {
        error "$file has [llength $found] anchor lines, not one"
    }
    return [lindex $found 0]
}

# formula currents and the device whose drain current holds each
set currentDevices {
    I1 {xm1 pfet}
    I3 {xm3 nfet}
    I4 {xm4 pfet}
    IB2 {xmb2 nfet}
    IB4 {xmb4 pfet}
    IB6 {xmb6 nfet}
    IMIR {xmir pfet}
    ID1 {xmd1a nfet}
    ID3 {xmd3a pfet}
    ID5 {xmd5a nfet}
}

# Write the operating-point deck of a netlist into FOLDER
proc currents_deck {folder netlist} {
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\n"
    set lines [list "* CSA operating point for the formula currents" \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include [file normalize $netlist]" \
        ".temp 27" \
        "vsup vdd 0 dc 3.3" \
        "iref vdd ibias dc 1u" \
        "cin in 0 100f" \
        "cout out 0 50f" \
        "xdut in out ibias vdd 0 csa" \
        ".control" \
        "set num_threads=1" \
        "op"]
    foreach {name device} $::currentDevices {
        lassign $device instance type
        set vector "@m.xdut.$instance.msky130_fd_pr__${type}_g5v0d10v5\[id\]"
        lappend lines "let op_[string tolower $name] = $vector * 1e6" "print op_[string tolower $name]"
    }
    lappend lines "let op_idd = -i(vsup) * 1e6" "print op_idd" ".endc" ".end"
    set deck [file join $folder op.spice]
    write_text $deck [join $lines \n]\n
    return $deck
}

# Netlist a copy with MB1_L = M3_L = LENGTH and return the copy's folder
proc currents_copy {length} {
    set copy [project_copy currents/L$length]
    set params $copy/design/csa/params.tcl
    set_param $params MB1_L $length
    set_param $params M3_L $length
    puts "  make -C build/tests/currents/L$length netlist"
    exec make -C $copy netlist 2>@1
    return $copy
}

# Run the operating point of NETLIST beside the formulas of PARAMS and
# return a dict of each current: formula, op and deviation
proc currents_op {label params netlist folder} {
    set run [run_deck [currents_deck $folder $netlist] {}]
    if {[dict get $run status] != 0 || [dict get $run errors] > 0} {
        error "ngspice failed $label (exit [dict get $run status], [dict get $run errors] errors)"
    }

    # compare each formula current with the operating point
    set formulas [csa_params $params]
    set rows {}
    foreach name [concat [dict keys $::currentDevices] IDD] {
        set key op_[string tolower $name]
        if {![dict exists $run figures $key]} {
            error "no $key in the output $label"
        }
        set op [dict get $run figures $key]
        set formula [dict get $formulas $name]
        set deviation [expr {($op - $formula) / $formula}]
        puts [format "    %s  %-4s formula %9.4g uA  op %9.4g uA  %+6.1f%%" \
            $label $name $formula $op [expr {100 * $deviation}]]
        dict set rows $name [list $formula $op $deviation]
    }
    return $rows
}

# List every current of ROWS that misses its formula by more than 10%
proc current_misses {rows} {
    set misses {}
    dict for {name row} $rows {
        lassign $row formula op deviation
        if {abs($deviation) > 0.10} {
            lappend misses [format "%s %.4g uA against %.4g uA (%+.1f%%)" $name $op $formula [expr {100 * $deviation}]]
        }
    }
    return $misses
}

proc expect_currents {length} {
    set copy [currents_copy $length]
    set rows [currents_op "at L = $length um" $copy/design/csa/params.tcl \
        $copy/build/netlist/csa.spice $copy/run]
    set misses [current_misses $rows]
    expect {![llength $misses]} "at L = $length um: [join $misses {, }]"
}

case currents_op_at_1um {
    expect_currents 1
}

case currents_op_at_2um {
    expect_currents 2
}

case currents_op_at_4um {
    expect_currents 4
}

case currents_op_at_8um {
    expect_currents 8
}

case currents_judge_limits {
    # deviations just inside and just past 10% in both directions
    foreach {op missed} {1.0999 0  1.1001 1  0.9001 0  0.8999 1} {
        set rows [dict create I1 [list 1.0 $op [expr {($op - 1.0) / 1.0}]]]
        set found [llength [current_misses $rows]]
        puts "    op $op uA against 1 uA: [expr {$found ? {missed} : {held}}]"
        expect {$found == $missed} "op $op uA against 1 uA gave $found misses, expected $missed"
    }

    # one miss among held currents, in both orders
    set rows [dict create I1 {1.0 1.2 0.2} I3 {1.0 1.0 0.0}]
    expect {[llength [current_misses $rows]] == 1} "a miss after a held current was not found"
    set rows [dict create I3 {1.0 1.0 0.0} I1 {1.0 1.2 0.2}]
    expect {[llength [current_misses $rows]] == 1} "a miss before a held current was not found"
}

case currents_op_fails_on_a_broken_netlist {
    set copy [currents_copy 4]
    set params $copy/design/csa/params.tcl
    set netlist $copy/build/netlist/csa.spice

    # drop M4 from the netlist, and give no netlist at all
    set kept {}
    set skip 0
    foreach line [split [read_text $netlist] \n] {
        if {[string match -nocase "XM4 *" $line]} {
            set skip 1
            continue
        }
        if {$skip && [string index $line 0] eq "+"} continue
        set skip 0
        lappend kept $line
    }
    write_text $copy/broken/csa.spice [join $kept \n]
    foreach {name file} [list without_m4 $copy/broken/csa.spice missing $copy/broken/none.spice] {
        set failed [catch {currents_op "($name)" $params $file $copy/run_$name} message]
        puts "  netlist $name: [expr {$failed ? $message : {accepted}}]"
        expect {$failed} "the operating point passed with the netlist $name"
    }
}

case currents_follow_the_reference_length {
    set names {I1 I3 I4 IB2 IB4 IB6 IMIR ID1 ID3 ID5 IDD}
    set copy [project_copy currents/reference]
    set params $copy/design/csa/params.tcl
    set before [csa_params $params]

    # check the mirrors on ibias take MB1's length
    puts "  MB1_L from 4 to 8 alone"
    set_param $params MB1_L 8.0
    set after [csa_params $params]
    foreach name {MB2_L MB6_L DN1_L MB8_L} {
        expect {[dict get $after $name] == 8.0} "$name is [dict get $after $name] with MB1_L 8"
    }
    expect {abs([mb8_current $after] - [dict get $after IMIR]) < 1e-9} "MB8 does not sink IMIR with MB1_L 8"

    # check every current but the sink's own stays
    foreach name {I4 IB2 IB4 IB6 ID1 ID3 ID5} {
        set old [dict get $before $name]
        set new [dict get $after $name]
        puts "    $name $old -> $new uA"
        expect {abs($new - $old) < 1e-9 * $old} "$name moved from $old to $new uA with MB1_L alone"
    }

    # M3 is a size of its own, so I3 follows its W/L against MB1's
    set ratio [expr {[dict get $after I3] / [dict get $before I3]}]
    puts "    I3 [dict get $before I3] -> [dict get $after I3] uA with M3_L at 4 um"
    expect {abs($ratio - 2.0) < 1e-9} "I3 moved by $ratio, not 2, with MB1_L doubled and M3_L kept"

    # check no current moves once M3_L follows as the sizer sets it
    puts "  M3_L from 4 to 8 with MB1_L"
    set_param $params M3_L 8.0
    set after [csa_params $params]
    foreach name $names {
        set old [dict get $before $name]
        set new [dict get $after $name]
        puts "    $name $old -> $new uA"
        expect {abs($new - $old) < 1e-9 * $old} "$name moved from $old to $new uA with MB1_L = M3_L = 8"
    }
}

case currents_params_anchor {
    set line [params_anchor design/csa/params.tcl]
    puts "  anchor of params.tcl at line $line"
    expect {[lindex [split [read_text design/csa/params.tcl] \n] $line-1] eq $::paramsAnchor} \
        "line $line of params.tcl is not the anchor"

    # derive nothing above the anchor
    set above [join [lrange [split [read_text design/csa/params.tcl] \n] 0 $line-1] \n]
    foreach name {MB2_L MB6_L DN1_L MB8_L MFR_W MIR_W I1 I3 I4 IB2 IB4 IB6 IMIR ID1 IDD} {
        expect {![regexp -line "^set $name " $above]} "$name is set above the anchor"
    }

    # fail a missing, doubled or garbled anchor and a missing file
    set text [read_text design/csa/params.tcl]
    set folder build/tests/currents/anchor
    set cases [list \
        missing [string map [list $::paramsAnchor\n {}] $text] \
        twice [string map [list $::paramsAnchor $::paramsAnchor\n$::paramsAnchor] $text] \
        garbled [string map [list $::paramsAnchor [string range $::paramsAnchor 0 end-1]] $text] \
        indented [string map [list $::paramsAnchor " $::paramsAnchor"] $text]]
    foreach {name copy} $cases {
        set file [file join $folder $name.tcl]
        write_text $file $copy
        set failed [catch {params_anchor $file} message]
        puts "  $name anchor: [expr {$failed ? $message : {accepted}}]"
        expect {$failed} "params_anchor accepted a params.tcl with its anchor $name"
    }
    set failed [catch {params_anchor [file join $folder none.tcl]}]
    expect {$failed} "params_anchor accepted a missing file"
}

# Copy params.tcl with every size changed and two more size lines
proc resized_params {file} {
    set anchor [params_anchor design/csa/params.tcl]
    set lines {}
    set number 0
    foreach line [split [read_text design/csa/params.tcl] \n] {
        incr number
        if {$number < $anchor && [regexp {^set (\w+) ([0-9.]+)$} $line -> name value]} {
            set line "set $name [expr {[string is integer $value] ? $value + 1 : $value * 1.5}]"
        }
        lappend lines $line
        if {[string match "set M1_NF *" $line]} {
            lappend lines "set SPARE_W 1.0" "set SPARE_L 2.0"
        }
    }
    write_text $file [join $lines \n]
}

# Run a patch tool in FOLDER: 1 if it applies
proc patch_applies {folder args} {
    set run [run_command sh -c "cd [file normalize $folder] && [join $args { }]"]
    return [expr {[dict get $run status] == 0}]
}

case currents_fault_patches_apply {
    # each fault: the size it overrides, by what, a derived size that must
    # follow and by how much, to within a tolerance (CF's side is rounded
    # to the kit's grid, which moves its area by up to 0.3%)
    set overrides {
        cf_doubled {CF_SIDE {round($CF_SIDE * sqrt(2.0) * 100.0) / 100.0} {$CF_SIDE ** 2} 2.0 0.005}
        input_length_x4 {M1_L {$M1_L * 4} {$MIR_L} 4.0 1e-9}
        bias_mirror_halved {M3_W {$M3_W / 2.0} {$I3} 0.5 1e-9}
    }
    set anchor [params_anchor design/csa/params.tcl]
    set derived [lrange [split [read_text design/csa/params.tcl] \n] $anchor-1 end]

    dict for {fault override} $overrides {
        set patch [file normalize tests/faults/$fault.patch]
        set text [read_text $patch]

        # check the header and that only the anchor and derived lines are context
        expect {[regexp -nocase deliberate [join [lrange [split $text \n] 0 9] \n]]} \
            "$fault.patch does not say in its first lines that it is a deliberate test bug"
        set body [string range $text [string first "\n--- " $text] end]
        set added {}
        set hunk [lrange [split $body \n] 3 end-1]
        expect {[string match "@@ *" [lindex $hunk 0]]} "$fault.patch has no hunk after its header"
        foreach line [lrange $hunk 1 end] {
            set mark [string index $line 0]
            set rest [string range $line 1 end]
            expect {$mark in {" " "+"}} "$fault.patch removes or garbles a line: $line"
            if {$mark eq "+"} {
                lappend added $rest
            } else {
                expect {$rest in $derived} "$fault.patch has context outside the derived sizes: $rest"
            }
        }
        lassign $override name expression follower ratio tolerance
        expect {$added eq [list "set $name \[expr {$expression}\]"]} "$fault.patch adds $added"

        # dry runs on the committed sizes, on other sizes and on a copy without the anchor
        foreach copy {committed resized unanchored} {
            set folder build/tests/currents/faults/$fault/$copy
            file delete -force $folder
            set params $folder/design/csa/params.tcl
            switch $copy {
                committed {write_text $params [read_text design/csa/params.tcl]}
                resized {resized_params $params}
                unanchored {write_text $params [string map [list $::paramsAnchor\n {}] [read_text design/csa/params.tcl]]}
            }
            set gnu [patch_applies $folder patch -p1 --batch --forward --dry-run -i $patch]
            set git [patch_applies $folder git apply --check $patch]
            puts "  $fault on the $copy sizes: patch [expr {$gnu ? {applies} : {fails}}], git apply [expr {$git ? {applies} : {fails}}]"
            if {$copy eq "unanchored"} {
                expect {!$gnu && !$git} "$fault.patch applies to a params.tcl without the anchor"
                continue
            }
            expect {$gnu && $git} "$fault.patch does not apply to the $copy sizes"

            # apply it as signoff does and check the derived sizes follow
            set before [csa_params $params]
            expect {[patch_applies $folder patch -p1 --batch --forward -i $patch]} "$fault.patch failed on the $copy sizes"
            set after [csa_params $params]
            set expected [expr [string map [list \$$name [dict get $before $name]] $expression]]
            expect {abs([dict get $after $name] - $expected) < 1e-9} \
                "$name is [dict get $after $name] after $fault.patch, expected $expected"
            set line [params_anchor $params]
            expect {[lindex [split [read_text $params] \n] $line] eq [lindex $added 0]} \
                "$fault.patch did not put its override on the line after the anchor"
            set moved [expr {[dict with after {expr $follower}] / [dict with before {expr $follower}]}]
            puts "    $name [dict get $before $name] -> [dict get $after $name], $follower by $moved"
            expect {abs($moved / $ratio - 1.0) < $tolerance} "$follower moved by $moved after $fault.patch, not $ratio"
        }
    }
}
