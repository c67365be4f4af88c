# Guard-ring rule tests

set ringsDir [file normalize [file join build tests rings]]
set ringsPython [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# Copy the built layout and its extracted netlist, extracting when stale
proc rings_inputs {} {
    if {[info exists ::ringsInputs]} {
        return $::ringsInputs
    }
    set gds build/layout/csa.gds
    set netlist build/extracted/csa.spice
    expect {[file exists $gds]} "$gds is missing: run make layout"
    set built [file mtime $gds]
    if {![file exists $netlist] || [file mtime $netlist] < $built} {
        puts "  extracting $gds"
        set run [run_command signoff extract signoff/csa.toml csa]
        expect {[dict get $run status] == 0} "signoff extract failed: [dict get $run output]"
    }
    expect {[file mtime $gds] == $built} "$gds was written again during the extraction"
    file mkdir $::ringsDir
    set copies [list [file join $::ringsDir csa.gds] [file join $::ringsDir csa.spice]]
    file copy -force $gds [lindex $copies 0]
    file copy -force $netlist [lindex $copies 1]
    set ::ringsInputs $copies
    return $copies
}

# Run the rule: dict of status, output and its lines
proc rings_run {gds netlist} {
    set run [run_command $::ringsPython rules/guard_rings.py $gds $netlist]

    # Drop the note that exec adds on a status other than 0
    set output [regsub {\n?child process exited abnormally$} [dict get $run output] ""]
    dict set run output $output
    dict set run lines [split [string trim $output] \n]
    return $run
}

# Write a planted copy of the built layout: path of the copy
proc rings_plant {fault} {
    lassign [rings_inputs] gds
    set copy [file join $::ringsDir $fault.gds]
    file delete $copy
    set run [run_command $::ringsPython tests/faults/rings/$fault.py $gds $copy]
    foreach line [split [dict get $run output] \n] {
        puts "  $line"
    }
    expect {[dict get $run status] == 0 && [file exists $copy]} "planting $fault failed"
    return $copy
}

# Failure lines of a run: every line that is not a ring, the count or the verdict
proc rings_failures {run} {
    set failures {}
    foreach line [dict get $run lines] {
        if {[regexp {^(ring \d+ |outer ring \S+ closed|open tap |gates \d+, |RINGS )} $line]} continue
        lappend failures $line
    }
    return $failures
}

# Expect a run of the rule that fails with a line like a pattern
proc rings_expect_failure {run pattern what} {
    foreach line [dict get $run lines] {
        puts "  | $line"
    }
    set output [dict get $run output]
    expect {[dict get $run status] != 0} "$what: the rule passed"
    expect {[lindex [dict get $run lines] end] eq "RINGS FAIL"} "$what: the last line is not RINGS FAIL"
    expect {[regexp -line -- $pattern $output]} "$what: no line like '$pattern'"
    expect {![regexp {Traceback} $output]} "$what: a Python traceback, not a plain message"
}

# Expect every failure line of a run to match one of some patterns
proc rings_expect_only {run patterns what} {
    foreach line [rings_failures $run] {
        set known 0
        foreach pattern $patterns {
            if {[regexp -- $pattern $line]} {
                set known 1
            }
        }
        expect {$known} "$what: a failure for another reason: $line"
    }
}

# Expect the outer ring to stay closed, p+ and tied
proc rings_expect_outer {run what} {
    expect {"outer ring p+ closed net vss" in [dict get $run lines]} "$what: the outer ring is no longer closed, p+ and tied to vss"
}

# Read the counts line of a run: gates and netlist devices
proc rings_counts {run} {
    foreach line [dict get $run lines] {
        if {[regexp {^gates (\d+), netlist devices (\d+)$} $line -> gates devices]} {
            return [list $gates $devices]
        }
    }
    error "no counts line"
}

case rings_committed_layout_passes {
    lassign [rings_inputs] gds netlist
    set run [rings_run $gds $netlist]
    foreach line [dict get $run lines] {
        puts "  | $line"
    }
    expect {[dict get $run status] == 0} "the rule fails on the built layout"
    expect {[lindex [dict get $run lines] end] eq "RINGS PASS"} "the last line is not RINGS PASS"
    lassign [rings_counts $run] gates devices
    expect {$gates > 0 && $gates == $devices} "gates $gates against $devices netlist devices"
    expect {[regexp -line {^ring \d+ p\+ closed net vss devices \d+ \(nfet \d+\)$} [dict get $run output]]} "no p+ ring that holds only nfets"
    expect {[regexp -line {^ring \d+ n\+ closed net vdd devices \d+ \(pfet \d+\)$} [dict get $run output]]} "no n+ ring that holds only pfets"
    rings_expect_outer $run "built layout"
}

case rings_gap_in_nmos_ring {
    lassign [rings_inputs] gds netlist
    set run [rings_run [rings_plant nmos_ring_gap] $netlist]
    rings_expect_failure $run {^nfet at .*: innermost ring is the outer ring} "gap"
    rings_expect_only $run {{^nfet at .*: innermost ring is the outer ring, needs a p\+ device ring$}} "gap"
    expect {[regexp -line {^open tap p\+ at .*, not a ring$} [dict get $run output]]} "gap: the opened tap is not reported"
    expect {![regexp -line {^ring \d+ p\+ .*\(nfet} [dict get $run output]]} "gap: a p+ ring still holds nfets"
    rings_expect_outer $run "gap"
}

case rings_nmos_ring_wrong_tap {
    lassign [rings_inputs] gds netlist
    set run [rings_run [rings_plant nmos_ring_ntap] $netlist]
    rings_expect_failure $run {^nfet at .*: innermost ring is ring \d+ n\+, needs p\+$} "n+ tap"
    rings_expect_only $run {{^nfet at .*: innermost ring is ring \d+ n\+, needs p\+$} {^ring \d+ n\+: tap not tied to vdd}} "n+ tap"
    rings_expect_outer $run "n+ tap"
}

case rings_nfet_out_of_ring {
    lassign [rings_inputs] gds netlist
    set run [rings_run [rings_plant nfet_out_of_ring] $netlist]
    rings_expect_failure $run {^nfet at .*: innermost ring is the outer ring, needs a p\+ device ring$} "nfet moved"
    rings_expect_only $run {{^nfet at .*: innermost ring is the outer ring, needs a p\+ device ring$}} "nfet moved"
    rings_expect_outer $run "nfet moved"
    lassign [rings_counts $run] gates devices
    expect {$gates == $devices} "nfet moved: gates $gates against $devices netlist devices"
}

case rings_pfet_out_of_nwell {
    lassign [rings_inputs] gds netlist
    set run [rings_run [rings_plant pfet_out_of_nwell] $netlist]
    rings_expect_failure $run {^pfet at .*: its n-well holds no n\+ ring$} "pfet moved"
    rings_expect_only $run {{^pfet at }} "pfet moved"
    rings_expect_outer $run "pfet moved"
}

case rings_nmos_ring_tie_cut {
    lassign [rings_inputs] gds netlist
    set run [rings_run [rings_plant nmos_ring_tie_cut] $netlist]
    rings_expect_failure $run {^ring \d+ p\+: tap not tied to vss \(net none\)$} "tie cut"
    rings_expect_only $run {{^ring \d+ p\+: tap not tied to vss}} "tie cut"
    rings_expect_outer $run "tie cut"
}

case rings_nmos_ring_tied_to_a_signal {
    lassign [rings_inputs] gds netlist
    set run [rings_run [rings_plant nmos_ring_tied_to_ibias] $netlist]
    rings_expect_failure $run {^ring \d+ p\+: tap tied to vss and also to ibias$} "tied to ibias"
    rings_expect_only $run {{^ring \d+ p\+: tap tied to vss and also to ibias$}
        {^outer ring p\+: tap tied to vss and also to ibias$}} "tied to ibias"
}

case rings_no_vss_label {
    lassign [rings_inputs] gds netlist
    set run [rings_run [rings_plant vss_label_removed] $netlist]
    rings_expect_failure $run {no vss label} "no vss"
}

case rings_missing_gds {
    lassign [rings_inputs] gds netlist
    set run [rings_run [file join $::ringsDir absent.gds] $netlist]
    rings_expect_failure $run {^guard_rings: GDS .*absent\.gds does not exist$} "missing GDS"
}

case rings_missing_netlist {
    lassign [rings_inputs] gds netlist
    set run [rings_run $gds [file join $::ringsDir absent.spice]]
    rings_expect_failure $run {^guard_rings: netlist .*absent\.spice does not exist$} "missing netlist"
}

case rings_missing_layer {
    lassign [rings_inputs] gds netlist
    set run [rings_run [rings_plant licon_layer_removed] $netlist]
    rings_expect_failure $run {^guard_rings: layer licon1 \(66/44\) is absent} "missing layer"
}

case rings_garbled_label {
    lassign [rings_inputs] gds netlist
    set run [rings_run [rings_plant label_garbled] $netlist]
    rings_expect_failure $run {^guard_rings: label '\S+ \S+' on met\d at .* cannot be parsed$} "garbled label"
}

case rings_extra_netlist_device {
    lassign [rings_inputs] gds netlist

    # Repeat the first MOS line of the netlist under a new name
    set lines [split [read_text $netlist] \n]
    set at [lsearch -regexp $lines {^X\S*\s.*\msky130_fd_pr__[np]fet_g5v0d10v5\M}]
    expect {$at >= 0} "no MOS line in $netlist"
    set extra [regsub {^X\S*} [lindex $lines $at] Xextra]
    puts "  added $extra"
    set copy [file join $::ringsDir extra_device.spice]
    write_text $copy [join [linsert $lines [expr {$at + 1}] $extra] \n]

    set run [rings_run $gds $copy]
    rings_expect_failure $run {^gate count \d+ differs from the netlist's \d+ MOS devices$} "extra device"
    rings_expect_only $run {{^gate count \d+ differs}} "extra device"
    lassign [rings_counts $run] gates devices
    expect {$devices == $gates + 1} "extra device: gates $gates against $devices netlist devices"
}

case rings_faults_are_marked {
    foreach file [lsort [glob tests/faults/rings/*.py]] {
        set head [join [lrange [split [read_text $file] \n] 0 4] " "]
        puts "  $file"
        if {[file tail $file] eq "common.py"} {
            expect {[regexp {deliberate test bugs} $head]} "$file does not say that it serves the deliberate test bugs"
            continue
        }
        expect {[regexp {A deliberate test bug} $head] && [regexp {never applied to the project} [regsub -all {\s*#\s*} $head " "]]} "$file does not say that it is a deliberate test bug"
    }
}
