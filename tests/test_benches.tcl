# Bench measurement tests

# Build the bench decks with make, once per test run
proc bench_deck {bench} {
    if {![info exists ::benchesBuilt]} {
        puts "  make benches"
        exec make benches >@ stdout 2>@ stderr
        set ::benchesBuilt 1
    }
    return [file join build benches $bench.spice]
}

# Swap the deck's own csa for a stand-in from tests/cases, as sign-off
# swaps in its cells, and set the supply that sign-off would set
proc stand_in_deck {bench standIn name} {
    set lines [split [read_text [bench_deck $bench]] \n]
    set kept [list [lindex $lines 0] ".param vdd=3.3" \
        ".include [file normalize [file join tests cases $standIn]]"]
    set inCell 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.subckt\s+csa\M} $line]} {
            set inCell 1
        }
        if {!$inCell} {
            lappend kept $line
        }
        if {$inCell && [regexp -nocase {^\.ends\M} $line]} {
            set inCell 0
        }
    }
    set deck [file normalize [file join build tests benches $name.spice]]
    write_text $deck [join $kept \n]
    return $deck
}

# Run a deck in ngspice: dict of status, output and the figures it printed.
# A deck of kit devices reads the .spiceinit of its folder, so give it
# FLAGS other than -n.
proc run_deck {deck {flags -n}} {
    puts "  ngspice -b [file tail $deck]"
    set folder [file dirname $deck]
    set run [run_command sh -c "cd $folder && ngspice $flags -b [file tail $deck]"]
    set status [dict get $run status]
    set output [dict get $run output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s*$|\s+[A-Za-z_]+\s*=)} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    # ngspice drops an element line that it cannot read with only a warning
    set errors [regexp -all -line -nocase {^\s*error\M|\mignored!} $output]
    return [dict create status $status output $output figures $figures errors $errors]
}

# Return a figure of a run that must have gone through without an error
proc figure {run name} {
    if {[dict get $run status] != 0 || [dict get $run errors] > 0} {
        puts [dict get $run output]
        error "ngspice failed (exit [dict get $run status], [dict get $run errors] errors)"
    }
    if {![dict exists $run figures $name]} {
        error "no figure $name in the output"
    }
    set value [dict get $run figures $name]
    puts "    $name = $value"
    return $value
}

# Tell whether a run failed: an ngspice error, a non-zero exit or a missing figure
proc run_failed {run names} {
    if {[dict get $run status] != 0 || [dict get $run errors] > 0} {
        return 1
    }
    foreach name $names {
        if {![dict exists $run figures $name]} {
            return 1
        }
    }
    return 0
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

case pulse_gain_is_one_over_cf {
    foreach {standIn cf} {csa_ideal_20f.spice 20 csa_ideal_25f.spice 25} {
        set expected [expr {1000.0 / $cf}]
        puts "  stand-in with Cf = $cf fF, expecting $expected mV/fC"
        set run [run_deck [stand_in_deck pulse $standIn gain_$cf]]
        set gain [figure $run gain_mv_fc]
        expect {[near $gain $expected 0.01]} "gain $gain mV/fC with Cf = $cf fF, expected $expected"

        # an ideal amplifier follows the 1 ns charge ramp, 0.8 ns from 10% to 90%
        set rise [figure $run rise_ns]
        expect {$rise > 0.6 && $rise < 1.0} "rise $rise ns of the ideal amplifier, expected 0.8"
    }
}

case pulse_step_is_a_magnitude {
    set down [figure [run_deck [stand_in_deck pulse csa_ideal_20f.spice step_down]] gain_mv_fc]
    set up [figure [run_deck [stand_in_deck pulse csa_step_up.spice step_up]] gain_mv_fc]
    expect {$up > 0} "gain $up mV/fC for a rising step is not positive"
    expect {[near $up $down 0.001]} "gain $up mV/fC stepping up, $down mV/fC stepping down"
}

case pulse_rise_is_2p2_tau {
    set tau 10.0
    set expected [expr {log(9.0) * $tau}]
    puts "  stand-in with one pole of $tau ns, expecting $expected ns"
    set run [run_deck [stand_in_deck pulse csa_single_pole.spice single_pole]]
    set rise [figure $run rise_ns]
    expect {[near $rise $expected 0.05]} "rise $rise ns with tau = $tau ns, expected $expected"
    set gain [figure $run gain_mv_fc]
    expect {[near $gain 50.0 0.01]} "gain $gain mV/fC through the pole, expected 50"
}

case op_current_and_baseline {
    set run [run_deck [stand_in_deck op csa_fixed_load.spice fixed_load]]
    set current [figure $run idd_ua]
    set baseline [figure $run baseline_v]
    expect {[near $current 6.0 0.001]} "idd_ua $current, expected 5 uA of load plus the 1 uA reference"
    expect {[near $baseline 1.25 0.001]} "baseline_v $baseline, expected 1.25"
}

case pulse_fails_without_a_step {
    set run [run_deck [stand_in_deck pulse csa_flat.spice flat]]
    puts "    exit [dict get $run status], [dict get $run errors] errors, figures: [dict get $run figures]"
    expect {[run_failed $run {gain_mv_fc rise_ns}]} "the pulse deck passed with an output that does not move"
    expect {![dict exists $run figures gain_mv_fc]} "the pulse deck printed a gain for an output that does not move"
    expect {![dict exists $run figures rise_ns]} "the pulse deck printed a rise time for an output that does not move"
}

# Copy a stand-in deck with one line replaced
proc garble {deck pattern replacement name} {
    set lines {}
    set count 0
    foreach line [split [read_text $deck] \n] {
        if {[regexp $pattern $line]} {
            set line $replacement
            incr count
        }
        lappend lines $line
    }
    if {$count != 1} {
        error "[file tail $deck] has $count lines that match $pattern"
    }
    set garbled [file join [file dirname $deck] $name.spice]
    write_text $garbled [join $lines \n]
    return $garbled
}

# Garble DECK with each pattern and replacement of PAIRS in turn, run each
# copy as PREFIX_N, and fail unless every run fails to print NAMES
proc expect_garbled_fail {deck pairs prefix names what} {
    set number 0
    foreach {pattern replacement} $pairs {
        incr number
        puts "  replacing [string trimleft $pattern ^]... with: $replacement"
        set run [run_deck [garble $deck $pattern $replacement ${prefix}_$number]]
        puts "    exit [dict get $run status], [dict get $run errors] errors, figures: [dict get $run figures]"
        expect {[run_failed $run $names]} "$what passed with the line '$replacement'"
    }
}

case garbled_deck_fails {
    set pulse [stand_in_deck pulse csa_ideal_20f.spice garble_pulse]
    set op [stand_in_deck op csa_fixed_load.spice garble_op]
    set number 0
    foreach {deck pattern replacement names} [list \
        $pulse {^Cd in 0 } "Cd in 0 \{cd m=1" {gain_mv_fc rise_ns} \
        $pulse {^Cl out 0 } {Cl out} {gain_mv_fc rise_ns} \
        $pulse {^meas tran t90 } {meas tran t90 whn swing=0.5} {gain_mv_fc rise_ns} \
        $op {^let idd_ua = } {let idd_ua = -i(vsup * 1e6} {idd_ua baseline_v}] {
        incr number
        puts "  replacing [string trimleft $pattern ^]... with: $replacement"
        set run [run_deck [garble $deck $pattern $replacement garbled_$number]]
        puts "    exit [dict get $run status], [dict get $run errors] errors, figures: [dict get $run figures]"
        expect {[run_failed $run $names]} "the deck passed with the line '$replacement'"
    }
}

case reset_decay_is_rf_cf {
    foreach {standIn cf} {csa_ideal_20f.spice 20 csa_ideal_25f.spice 25} {
        # Rf of 1 G in each stand-in
        set expected [expr {1e9 * $cf * 1e-15 * 1e6}]
        puts "  stand-in with Cf = $cf fF and Rf = 1 G, expecting $expected us"
        set run [run_deck [stand_in_deck reset $standIn decay_$cf]]
        set decay [figure $run decay_us]
        expect {[near $decay $expected 0.02]} "decay $decay us with Rf Cf = $expected us"
    }
}

case reset_decay_is_a_magnitude {
    set down [figure [run_deck [stand_in_deck reset csa_ideal_20f.spice decay_down]] decay_us]
    set up [figure [run_deck [stand_in_deck reset csa_step_up.spice decay_up]] decay_us]
    expect {[near $up $down 0.01]} "decay $up us stepping up, $down us stepping down"
}

case reset_fails_without_a_return {
    foreach standIn {csa_flat.spice csa_no_reset.spice} {
        set run [run_deck [stand_in_deck reset $standIn [file rootname $standIn]]]
        puts "    $standIn: exit [dict get $run status], [dict get $run errors] errors, figures: [dict get $run figures]"
        expect {[run_failed $run decay_us]} "the reset deck passed with $standIn"
        expect {![dict exists $run figures decay_us]} "the reset deck printed a decay with $standIn"
    }
}
