# Leakage sweep, step and noise tests

lappend auto_path [file join $root lib]
package require iss

set leakTable [file normalize tests/cases/leak_sweep.csv]
set leakDir [file normalize [file join build tests leak]]

# Write a copy of the hand-written table with text replaced, each piece found exactly once
proc leak_variant {name args} {
    set text [replace_once [read_text $::leakTable] $args leak_sweep.csv]
    set file [file join $::leakDir $name.csv]
    write_text $file $text
    return $file
}

# Corners and limits of the locked spec, read once
proc leak_spec {} {
    if {![info exists ::leakSpec]} {
        set ::leakSpec [list [iss::leak::corners] [iss::leak::limits]]
    }
    return $::leakSpec
}

proc leak_summary {file} {
    return [iss::leak::summary $file {*}[leak_spec]]
}

# The judged row of one leakage and corner
proc leak_row {summary label corner} {
    foreach row [dict get $summary rows] {
        if {[dict get $row label] eq $label && [dict get $row corner] eq $corner} {
            return $row
        }
    }
    error "no row $label $corner in the summary"
}

# Expect one row to hold, or to miss with a message that matches a pattern
proc leak_expect_row {summary label corner pattern what} {
    set row [leak_row $summary $label $corner]
    puts "  $what: $label $corner [expr {[dict get $row held] ? "holds" : "misses: [join [dict get $row misses] {, }]"}]"
    if {$pattern eq ""} {
        expect {[dict get $row held]} "$what: $label at $corner misses: [dict get $row misses]"
    } else {
        expect {![dict get $row held]} "$what: $label at $corner holds"
        expect {[regexp -- $pattern [join [dict get $row misses] \n]]} "$what: no miss like '$pattern' in: [dict get $row misses]"
    }
}

# ---- reading the table ----

case leakage_limits_from_the_spec {
    lassign [leak_spec] corners limits
    puts "  corners $corners, limits $limits"
    expect {$corners eq {tt ss_cold ss_hot ff_cold ff_hot}} "corners $corners"
    foreach {column bounds} {shift_mv {{} 50} gain_mv_fc {40 60} rise_ns {{} 40} decay_us {3 30}} {
        expect {[dict get $limits $column] eq $bounds} "$column limits [dict get $limits $column], not $bounds"
    }
}

case leakage_shift_at_the_limit {
    set summary [leak_summary $::leakTable]
    leak_expect_row $summary 100n ss_cold {shift_mv 50.01 over 50} "50.01 mV"
    expect {[dict get $summary tolerated into] eq "50n"} "tolerated into in: [dict get $summary tolerated into], not 50n"

    set summary [leak_summary [leak_variant shift_inside "100n,ss_cold,50.01," "100n,ss_cold,49.99,"]]
    leak_expect_row $summary 100n ss_cold {} "49.99 mV"
    expect {[dict get $summary tolerated into] eq "100n"} "tolerated into in: [dict get $summary tolerated into], not 100n"
}

case leakage_other_limits {
    set row "10p,tt,0.85,49.51,20.40,7.98,"
    foreach {name replacement pattern} {
        gain_low     "10p,tt,0.85,39.99,20.40,7.98,"  {gain_mv_fc 39.99 under 40}
        gain_high    "10p,tt,0.85,60.01,20.40,7.98,"  {gain_mv_fc 60.01 over 60}
        rise_high    "10p,tt,0.85,49.51,40.01,7.98,"  {rise_ns 40.01 over 40}
        decay_low    "10p,tt,0.85,49.51,20.40,2.99,"  {decay_us 2.99 under 3}
        decay_high   "10p,tt,0.85,49.51,20.40,30.01," {decay_us 30.01 over 30}
        gain_at_low  "10p,tt,0.85,40,20.40,7.98,"     {}
        gain_at_high "10p,tt,0.85,60,20.40,7.98,"     {}
        rise_at_high "10p,tt,0.85,49.51,40,7.98,"     {}
        decay_at_low "10p,tt,0.85,49.51,20.40,3,"     {}
        decay_at_high "10p,tt,0.85,49.51,20.40,30,"   {}
    } {
        set summary [leak_summary [leak_variant $name $row $replacement]]
        leak_expect_row $summary 10p tt $pattern $name
        set range [expr {$pattern eq "" ? "50n" : ""}]
        expect {[dict get $summary tolerated into] eq $range} "$name: tolerated into in '[dict get $summary tolerated into]', not '$range'"
    }
}

case leakage_worst_corner_both_orders {
    set summary [leak_summary $::leakTable]
    puts "  worst: [dict get $summary worst]"
    foreach {label corner} {10p ff_hot 1n ss_cold 50n ss_cold 100n ss_cold -50n ff_hot} {
        expect {[dict get $summary worst $label] eq $corner} "worst at $label is [dict get $summary worst $label], not $corner"
    }

    # the same shifts the other way round
    set file [leak_variant worst_swapped "1n,ss_cold,3.20," "1n,ss_cold,3.10," "1n,ss_hot,3.10," "1n,ss_hot,3.20,"]
    set worst [dict get [leak_summary $file] worst 1n]
    expect {$worst eq "ss_hot"} "worst at 1n with the shifts swapped is $worst, not ss_hot"

    # a tie goes to the first in the file, in either order
    set file [leak_variant worst_tie "1n,ss_hot,3.10," "1n,ss_hot,3.20,"]
    set worst [dict get [leak_summary $file] worst 1n]
    expect {$worst eq "ss_cold"} "worst at 1n of a tie is $worst, not ss_cold, the first"
    set text [read_text $::leakTable]
    regexp -line {^1n,ss_cold,.*$} $text coldLine
    regexp -line {^1n,ss_hot,.*$} $text hotLine
    set file [leak_variant worst_tie_reordered $coldLine "1n,ss_hot,3.20[string range $hotLine 14 end]" \
        $hotLine $coldLine]
    set worst [dict get [leak_summary $file] worst 1n]
    expect {$worst eq "ss_hot"} "worst at 1n of a tie with ss_hot first is $worst, not ss_hot"
}

case leakage_range_per_sign {
    set summary [leak_summary $::leakTable]
    puts "  tolerated: [dict get $summary tolerated]"
    expect {[dict get $summary tolerated] eq {into 50n out -100p}} "tolerated [dict get $summary tolerated], not into 50n, out -100p"

    # -10n holds again, but -1n misses before it
    leak_expect_row $summary -1n ff_hot {decay_us 2.99 under 3} "-1n"
    leak_expect_row $summary -10n ff_hot {} "-10n"
    set file [leak_variant out_to_10n "-1n,ff_hot,13.90,57.44,29.51,2.99," "-1n,ff_hot,13.90,57.44,29.51,3.01,"]
    set range [dict get [leak_summary $file] tolerated out]
    expect {$range eq "-10n"} "tolerated out of in with -1n held is $range, not -10n"

    # the smallest leakage misses
    set file [leak_variant out_none "-10p,ss_hot,1.50,41.33," "-10p,ss_hot,1.50,39.99,"]
    set range [dict get [leak_summary $file] tolerated out]
    expect {$range eq ""} "tolerated out of in with -10p missing is '$range', not none"
}

case leakage_missing_figure_misses {
    set file [leak_variant no_gain "10n,ss_hot,4.60,41.33," "10n,ss_hot,4.60,none,"]
    set summary [leak_summary $file]
    leak_expect_row $summary 10n ss_hot {no gain_mv_fc} "gain none"
    expect {[dict get $summary tolerated into] eq "1n"} "tolerated into in: [dict get $summary tolerated into], not 1n"

    set file [leak_variant no_shift "10p,tt,0.85," "10p,tt,none,"]
    set summary [leak_summary $file]
    leak_expect_row $summary 10p tt {no shift_mv} "shift none"
    expect {[dict get $summary worst 10p] eq "tt"} "a missing shift is not the worst at 10p"
}

case leakage_missing_file_fails {
    results_expect_failure {leak_summary [file join $::leakDir nowhere.csv]} {no leakage table at .*nowhere\.csv} "missing table"
}

case leakage_garbled_table_fails {
    set text [read_text $::leakTable]
    regexp {100n,tt,[^\n]*\n(?:100n,[^\n]*\n){4}} $text rows100n
    regexp -line {^-50n,ff_cold,.*$} $text coldRow
    foreach {name pairs pattern} [list \
        short_row    {10n,tt,3.40,49.51, 10n,tt,3.40,} {leak_short_row\.csv:\d+: 8 cells where the header has 9} \
        long_row     {10n,tt,3.40, 10n,tt,3.40,3.40,} {leak_long_row\.csv:\d+: 10 cells where the header has 9} \
        text_figure  {10n,tt,3.40,49.51,20.40, 10n,tt,3.40,49.51,abc,} {rise_ns 'abc' is not a number} \
        nan_figure   {10n,tt,3.40,49.51,20.40, 10n,tt,3.40,49.51,nan,} {rise_ns 'nan' is not a number} \
        empty_figure {10n,tt,3.40,49.51,20.40, 10n,tt,3.40,49.51,,} {rise_ns '' is not a number} \
        no_column    {shift_mv,gain_mv_fc,rise_ns, shift_mv,gain_mv_fc,rise,} {no column rise_ns} \
        no_corner    [list $coldRow\n {}] {no row for leakage -5e-08 A at ff_cold} \
        no_leakage   [list $rows100n {}] {no row for leakage 1e-07 A at tt} \
        bad_corner   {\n10n,ss_hot, \n10n,ss_warm,} {unknown corner 'ss_warm'} \
        twice        {\n10n,ss_hot, \n10n,ss_cold,} {leakage 10n at ss_cold is given again} \
        bad_leakage  {\n10n,ff_cold, \nten,ff_cold,} {leakage 'ten' is not a number} \
        zero_leakage {\n10n,ff_cold, \n0,ff_cold,} {a leakage of 0 has no sign} \
    ] {
        set file [leak_variant leak_$name {*}$pairs]
        results_expect_failure {leak_summary $file} $pattern $name
    }

    # a table of a header alone, and an empty file
    set file [file join $::leakDir leak_header_only.csv]
    write_text $file "[lindex [split $text \n] 0]\n"
    results_expect_failure {leak_summary $file} {no row for leakage 1e-11 A at tt} "header only"
    set file [file join $::leakDir leak_empty.csv]
    write_text $file ""
    results_expect_failure {leak_summary $file} {no header line} "empty file"
}

# ---- sensor shot noise ----

case leakage_shot_noise_by_hand {
    # ENC^2 = e^2/8 * 2qI * T_p / q^2 for the CR-RC of peaking time T_p
    set q 1.602176634e-19
    set byHand [expr {sqrt(exp(2.0) / 8.0 * 2.0 * 50e-9 * 50e-9 / $q)}]
    set enc [iss::leak::shot_enc 50e-9 50e-9]
    puts "  50 nA through 50 ns: [format %.2f $enc] e-, by hand [format %.2f $byHand] e-"
    expect {abs($byHand - 169.78) < 0.01} "the hand figure is [format %.3f $byHand], not 169.78"
    expect {abs($enc - $byHand) < 0.001 * $byHand} "shot ENC $enc e-, by hand $byHand"
}

# ---- reset bench: excursion past the baseline ----

# Return of an output that steps by 1 and decays with TD, minus G times
# the same step through a pole TP (times in us): [apply] gives it at t
proc leak_return_wave {td tp g} {
    return [list t "expr {exp(-\$t / $td) - $g * $td / ($td - $tp) * (exp(-\$t / $td) - exp(-\$t / $tp))}"]
}

# First time at which the wave falls through LEVEL, by bisection in us
proc leak_fall_time {wave level high} {
    set low 0.0
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[apply $wave $middle] > $level} {set low $middle} else {set high $middle}
    }
    return $low
}

case leakage_reset_overshoot_by_hand {
    # Rf Cf = 2 us, half the step through 5 us; the charge lands at 50.5 ns
    set wave [leak_return_wave 2.0 5.0 0.5]
    set tmin [expr {log(10.0) / 0.3}]
    set byHand [expr {-100.0 * [apply $wave $tmin]}]
    set decay [expr {[leak_fall_time $wave [expr {exp(-1.0)}] $tmin] + 0.0005}]
    puts "  by hand: [format %.3f $byHand]% past the baseline at [format %.2f $tmin] us, decay [format %.3f $decay] us"
    set run [run_deck [stand_in_deck reset csa_return_overshoot.spice return_overshoot]]
    set overshoot [figure $run overshoot_pct]
    expect {[near $overshoot $byHand 0.01]} "overshoot_pct $overshoot, by hand $byHand"
    expect {[near [figure $run decay_us] $decay 0.01]} "decay_us [figure $run decay_us], by hand $decay"

    # the ideal return of 20 us stays short of the baseline to the end
    set byHand [expr {-100.0 * exp(-(40.0 - 0.0505) / 20.0)}]
    set run [run_deck [stand_in_deck reset csa_ideal_20f.spice return_ideal]]
    set overshoot [figure $run overshoot_pct]
    puts "  ideal return: by hand [format %.3f $byHand]%"
    expect {[near $overshoot $byHand 0.01]} "overshoot_pct $overshoot of the ideal return, by hand $byHand"
}

case leakage_reset_overshoot_garbled_fails {
    set deck [stand_in_deck reset csa_return_overshoot.spice return_garble]
    expect_garbled_fail $deck {
        {^let after = } {let after = time ge 1}
        {^let beyond = } {let beyond = -swing[}
        {^let past = } {let past = vecmax(beyond}
    } return_garbled {decay_us overshoot_pct} {the reset deck}
}

case leakage_datasheet_section {
    # the range per sign and the worst corner reach the datasheet's lines
    set lines [iss::check::leakage_lines $::leakTable]
    set text [join $lines \n]
    puts "  [lindex $lines end]"
    expect {[string match "*into `in` up to 50 nA and for leakage out of `in` up to 100 pA." [lindex $lines end]]} "the range reads: [lindex $lines end]"
    expect {[regexp {\n\| 100 nA \| 50\.01 \| ss_cold \|[^\n]*\| no \|} $text]} "the row of 100 nA lacks its worst corner or its miss"

    # a run without its shift shows as none at its corner
    set gap [leak_variant shift_missing "10p,tt,0.85,49.51" "10p,tt,none,49.51"]
    set text [join [iss::check::leakage_lines $gap] \n]
    expect {[regexp {\n\| 10 pA \| none \| tt \|[^\n]*\| no \|} $text]} "the row of 10 pA does not show the missing shift"

    # a missing table and a table of two netlists fail
    set code [catch {iss::check::leakage_lines [file join $::leakDir absent.csv]} message]
    expect {$code && [string match "*no leakage sweep*" $message]} "a missing table gave: $message"
    set mixed [leak_variant mixed_netlists "10p,tt,0.85,49.51,20.40,7.98,22.34,-13.62,schematic" "10p,tt,0.85,49.51,20.40,7.98,22.34,-13.62,extracted"]
    set code [catch {iss::check::leakage_lines $mixed} message]
    expect {$code && [string match "*mixes the netlists*" $message]} "a table of two netlists gave: $message"
}
