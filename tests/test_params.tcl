# Size store tests

# Copy the sources that make needs into a fresh folder under build/tests
proc project_copy {name} {
    set copy [file join [pwd] build tests $name]
    file delete -force $copy
    file mkdir $copy
    foreach item {Makefile design benches} {
        file copy $item $copy
    }
    return $copy
}

# Replace one `set NAME VALUE` line of a params.tcl
proc set_param {file name value} {
    set text [read_text $file]
    set count [regsub -line "^set $name \[^\n\]*$" $text "set $name $value" text]
    if {$count != 1} {
        error "params.tcl has $count lines that set $name"
    }
    write_text $file $text
}

# Sizes of one device as netlisted by xschem: dict of L W nf m
proc netlist_device {netlist name} {
    foreach line [split [read_text $netlist] \n] {
        if {[string toupper [lindex $line 0]] ne [string toupper $name]} continue
        set sizes {}
        foreach word [lrange $line 1 end] {
            if {[regexp {^([A-Za-z]+)=(.+)$} $word -> key value]} {
                dict set sizes [string tolower $key] $value
            }
        }
        return $sizes
    }
    error "$netlist has no device $name"
}

# Extract a GDS with Magic and return {model w l} for every MOS device and MIM
proc layout_devices {gds} {
    set work [file join [file dirname $gds] extract]
    file delete -force $work
    file mkdir $work
    set script [file normalize [file join $work extract.tcl]]
    set f [open $script w]
    puts $f "gds read [file normalize $gds]"
    puts $f "load csa"
    puts $f "extract all"
    puts $f "ext2spice lvs"
    puts $f "ext2spice hierarchy off"
    puts $f "ext2spice -o csa.spice"
    puts $f "quit -noprompt"
    close $f
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec sh -c "cd $work && magic -dnull -noconsole -rcfile $rc $script < /dev/null > magic.out 2>&1"
    set devices {}
    foreach line [split [read_text [file join $work csa.spice]] \n] {
        if {![regexp {^[XMC]\S* .* (sky130_fd_pr__(?:[np]fet_g5v0d10v5|cap_mim_m3_1)) } $line -> model]} continue
        if {![regexp {\mw=([0-9.e+-]+)} $line -> w] || ![regexp {\ml=([0-9.e+-]+)} $line -> l]} {
            error "unparsed device line: $line"
        }
        lappend devices [list $model $w $l]
    }
    if {![llength $devices]} {
        error "Magic extracted no MOS device from $gds"
    }
    return $devices
}

# Count the extracted devices of a model, width and length
proc count_devices {devices model w l} {
    set n 0
    foreach device $devices {
        lassign $device m dw dl
        if {$m eq $model && abs($dw - $w) < 1e-3 && abs($dl - $l) < 1e-3} {
            incr n
        }
    }
    return $n
}

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

# Current in uA that MB8 sinks by its W/L against MB1's, from a dict of sizes
proc mb8_current {sizes} {
    dict with sizes {
        return [expr {($MB8_W / $MB8_L) / ($MB1_W / $MB1_L) * $IREF}]
    }
}

case params_reach_netlist_and_layout {
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    source design/csa/params.tcl
    set finger [expr {$M1_W / $M1_NF}]

    puts "  building the project as committed"
    exec make netlist layout >@ stdout 2>@ stderr
    set before [netlist_device build/netlist/csa.spice XM1]
    expect {[dict get $before l] == $M1_L} "XM1 has L=[dict get $before l], params.tcl says $M1_L"
    set devices [layout_devices build/layout/csa.gds]
    set n [count_devices $devices $pfet $finger $M1_L]
    expect {$n >= $M1_NF + 3} "the layout has $n pfets of $finger/$M1_L, M1, its replica MIR and the two dummies of their group alone have [expr {$M1_NF + 3}]"

    # other pfets may share M1's finger size (M5 is 2/1 um)
    set others [expr {$n - $M1_NF - 3}]

    puts "  raising M1_L from $M1_L to 2 in a copy"
    set copy [project_copy r3]
    set_param $copy/design/csa/params.tcl M1_L 2.0
    exec make -C $copy netlist layout >@ stdout 2>@ stderr
    set after [netlist_device $copy/build/netlist/csa.spice XM1]
    expect {[dict get $after l] == 2} "XM1 in the copy has L=[dict get $after l], not 2"
    set devices [layout_devices $copy/build/layout/csa.gds]
    set n [count_devices $devices $pfet $finger 2.0]
    expect {$n >= $M1_NF + 3} "the copy's layout has $n pfets of $finger/2, M1, MIR and the group's dummies alone have [expr {$M1_NF + 3}]"
    set n [count_devices $devices $pfet $finger $M1_L]
    expect {$n == $others} "the copy's layout still has $n pfets of $finger/$M1_L, where only $others other devices have that size"
}

case mir_follows_m1 {
    foreach {width length fingers} {20.0 1.0 8  10.0 1.0 8  20.0 2.0 4  40.0 0.5 8} {
        set copy [project_copy mir]
        set file $copy/design/csa/params.tcl
        set_param $file M1_W $width
        set_param $file M1_L $length
        set_param $file M1_NF $fingers
        set sizes [csa_params $file]
        dict with sizes {}
        puts "  M1 $width/$length nf=$fingers: MIR $MIR_W/$MIR_L at $IMIR uA"
        expect {$MIR_L == $M1_L} "MIR_L $MIR_L differs from M1_L $M1_L"
        expect {abs($MIR_W - $M1_W / $M1_NF) < 1e-9} "MIR is not one finger of M1"
        expect {abs($IMIR / $MIR_W - $I1 / $M1_W) < 1e-9} "MIR's current density differs from M1's"
        set sunk [mb8_current $sizes]
        expect {abs($sunk - $IMIR) < 1e-9} "MB8 sinks $sunk uA by its W/L, not IMIR $IMIR uA"
    }
}

# MB8 keeps the kit's least width of 0.42 um and grows longer at the same W/L
case mb8_keeps_least_width {
    # M3_W sets I3 and so IMIR on the first block's sizes: 2.0 is that
    # block, 1.072 puts MB8 at 0.42 um exactly, 1.07 just under it, and 1.0
    # is the halved mirror of the fault
    foreach {m3w width length} {2.0 1.0 4.0  1.072 0.42 4.0  1.07 0.42 4.01  1.0 0.42 4.48} {
        set copy [project_copy mb8]
        set file $copy/design/csa/params.tcl
        file copy -force tests/cases/params_first_block.tcl $file
        set_param $file M3_W $m3w
        set sizes [csa_params $file]
        dict with sizes {}
        puts "  M3_W $m3w: IMIR $IMIR uA, MB8 $MB8_W/$MB8_L"
        expect {abs($MB8_W - $width) < 1e-9 && abs($MB8_L - $length) < 1e-9} \
            "MB8 is $MB8_W/$MB8_L with M3_W $m3w, expected $width/$length"
        # the length is rounded to 10 nm, so the current holds to 1%
        set sunk [mb8_current $sizes]
        expect {abs($sunk - $IMIR) < 0.01 * $IMIR} "MB8 sinks $sunk uA by its W/L, not IMIR $IMIR uA"
    }
}

case garbled_params_fail_the_build {
    foreach target {netlist layout} {
        set copy [project_copy garbled]
        set f [open $copy/design/csa/params.tcl a]
        puts $f "set M1_W \[expr \{20 +\]"
        close $f
        set failed [catch {exec make -C $copy $target 2>@1} output]
        puts "  make $target with a garbled params.tcl: [expr {$failed ? {failed} : {passed}}]"
        expect {$failed} "make $target passed with a garbled params.tcl"

        set copy [project_copy missing]
        file delete $copy/design/csa/params.tcl
        set failed [catch {exec make -C $copy $target 2>@1} output]
        puts "  make $target without params.tcl: [expr {$failed ? {failed} : {passed}}]"
        expect {$failed} "make $target passed without params.tcl"
    }
}
