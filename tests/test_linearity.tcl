# Linearity and leak bench tests

# Charges of the linearity bench in electrons, and the stand-ins' Cf
set ::linearityElectrons {1000 2500 5000 10000 15000 20000 25000}
set ::echarge 1.602176634e-19

# Copy a deck with one parameter of its .param lines set to VALUE
proc with_param {deck name value tag} {
    set text [read_text $deck]
    set count [regsub -line "^(\\.param .*\\m$name=)\\S+" $text "\\1$value" text]
    if {$count != 1} {
        error "[file tail $deck] has $count .param lines that set $name"
    }
    set copy [file join [file dirname $deck] $tag.spice]
    write_text $copy $text
    return $copy
}

# INL in percent and the index of the worst point, computed by hand for an
# ideal integrator of Cf = 20 fF whose step s reaches the output as
# [apply TRANSFER s]
proc hand_inl {transfer} {
    set sxy 0.0
    set sxx 0.0
    set points {}
    foreach electrons $::linearityElectrons {
        set s [expr {$electrons * $::echarge / 20e-15}]
        set y [apply $transfer $s]
        lappend points $s $y
        set sxy [expr {$sxy + $s * $y}]
        set sxx [expr {$sxx + $s * $s}]
    }
    set slope [expr {$sxy / $sxx}]
    set worst 0.0
    set where -1
    set index 0
    foreach {s y} $points {
        set deviation [expr {abs($y - $slope * $s) / ($slope * $s)}]
        if {$deviation > $worst} {
            set worst $deviation
            set where $index
        }
        incr index
    }
    return [list [expr {100.0 * $worst}] $where]
}

# 10% to 90% rise in ns of a step that decays with TD and passes one pole
# TP (both in ns), computed by hand: v = TD/(TD-TP) (e^-t/TD - e^-t/TP)
proc hand_rise {tp td} {
    set wave [list t "expr {$td / ($td - $tp) * (exp(-\$t / $td) - exp(-\$t / $tp))}"]
    set tpeak [expr {log($td / $tp) * $td * $tp / ($td - $tp)}]
    set peak [apply $wave $tpeak]
    set edges {}
    foreach level {0.1 0.9} {
        set low 0.0
        set high $tpeak
        for {set i 0} {$i < 60} {incr i} {
            set middle [expr {($low + $high) / 2.0}]
            if {[apply $wave $middle] < $level * $peak} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend edges $low
    }
    return [expr {[lindex $edges 1] - [lindex $edges 0]}]
}

case linearity_inl_by_hand {
    # quadratic compression: the smallest charge lies furthest from the line
    lassign [hand_inl {s {expr {$s - 0.12 * $s * $s}}}] lowInl lowWhere
    # a knee at 180 mV: only the largest charge is compressed
    lassign [hand_inl {s {expr {min($s, 0.18 + 0.63 * ($s - 0.18))}}}] highInl highWhere
    puts "  by hand: [format %.4f $lowInl]% at point $lowWhere, [format %.4f $highInl]% at point $highWhere"
    expect {$lowWhere == 0 && $lowInl < 2.0} "the low-end stand-in is not just under 2% at its smallest charge"
    expect {$highWhere == 6 && $highInl > 2.0} "the high-end stand-in is not just over 2% at its largest charge"

    foreach {standIn expected} [list csa_compress_low.spice $lowInl csa_compress_high.spice $highInl] {
        set run [run_deck [stand_in_deck linearity $standIn [file rootname $standIn]]]
        set inl [figure $run inl_pct]
        expect {abs($inl - $expected) < 0.01} "inl_pct $inl of $standIn, by hand $expected"
    }
}

case linearity_of_a_linear_step {
    foreach standIn {csa_ideal_20f.spice csa_step_up.spice} {
        set run [run_deck [stand_in_deck linearity $standIn lin_[file rootname $standIn]]]
        set inl [figure $run inl_pct]
        expect {$inl < 0.01} "inl_pct $inl of the linear stand-in $standIn"
        # the ideal amplifier follows the 1 ns charge ramp, 0.8 ns from 10% to 90%
        set rise [figure $run rise_fs_ns]
        expect {$rise > 0.6 && $rise < 1.0} "rise_fs_ns $rise of the ideal amplifier, expected 0.8"
    }
}

case linearity_rise_at_full_scale {
    foreach {standIn tp} {csa_pole_18p3ns.spice 18.3 csa_pole_18p8ns.spice 18.8} {
        set expected [hand_rise $tp 20000.0]
        puts "  stand-in with one pole of $tp ns and Rf Cf = 20 us, by hand $expected ns"
        set run [run_deck [stand_in_deck linearity $standIn [file rootname $standIn]]]
        set rise [figure $run rise_fs_ns]
        expect {[near $rise $expected 0.005]} "rise_fs_ns $rise with a $tp ns pole, by hand $expected"
    }
}

case linearity_fails_unsettled_or_short {
    # a 1 us pole: the step still rises when the transient ends
    set run [run_deck [stand_in_deck linearity csa_slow_pole.spice slow_pole]]
    puts "    slow pole: exit [dict get $run status], figures: [dict get $run figures]"
    expect {[run_failed $run {inl_pct rise_fs_ns}]} "the linearity deck passed with a step that does not settle"
    expect {![dict exists $run figures inl_pct]} "the linearity deck printed inl_pct for a step that does not settle"

    # the largest charge dropped, a charge added, and a garbled element
    set deck [stand_in_deck linearity csa_ideal_20f.spice lin_garble]
    expect_garbled_fail $deck {
        {^foreach electrons } {foreach electrons 1000 2500 5000 10000 15000 20000}
        {^foreach electrons } {foreach electrons 1000 2500 5000 10000 15000 20000 25000 30000}
        {^foreach electrons } {foreach electrons 1000 2500 5000 10000 15000 20000 2500}
        {^Cd in 0 } "Cd in 0 \{cd m=1"
        {^let slope = } {let slope = mean(charges * peaks / mean(charges * charges)}
    } lin_garbled {inl_pct rise_fs_ns} {the linearity deck}
}

case leak_shift_is_ileak_times_r {
    foreach {standIn ohms} {csa_leak_980k.spice 980e3 csa_leak_1020k.spice 1020e3} {
        set expected [expr {50e-9 * $ohms * 1e3}]
        puts "  stand-in with a reset of $ohms ohm and 50 nA, expecting $expected mV"
        set deck [with_param [stand_in_deck leak $standIn [file rootname $standIn]] ileak 50n \
            [file rootname $standIn]_50n]
        set shift [figure [run_deck $deck] shift_mv]
        expect {[near $shift $expected 0.02]} "shift_mv $shift with $ohms ohm, expected $expected"
    }
}

case leak_shift_is_a_magnitude {
    set shifts {}
    foreach standIn {csa_ideal_20f.spice csa_step_up.spice} {
        set deck [with_param [stand_in_deck leak $standIn leak_[file rootname $standIn]] ileak 10p \
            leak_[file rootname $standIn]_10p]
        lappend shifts [figure [run_deck $deck] shift_mv]
    }
    lassign $shifts down up
    expect {[near $down 10.0 0.02]} "shift_mv $down with 10 pA through 1 G, expected 10"
    expect {[near $up $down 0.001]} "shift_mv $up with the output rising, $down with it falling"

    # no leakage, no shift
    set still [figure [run_deck [stand_in_deck leak csa_ideal_20f.spice leak_none]] shift_mv]
    expect {abs($still) < 1e-6} "shift_mv $still without leakage"
}

case leak_fails_garbled {
    set deck [with_param [stand_in_deck leak csa_ideal_20f.spice leak_garble] ileak 10p leak_garble_10p]
    expect_garbled_fail $deck {
        {^Ileak 0 in } "Ileak 0 in \{ileak"
        {^alter ileak } {alter ileek dc = 0}
        {^let const.out_leak = } {let const.out_leak = v(outt)}
    } leak_garbled shift_mv {the leak deck}
}

case pulse_with_leakage {
    # the leakage leaves through Rf = 1 G and moves the baseline, not the gain
    set deck [with_param [stand_in_deck pulse csa_ideal_20f.spice pulse_leak] ileak 10p pulse_leak_10p]
    set run [run_deck $deck]
    set gain [figure $run gain_mv_fc]
    set baseline [figure $run baseline]
    expect {[near $gain 50.0 0.01]} "gain $gain mV/fC with 10 pA of leakage, expected 50"
    expect {[near $baseline 0.9899 0.001]} "baseline $baseline V with 10 pA through 1 G, expected 0.9899"
}
