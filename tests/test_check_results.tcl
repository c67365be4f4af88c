# iss check csa results and verdict tests

lappend auto_path [file join $root lib]
package require iss

set resultsCases [file normalize tests/cases/check/results]
set resultsDir [file normalize [file join build tests check_results]]

# The committed spec, read once
proc results_spec {} {
    if {![info exists ::resultsSpec]} {
        set ::resultsSpec [iss::spec::read specs/csa.yaml]
    }
    return $::resultsSpec
}

# Expect a script to fail cleanly with a message that matches a pattern
proc results_expect_failure {script pattern what} {
    set code [catch {uplevel 1 $script} message]
    expect {$code == 1} "$what: no failure (returned '$message')"
    expect {$::errorCode eq "ISS"} "$what: an internal error, not a clean failure: $message"
    expect {[regexp -- $pattern $message]} "$what: no message like '$pattern' in: $message"
    puts "  $what: $message"
}

# Write a copy of a fixture with text replaced, each piece found exactly once
# The copy is read and written as bytes, so that the CRLF lines of CACE's
# csv files and the UTF-8 cells of its summary stay as written.
proc results_variant {fixture name args} {
    set channel [open [file join $::resultsCases $fixture] rb]
    set text [read $channel]
    close $channel
    set text [replace_once $text $args $fixture]
    set file [file join $::resultsDir $name]
    file mkdir [file dirname $file]
    set channel [open $file wb]
    puts -nonewline $channel $text
    close $channel
    return $file
}

proc results_near {value wanted {relative 1e-12}} {
    return [expr {abs($value - $wanted) <= $relative * abs($wanted)}]
}

# Expect one verdict's status and its worst corner and value
proc results_expect_verdict {verdict status corner value what} {
    puts "  $what: [dict get $verdict status], worst [dict get $verdict worst]"
    expect {[dict get $verdict status] eq $status} "$what: status [dict get $verdict status], not $status"
    expect {[lindex [dict get $verdict worst] 0] eq $corner} "$what: worst at [lindex [dict get $verdict worst] 0], not $corner"
    expect {[lindex [dict get $verdict worst] 1] == $value} "$what: worst [lindex [dict get $verdict worst] 1], not $value"
}

# Limits of a row that has a min only
proc results_min_only_spec {} {
    return [dict create rows [dict create reset_decay [dict create min 3 max {} kind binding]]]
}

# ---- summary.md ----

case check_summary_schematic {
    set file [file join $::resultsCases summary_schematic.md]
    set channel [open $file]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    expect {[string first \u200b $text] >= 0} "$file holds no zero-width space, so it does not test them"

    set summary [iss::check::read_summary $file]
    puts "  [dict size $summary] results: [join [dict keys $summary] {, }]"
    expect {[dict size $summary] == 9} "[dict size $summary] results, not 9"
    foreach {name status value} {
        enc_100f Pass 98.869
        charge_gain Pass 42.495
        nonlinearity Pass 1.074
        rise_time Pass 21.342
        supply_current Pass 9.357
        area Skip {}
        leakage_baseline_shift Pass 2643.040
        baseline_sigma Pass 0.005
        reset_decay Pass 5.386
    } {
        expect {[dict exists $summary $name]} "no result $name"
        set entry [dict get $summary $name]
        expect {[dict get $entry status] eq $status} "$name: status [dict get $entry status], not $status"
        expect {[dict get $entry value] eq $value} "$name: value '[dict get $entry value]', not '$value'"
    }
}

case check_summary_layout {
    set summary [iss::check::read_summary [file join $::resultsCases summary_layout.md]]
    puts "  $summary"
    expect {[dict size $summary] == 2} "[dict size $summary] results, not 2"
    expect {[dict get $summary area] eq {status Pass value 2465.201}} "area is '[dict get $summary area]'"
    expect {[dict get $summary enc_100f] eq {status Skip value {}}} "enc_100f is '[dict get $summary enc_100f]'"
}

case check_summary_missing_file_fails {
    results_expect_failure {
        iss::check::read_summary [file join $::resultsDir nowhere summary.md]
    } {CACE wrote no summary} "missing summary"
}

case check_summary_no_table_fails {
    set file [file join $::resultsCases summary_no_table.md]
    results_expect_failure {iss::check::read_summary $file} {summary_no_table\.md: no summary table} "summary without a table"
}

case check_summary_short_line_fails {
    # drop the Typ Target cell of the charge_gain line
    set file [results_variant summary_schematic.md summary_short_line.md \
        "| 42.495 mV/fC |            \u00e2\u0080\u008b |" "| 42.495 mV/fC |"]
    results_expect_failure {iss::check::read_summary $file} {unparsed summary line '\| charge_gain } "a line of nine cells"
}

case check_summary_long_line_fails {
    set file [results_variant summary_schematic.md summary_long_line.md "|   9.357 uA |" "|   9.357 | uA |"]
    results_expect_failure {iss::check::read_summary $file} {unparsed summary line '\| supply_current } "a line of eleven cells"
}

case check_summary_unknown_status_fails {
    set file [results_variant summary_layout.md summary_unknown_status.md "|   Pass " "|   Done "]
    results_expect_failure {iss::check::read_summary $file} {no status for area} "a status that CACE does not give"
}

case check_summary_header_without_status_fails {
    set file [results_variant summary_layout.md summary_no_status.md "|  Status  |" "|  Verdict |"]
    results_expect_failure {iss::check::read_summary $file} {no Status column or not ten columns} "a header without Status"
}

# ---- simulation_summary.csv ----

case check_values_by_corner {
    set values [iss::check::read_values [file join $::resultsCases charge_gain.csv] charge_gain ""]
    puts "  $values"
    set wanted {{tt 5.020e+13} {ss_cold 4.249e+13} {ss_hot 4.252e+13} {ff_cold 5.983e+13} {ff_hot 5.980e+13}}
    expect {$values eq $wanted} "values '$values', not '$wanted'"
}

case check_values_single_corner {
    set values [iss::check::read_values [file join $::resultsCases baseline_sigma.csv] baseline_sigma tt]
    puts "  $values"
    expect {$values eq {{tt 4.588e-03}}} "values '$values', not {tt 4.588e-03}"
}

case check_values_missing_file_fails {
    results_expect_failure {
        iss::check::read_values [file join $::resultsDir nowhere simulation_summary.csv] charge_gain ""
    } {CACE wrote no simulation summary} "missing simulation summary"
}

case check_values_missing_column_fails {
    set file [file join $::resultsCases charge_gain.csv]
    results_expect_failure {iss::check::read_values $file enc_100f ""} {no column enc_100f in 'run,corner,charge_gain'} "column of another row"
}

case check_values_list_cell_fails {
    # the samples column is a list, so it is no figure
    set file [file join $::resultsCases baseline_sigma.csv]
    results_expect_failure {iss::check::read_values $file baseline_v tt} {:2: baseline_v is '\[2\.221, .*', not a finite number} "a list cell"
}

case check_values_non_numeric_fails {
    set file [results_variant charge_gain.csv values_word.csv "run_4,ff_hot,5.980e+13" "run_4,ff_hot,failed"]
    results_expect_failure {iss::check::read_values $file charge_gain ""} {:6: charge_gain is 'failed', not a finite number} "a word for a value"
}

case check_values_nan_fails {
    # a measurement that did not resolve
    set file [results_variant charge_gain.csv values_nan.csv "run_2,ss_hot,4.252e+13" "run_2,ss_hot,nan"]
    results_expect_failure {iss::check::read_values $file charge_gain ""} {:4: charge_gain is 'nan', not a finite number} "nan for a value"
}

case check_values_wrong_cell_count_fails {
    set file [results_variant charge_gain.csv values_short_row.csv "run_1,ss_cold,4.249e+13" "run_1,4.249e+13"]
    results_expect_failure {iss::check::read_values $file charge_gain ""} {:3: 2 cells, not 3} "a row without its corner"
}

case check_values_no_corner_column_fails {
    set file [file join $::resultsCases baseline_sigma.csv]
    results_expect_failure {iss::check::read_values $file baseline_sigma ""} {no corner column} "no corner column and no corner given"
}

case check_values_header_only_fails {
    set file [results_variant enc_100f.csv values_header_only.csv \
        "run_0,tt,85.750\r\nrun_1,ss_cold,76.466\r\nrun_2,ss_hot,98.869\r\nrun_3,ff_cold,71.688\r\nrun_4,ff_hot,93.344\r\n" ""]
    results_expect_failure {iss::check::read_values $file enc_100f ""} {no values of enc_100f} "a header without rows"
}

# ---- judging ----

case check_judge_max_at_limit {
    set verdicts [iss::check::judge [results_spec] {rise_time {{tt 12.0} {ff_hot 40}}}]
    results_expect_verdict [dict get $verdicts rise_time] pass ff_hot 40 "rise_time at its max"
}

case check_judge_max_just_past {
    set value [expr {40 + 1e-9}]
    set verdicts [iss::check::judge [results_spec] [list rise_time [list {tt 12.0} [list ff_hot $value]]]]
    results_expect_verdict [dict get $verdicts rise_time] fail ff_hot $value "rise_time just past its max"

    set value [expr {60 + 1e-9}]
    set verdicts [iss::check::judge [results_spec] [list charge_gain [list {tt 50.0} [list ff_cold $value]]]]
    results_expect_verdict [dict get $verdicts charge_gain] fail ff_cold $value "charge_gain just past its max"
}

case check_judge_min_at_limit {
    set verdicts [iss::check::judge [results_min_only_spec] {reset_decay {{tt 7.3} {ff_hot 3}}}]
    results_expect_verdict [dict get $verdicts reset_decay] pass ff_hot 3 "a min row at its min"
}

case check_judge_min_just_under {
    set value [expr {3 - 1e-9}]
    set verdicts [iss::check::judge [results_min_only_spec] [list reset_decay [list {tt 7.3} [list ff_hot $value]]]]
    results_expect_verdict [dict get $verdicts reset_decay] fail ff_hot $value "a min row just under its min"

    set verdicts [iss::check::judge [results_spec] [list reset_decay [list {tt 7.3} [list ff_hot $value]]]]
    expect {[dict get $verdicts reset_decay status] eq "fail"} "reset_decay just under 3 us is [dict get $verdicts reset_decay status]"

    set value [expr {40 - 1e-9}]
    set verdicts [iss::check::judge [results_spec] [list charge_gain [list {tt 50.0} [list ss_cold $value]]]]
    results_expect_verdict [dict get $verdicts charge_gain] fail ss_cold $value "charge_gain just under its min"
}

case check_judge_order {
    set items {{tt 21.3} {ss_cold 12.3} {ff_hot 35.1} {ss_hot 16.5}}
    set orders [list $items [lreverse $items] [lsort -index 1 -real $items] [lsort -index 1 -real -decreasing $items]]
    foreach order $orders {
        set verdict [dict get [iss::check::judge [results_spec] [list rise_time $order]] rise_time]
        puts "  [lmap item $order {lindex $item 0}]: least [dict get $verdict least], greatest [dict get $verdict greatest]"
        expect {[dict get $verdict least] eq {ss_cold 12.3}} "least [dict get $verdict least], not ss_cold 12.3"
        expect {[dict get $verdict greatest] eq {ff_hot 35.1}} "greatest [dict get $verdict greatest], not ff_hot 35.1"
        expect {[dict get $verdict worst] eq {ff_hot 35.1}} "worst [dict get $verdict worst], not ff_hot 35.1"
    }
    foreach order $orders {
        set verdict [dict get [iss::check::judge [results_min_only_spec] [list reset_decay $order]] reset_decay]
        expect {[dict get $verdict worst] eq {ss_cold 12.3}} "min row: worst [dict get $verdict worst], not ss_cold 12.3"
    }
}

case check_judge_two_sided_worst_max_side {
    # 1.0 above 40 is 2.5% of the min, 1.2 below 60 is 2% of the max
    set items {{ss_cold 41.0} {ff_cold 58.8}}
    foreach order [list $items [lreverse $items]] {
        set verdict [dict get [iss::check::judge [results_spec] [list charge_gain $order]] charge_gain]
        results_expect_verdict $verdict pass ff_cold 58.8 "charge_gain $order"
    }
}

case check_judge_two_sided_worst_min_side {
    # 1.0 above 40 is 2.5% of the min, 1.6 below 60 is 2.7% of the max
    set items {{ss_cold 41.0} {ff_cold 58.4}}
    foreach order [list $items [lreverse $items]] {
        set verdict [dict get [iss::check::judge [results_spec] [list charge_gain $order]] charge_gain]
        results_expect_verdict $verdict pass ss_cold 41.0 "charge_gain $order"
    }
}

case check_judge_stretch_missed {
    set figures {
        enc_400f {{tt 235.7} {ss_hot 310.0}}
        leakage_baseline_shift {{tt 2205.0} {ff_hot 2643.04}}
        baseline_sigma {{tt 0.012}}
        enc_100f {{tt 85.8} {ss_hot 310.0}}
    }
    set verdicts [iss::check::judge [results_spec] $figures]
    results_expect_verdict [dict get $verdicts enc_400f] missed ss_hot 310.0 "stretch enc_400f"
    results_expect_verdict [dict get $verdicts leakage_baseline_shift] missed ff_hot 2643.04 "stretch leakage_baseline_shift"
    results_expect_verdict [dict get $verdicts baseline_sigma] missed tt 0.012 "stretch baseline_sigma"
    results_expect_verdict [dict get $verdicts enc_100f] fail ss_hot 310.0 "binding enc_100f at the same figure"
    expect {[dict get $verdicts enc_400f kind] eq "stretch"} "enc_400f is not marked stretch"

    set verdicts [iss::check::judge [results_spec] {enc_400f {{ss_hot 265.5}}}]
    results_expect_verdict [dict get $verdicts enc_400f] pass ss_hot 265.5 "stretch enc_400f within its limit"
}

case check_judge_empty_fails {
    results_expect_failure {iss::check::judge [results_spec] {rise_time {}}} {no figure for rise_time} "a row without figures"
}

case check_judge_nan_not_passed {
    # a figure that is no number must never pass its row
    set code [catch {iss::check::judge [results_spec] {rise_time {{tt NaN}}}} result]
    if {$code} {
        puts "  failed: $result"
        expect {$::errorCode eq "ISS"} "an internal error, not a clean failure: $result"
    } else {
        puts "  rise_time at NaN: [dict get $result rise_time status]"
        expect {[dict get $result rise_time status] ne "pass"} "rise_time passes with a NaN figure"
    }
}

# ---- agreement with the bench ----

case check_compare_within_five_percent {
    foreach {value reference ok} {
        1.0499 1.0 1
        0.9501 1.0 1
        1.0501 1.0 0
        0.9499 1.0 0
        -1.0499 -1.0 1
        -1.0501 -1.0 0
    } {
        set entry [iss::check::compare supply_current tt $value $reference 0.05]
        set gap [expr {($value - $reference) / abs($reference)}]
        puts [format "  %s against %s: gap %+.2f%%, within %s" $value $reference [expr {100 * [dict get $entry gap]}] [dict get $entry ok]]
        expect {[dict get $entry ok] == $ok} "$value against $reference: within is [dict get $entry ok], not $ok"
        expect {[results_near [dict get $entry gap] $gap]} "$value against $reference: gap [dict get $entry gap], not $gap"
        expect {[dict get $entry cace] == $value && [dict get $entry bench] == $reference} "the entry does not keep both figures: $entry"
    }
}

case check_agreement_enc_ten_percent {
    set bench {noise {tt {cd=100f {enc_e 100.0}}} pulse {tt {cd=100f {gain_mv_fc 50.0}}}}
    foreach {value ok} {109.99 1 90.01 1 110.01 0 89.99 0} {
        set entries [iss::check::agreement [results_spec] [list enc_100f [list [list tt $value]]] $bench]
        set entry [lindex $entries 0]
        puts [format "  enc_100f %s against 100: gap %+.2f%%, within %s" $value [expr {100 * [dict get $entry gap]}] [dict get $entry ok]]
        expect {[llength $entries] == 1} "[llength $entries] entries, not 1"
        expect {[dict get $entry tolerance] == 0.10} "ENC tolerance [dict get $entry tolerance], not 0.10"
        expect {[dict get $entry ok] == $ok} "enc_100f $value against 100: within is [dict get $entry ok], not $ok"
    }

    # the same 7% gap holds for ENC and not for the gain
    set entries [iss::check::agreement [results_spec] {enc_100f {{tt 107.0}} charge_gain {{tt 53.5}}} $bench]
    set ok [dict create {*}[concat {*}[lmap entry $entries {list [dict get $entry row] [dict get $entry ok]}]]]
    puts "  7% gap: $ok"
    expect {[dict get $ok enc_100f] == 1} "a 7% gap on enc_100f is outside 10%"
    expect {[dict get $ok charge_gain] == 0} "a 7% gap on charge_gain is within 5%"
}

case check_compare_zero_reference_fails {
    results_expect_failure {iss::check::compare supply_current tt 9.152 0 0.05} {gives 0 for supply_current at tt} "zero reference"
    results_expect_failure {iss::check::compare supply_current tt 9.152 0.0 0.05} {gives 0 for supply_current at tt} "zero reference 0.0"
}

case check_agreement_missing_bench_figure_fails {
    set bench {noise {tt {cd=400f {enc_e 235.0}}}}
    results_expect_failure {
        iss::check::agreement [results_spec] {enc_100f {{tt 85.75}}} $bench
    } {the bench noise printed no enc_e at tt cd=100f} "no bench figure at 100 fF"
    results_expect_failure {
        iss::check::agreement [results_spec] {baseline_sigma {{tt 0.004588}}} {op {tt {{} {baseline_v 2.227}}}}
    } {the bench op printed no baseline_v at tt} "no bench sigma"
}

# ---- signoff sim output ----

set resultsSimOutput {noise ss_hot cd=400f: charge=1e-15, enc_e=258.88
noise ss_hot cd=100f: charge=1e-15, enc_e=98.12
leak tt ileak=50n: shift_mv=2205.5
op tt: idd_ua=9.152, baseline_v=2.227
op tt mismatch: idd_ua=8.8015..9.5143(sigma 0.174), baseline_v=2.2142..2.2375(sigma 0.00459)}

case check_parse_sim_lines {
    set found {}
    foreach bench {noise leak op} {
        set found [iss::sim_figures $found $bench $::resultsSimOutput]
    }
    puts "  $found"
    foreach {path value} {
        {noise ss_hot cd=400f charge} 1e-15
        {noise ss_hot cd=400f enc_e} 258.88
        {noise ss_hot cd=100f enc_e} 98.12
        {leak tt ileak=50n shift_mv} 2205.5
        {op tt {} idd_ua} 9.152
        {op tt {} baseline_v} 2.227
        {op tt sigma idd_ua} 0.174
        {op tt sigma baseline_v} 0.00459
    } {
        expect {[dict exists $found {*}$path]} "no figure at '$path'"
        expect {[dict get $found {*}$path] == $value} "'$path' is [dict get $found {*}$path], not $value"
    }
    expect {[dict keys [dict get $found op tt]] eq {{} sigma}} "op tt holds [dict keys [dict get $found op tt]], not the plain line and sigma"
    expect {[dict keys [dict get $found op tt {}]] eq {idd_ua baseline_v}} "the mismatch range went into the plain figures of op tt"
}

case check_parse_sim_one_bench {
    set found [iss::sim_figures {} leak $::resultsSimOutput]
    puts "  $found"
    expect {[dict keys $found] eq {leak}} "parsing leak gave [dict keys $found]"
}

case check_agreement_from_sim_lines {
    set bench {}
    foreach name {noise leak op} {
        set bench [iss::sim_figures $bench $name $::resultsSimOutput]
    }
    set figures {
        enc_100f {{ss_hot 98.869}}
        enc_400f {{ss_hot 265.532}}
        leakage_baseline_shift {{tt 2205.0}}
        supply_current {{tt 9.152}}
        baseline_sigma {{tt 0.004588}}
    }
    set entries [iss::check::agreement [results_spec] $figures $bench]
    puts [iss::check::agreement_table $entries]
    expect {[llength $entries] == 5} "[llength $entries] entries, not 5"
    foreach entry $entries {
        expect {[dict get $entry ok]} "[dict get $entry row] at [dict get $entry corner] is outside its tolerance: $entry"
    }
    set references [lmap entry $entries {dict get $entry bench}]
    expect {$references eq {98.12 258.88 2205.5 9.152 0.00459}} "bench figures $references"
}

# ---- the install record ----

case check_path_venv_without_cace_fails {
    set venv [file join $::resultsDir venv_empty]
    file delete -force $venv
    file mkdir [file join $venv bin]
    set record [file join $::resultsDir venv_empty.txt]
    write_text $record "installed cace 2.13.0 in $venv\n"
    results_expect_failure {iss::check::path $record} \
        "says CACE 2\\.13\\.0 is in .*venv_empty, but [file join $venv bin cace] is missing" "venv without bin/cace"
}

case check_path_cace_not_executable_fails {
    set venv [file join $::resultsDir venv_plain_file]
    file delete -force $venv
    write_text [file join $venv bin cace] "#!/bin/sh\n"
    set record [file join $::resultsDir venv_plain_file.txt]
    write_text $record "installed cace 2.13.0 in $venv\n"
    results_expect_failure {iss::check::path $record} "[file join $venv bin cace] is missing" "bin/cace not executable"
}

case check_path_installed {
    set venv [file join $::resultsDir venv_cace]
    file delete -force $venv
    write_text [file join $venv bin cace] "#!/bin/sh\nexit 1\n"
    file attributes [file join $venv bin cace] -permissions 0755
    set record [file join $::resultsDir venv_cace.txt]
    write_text $record "installed cace 2.13.0 in $venv\n"
    set path [iss::check::path $record]
    puts "  [dict get $path line]"
    expect {[dict get $path kind] eq "cace"} "kind [dict get $path kind], not cace"
    expect {[dict get $path venv] eq $venv} "venv [dict get $path venv], not $venv"
    expect {[dict get $path version] eq "2.13.0"} "version [dict get $path version], not 2.13.0"
}

case check_path_failed_record_plain {
    set record [file join $::resultsDir failed.txt]
    write_text $record "failed: pip could not reach the index\n"
    set path [iss::check::path $record]
    puts "  [dict get $path line]"
    expect {[dict get $path kind] eq "plain"} "kind [dict get $path kind], not plain"
    expect {[dict get $path reason] eq "pip could not reach the index"} "reason '[dict get $path reason]'"
}

case check_path_missing_record_fails {
    set record [file join $::resultsDir nowhere install.txt]
    results_expect_failure {iss::check::path $record} {no install record .*nowhere/install\.txt} "missing record"
}

case check_path_garbled_record_fails {
    set record [file join $::resultsDir garbled.txt]
    foreach text [list "cace 2.13.0 ready\n" "\ninstalled cace 2.13.0 in $::resultsDir\n" "installed cace in $::resultsDir\n"] {
        write_text $record $text
        results_expect_failure {iss::check::path $record} {garbled\.txt:1: not an install record} "record '[string trim $text]'"
    }
}

# ---- units and figures ----

case check_unit_factors {
    # factor from the spec unit to SI: 1 mV/fC = 1e-3 V / 1e-15 C
    set table [list \
        mV/fC    {mV/fC 1e12} \
        ns       {ns 1e-9} \
        us       {us 1e-6} \
        uA       {uA 1e-6} \
        mV       {mV 1e-3} \
        V        {V 1} \
        %        {% 0.01} \
        um^2     [list \u00b5m\u00b2 1e-12] \
        "e- rms" {{e- rms} 1}]
    dict for {name row} [dict get [results_spec] rows] {
        set unit [dict get $row unit]
        expect {[dict exists $table $unit]} "row $name: unit '$unit' is not in the table of this test"
        lassign [dict get $table $unit] spelling factor
        lassign [iss::cace::unit $unit] caceSpelling caceFactor
        puts "  $name: $unit is $caceSpelling, $caceFactor"
        expect {$caceSpelling eq $spelling} "$unit: CACE spelling '$caceSpelling', not '$spelling'"
        expect {[results_near $caceFactor $factor]} "$unit: factor $caceFactor, not $factor"
    }
}

# The sources hold the unit in UTF-8, so a shell without a UTF-8 locale
# must still read it as three characters
case check_unit_spelling_without_locale {
    set script {
        lappend auto_path [file join [pwd] lib]
        package require iss
        puts [lmap c [split [lindex [iss::cace::unit um^2] 0] {}] {scan $c %c}]
    }
    set codes [exec env -u LANG -u LC_CTYPE LC_ALL=C [info nameofexecutable] << $script]
    puts "  um^2 under LC_ALL=C: code points $codes"
    expect {$codes eq {181 109 178}} "um^2 reads as code points $codes, not those of \u00b5m\u00b2"
}

case check_unit_spelling_in_summary {
    # the unit of every Max Limit cell that CACE wrote, against the spec row
    set channel [open [file join $::resultsCases summary_schematic.md]]
    fconfigure $channel -encoding utf-8
    set lines [split [read $channel] \n]
    close $channel
    set seen 0
    foreach line $lines {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim [string map [list \u200b {}] $cell]}]
        if {[llength $cells] != 10 || ![dict exists [results_spec] rows [lindex $cells 0]]} continue
        set name [lindex $cells 0]
        regexp {^\S+ (.*)$} [lindex $cells 7] -> written
        set spelling [lindex [iss::cace::unit [dict get [results_spec] rows $name unit]] 0]
        puts "  $name: CACE wrote '$written'"
        expect {$written eq $spelling} "$name: CACE wrote '$written', the datasheet gives '$spelling'"
        incr seen
    }
    expect {$seen == 9} "$seen rows of the summary checked, not 9"
}

case check_unit_unknown_fails {
    results_expect_failure {iss::cace::unit furlongs} {unit 'furlongs' has no CACE spelling} "unknown unit"
    results_expect_failure {iss::cace::unit mv/fc} {unit 'mv/fc' has no CACE spelling} "unit in the wrong case"
}

case check_figures_by_hand {
    set spec [results_spec]
    set result {values {
        charge_gain {{tt 5.0195e13}}
        supply_current {{ff_hot 9.357e-6}}
        area {{all 2.465201e-9}}
        nonlinearity {{ff_hot 1.074e-2}}
        enc_100f {{ss_hot 98.869}}
    }}
    set figures [iss::check::figures $spec [iss::cace::plan $spec] $result {charge_gain supply_current area nonlinearity enc_100f}]
    puts "  $figures"
    foreach {row corner value} {
        charge_gain tt 50.195
        supply_current ff_hot 9.357
        area all 2465.201
        nonlinearity ff_hot 1.074
        enc_100f ss_hot 98.869
    } {
        lassign [lindex [dict get $figures $row] 0] gotCorner got
        expect {$gotCorner eq $corner} "$row: corner $gotCorner, not $corner"
        expect {[results_near $got $value]} "$row: $got, not $value"
    }
}

case check_figures_missing_row_fails {
    set spec [results_spec]
    results_expect_failure {
        iss::check::figures $spec [iss::cace::plan $spec] {values {charge_gain {{tt 5.0e13}}}} {charge_gain rise_time}
    } {the run gave no figure for rise_time} "a row that the run left out"
}

case check_figures_match_summary {
    # the csv holds four digits, the summary three decimals
    set spec [results_spec]
    set plan [iss::cace::plan $spec]
    set summary [iss::check::read_summary [file join $::resultsCases summary_schematic.md]]
    set result [dict create values [dict create \
        charge_gain [iss::check::read_values [file join $::resultsCases charge_gain.csv] charge_gain ""] \
        enc_100f [iss::check::read_values [file join $::resultsCases enc_100f.csv] enc_100f ""]]]
    set verdicts [iss::check::judge $spec [iss::check::figures $spec $plan $result {charge_gain enc_100f}]]
    set gain [dict get $verdicts charge_gain]
    set enc [dict get $verdicts enc_100f]
    puts "  charge_gain [dict get $gain least] to [dict get $gain greatest], enc_100f worst [dict get $enc worst]"
    expect {[lindex [dict get $gain least] 0] eq "ss_cold" && [results_near [lindex [dict get $gain least] 1] [dict get $summary charge_gain value] 2e-4]} \
        "charge_gain least [dict get $gain least], the summary gives [dict get $summary charge_gain value]"
    expect {[lindex [dict get $gain worst] 0] eq "ff_cold" && [results_near [lindex [dict get $gain worst] 1] 59.829 2e-4]} \
        "charge_gain worst [dict get $gain worst], not near ff_cold 59.829"
    expect {[dict get $enc worst] eq {ss_hot 98.869}} "enc_100f worst [dict get $enc worst], not ss_hot 98.869"
    expect {[dict get $enc worst] eq [list ss_hot [dict get $summary enc_100f value]]} "enc_100f worst differs from the summary"
    foreach row {charge_gain enc_100f} {
        expect {[dict get $verdicts $row status] eq "pass" && [dict get $summary $row status] eq "Pass"} \
            "$row: [dict get $verdicts $row status] here, [dict get $summary $row status] in the summary"
    }
}
