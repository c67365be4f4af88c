# Correction round and sign-off pass tests

lappend auto_path [file join $root lib]
package require iss

set roundsDir [file normalize [file join build tests rounds]]
set roundsCorners {tt ss_cold ss_hot ff_cold ff_hot}

# Stand-in models: a raw figure per row and corner, unequal across corners
proc rounds_stand_in_models {state sizes} {
    set raw {}
    set index 0
    foreach row {enc_100f enc_400f charge_gain rise_time rise_time_full_scale supply_current reset_decay} {
        foreach corner $::roundsCorners {
            incr index
            dict set raw $row $corner [expr {10.0 + $index}]
        }
    }
    dict set raw baseline_sigma tt 0.004
    return $raw
}

# Stand-in benches: the models times a known offset per row and corner
proc rounds_stand_in_simulate {offsets state pick round} {
    set rows {}
    dict for {row places} [rounds_stand_in_models $state {}] {
        dict for {corner value} $places {
            dict set rows $row $corner [expr {$value * [dict get $offsets $row $corner]}]
        }
    }
    incr ::roundsSimulated
    return [dict create rows $rows nodes {}]
}

# Stand-in search: the picks in order, the last one kept
proc rounds_stand_in_search {picks state} {
    set index [expr {min($::roundsSearched, [llength $picks] - 1)}]
    incr ::roundsSearched
    return [dict create pick [dict create point [lindex $picks $index] side 3.0 sizes {}]]
}

# Known offsets: rise 25% slow at ff_hot and 10% fast elsewhere, ENC 8% high
proc rounds_offsets {} {
    set offsets {}
    dict for {row places} [rounds_stand_in_models {} {}] {
        dict for {corner value} $places {
            set offset 1.0
            if {$row eq "rise_time"} {set offset [expr {$corner eq "ff_hot" ? 1.25 : 0.90}]}
            if {$row eq "enc_100f"} {set offset 1.08}
            if {$row eq "baseline_sigma"} {set offset 0.95}
            dict set offsets $row $corner $offset
        }
    }
    return $offsets
}

case rounds_stand_in_offset_corrected_in_one_round {
    set offsets [rounds_offsets]
    set state [dict create corrections {}]
    set ::roundsSearched 0
    set ::roundsSimulated 0
    lassign [iss::size::rounds $state 3 [list rounds_stand_in_search {{A 1} {A 1}}] \
        [list rounds_stand_in_simulate $offsets] rounds_stand_in_models] after result history
    puts "  $::roundsSimulated round(s), pick [dict get $result pick point]"
    expect {$::roundsSimulated == 1} "a pick that stays took $::roundsSimulated rounds, not 1"
    expect {[llength $history] == 1 && [dict get [lindex $history 0] same]} "the round did not record that the pick stays"

    # corrected models against the stand-in benches
    set worst 0.0
    set simulated [rounds_stand_in_simulate $offsets {} {} 0]
    dict for {row places} [rounds_stand_in_models {} {}] {
        dict for {corner raw} $places {
            set model [expr {$raw * [iss::size::correction [iss::size::local $after {A 1}] $row $corner]}]
            set error [expr {abs($model / [dict get $simulated rows $row $corner] - 1.0)}]
            set worst [expr {max($worst, $error)}]
        }
    }
    set local [iss::size::local $after {A 1}]
    puts [format "  worst corrected error %.2e, rise correction at ff_hot %.4f and at tt %.4f" $worst \
        [iss::size::correction $local rise_time ff_hot] [iss::size::correction $local rise_time tt]]
    expect {$worst < 0.01} "a corrected model is [format %.2f [expr {100 * $worst}]]% off the bench"
    expect {abs([iss::size::correction $local rise_time ff_hot] - 1.25) < 1e-9} "the rise at ff_hot is not corrected by 1.25"
    expect {abs([iss::size::correction $local rise_time tt] - 0.90) < 1e-9} "the rise at tt is not corrected by 0.90"
}

case rounds_zero_leaves_the_models {
    set before [list [dict create point {A 1} rows [dict create rise_time [dict create ff_hot 1.1 tt 0.9]]]]
    set state [dict create corrections $before]
    set ::roundsSearched 0
    set ::roundsSimulated 0
    lassign [iss::size::rounds $state 0 [list rounds_stand_in_search {{A 1}}] \
        [list rounds_stand_in_simulate [rounds_offsets]] rounds_stand_in_models] after result history
    puts "  $::roundsSimulated simulations, corrections [dict get $after corrections]"
    expect {$::roundsSimulated == 0 && ![llength $history]} "a round limit of zero simulated"
    expect {[dict get $after corrections] eq $before} "a round limit of zero changed the corrections"
    expect {[iss::size::correction [iss::size::local $after {A 1}] enc_100f tt] == 1.0} "a row without a correction is not left at 1"
}

# Run the rounds with a search that picks PICKS in turn: list of the
# count of rounds simulated, the last pick and the state after
proc rounds_run_moving {limit picks} {
    set ::roundsSearched 0
    set ::roundsSimulated 0
    lassign [iss::size::rounds [dict create corrections {}] $limit [list rounds_stand_in_search $picks] \
        [list rounds_stand_in_simulate [rounds_offsets]] rounds_stand_in_models] after result history
    return [list $::roundsSimulated [dict get $result pick point] $after]
}

case rounds_moving_pick_goes_round_again {
    # the pick moves once, then stays
    lassign [rounds_run_moving 3 {{A 1} {A 2} {A 2}}] simulated pick
    puts "  moving once: $simulated rounds, pick $pick"
    expect {$simulated == 2 && $pick eq {A 2}} "a pick that moved once did not take two rounds"

    # a pick that returns to a simulated point stops there
    lassign [rounds_run_moving 3 {{A 1} {A 2} {A 1}}] simulated pick after
    puts "  back to the first: $simulated rounds, pick $pick, [llength [dict get $after corrections]] points corrected"
    expect {$simulated == 2 && $pick eq {A 1}} "a pick back at a simulated point went round again"

    # a pick that keeps moving stops at the limit
    lassign [rounds_run_moving 2 {{A 1} {A 2} {A 3} {A 4}}] simulated pick
    puts "  moving always: $simulated rounds at a limit of 2, pick $pick"
    expect {$simulated == 2 && $pick eq {A 3}} "the round limit was not kept"
}

# Corrections of two simulated points at unequal distances
case rounds_nearest_point_corrects {
    set near [dict create M1_L 1 M1_NF 6 UNIT_L 4 M3_M 6 M4_M 2 MC row:2:5:20]
    set far [dict create M1_L 1 M1_NF 14 UNIT_L 4 M3_M 6 M4_M 2 MC row:2:10:20]
    set candidate [dict create M1_L 1 M1_NF 8 UNIT_L 4 M3_M 6 M4_M 2 MC row:2:5:20]
    set nearRows [dict create enc_400f [dict create ss_hot 0.98]]
    set farRows [dict create enc_400f [dict create ss_hot 0.95]]
    foreach order {near-first far-first} {
        set entries [list [dict create point $near rows $nearRows] [dict create point $far rows $farRows]]
        if {$order eq "far-first"} {set entries [lreverse $entries]}
        set value [iss::size::correction [iss::size::local [dict create corrections $entries] $candidate] enc_400f ss_hot]
        puts "  $order: the candidate one grid step from the near point takes $value"
        expect {$value == 0.98} "the $order order took $value, not the near point's 0.98"
    }

    # equal distances go to the latest
    set other [dict create M1_L 1 M1_NF 10 UNIT_L 4 M3_M 6 M4_M 2 MC row:2:5:20]
    set entries [list [dict create point $other rows $farRows] [dict create point $near rows $nearRows]]
    set value [iss::size::correction [iss::size::local [dict create corrections $entries] $candidate] enc_400f ss_hot]
    puts "  equal distances: the latest gives $value"
    expect {$value == 0.95} "equal distances took $value, not the latest point's 0.95"
}

# A copy of the committed values with one extracted figure replaced
proc rounds_values {name row corner value} {
    set lines {}
    foreach line [split [string trim [read_text tests/cases/sizing_values.csv]] \n] {
        if {[regexp "^$row,${corner}( |,)" $line] && [string match *,layout $line]} {
            set fields [split $line ,]
            set line [join [lreplace $fields 2 2 $value] ,]
        }
        lappend lines $line
    }
    set file [file join $::roundsDir $name.csv]
    write_text $file [join $lines \n]\n
    return $file
}

# Factors of the committed file with one factor scaled
proc rounds_factors {scale {row rise_time} {corner ff_hot}} {
    set old [iss::size::read_extraction specs/csa_extraction.txt $::roundsCorners]
    set new $old
    dict set new row $row $corner [expr {[dict get $old row $row $corner] * $scale}]
    return [list $old $new]
}

case rounds_extracted_rise_miss_sizes_again {
    set limits [dict create rise_time {{} 40} charge_gain {40 60}]
    lassign [rounds_factors 1.0] old new
    foreach {label value expected} {"40.4 ns at ff_hot" 40.4 1 "39.6 ns at ff_hot" 39.6 0} {
        set extracted [iss::rounds::extracted [rounds_values rise_$value rise_time ff_hot $value]]
        set reasons [iss::rounds::reasons $limits $extracted $old $new]
        puts "  $label: [expr {[llength $reasons] ? [join $reasons {; }] : {holds}}]"
        expect {([llength $reasons] > 0) == $expected} "$label [expr {$expected ? {did not size again} : {sized again}}]"
    }

    # a gain just under its least value
    set extracted [iss::rounds::extracted [rounds_values gain_low charge_gain ss_hot 39.9]]
    set reasons [iss::rounds::reasons $limits $extracted $old $new]
    puts "  39.9 mV/fC at ss_hot: [join $reasons {; }]"
    expect {[llength $reasons] == 1} "a gain under 40 mV/fC did not size again"
}

case rounds_factor_moved_past_two_percent_sizes_again {
    set limits [dict create rise_time {{} 40}]
    set extracted [iss::rounds::extracted tests/cases/sizing_values.csv]
    foreach {scale expected} {1.021 1 0.979 1 1.019 0 0.981 0} {
        lassign [rounds_factors $scale] old new
        set reasons [iss::rounds::reasons $limits $extracted $old $new]
        puts "  rise factor times $scale: [expr {[llength $reasons] ? [join $reasons {; }] : {holds}}]"
        expect {([llength $reasons] > 0) == $expected} "a move of [format %+.1f%% [expr {100 * ($scale - 1)}]] gave [llength $reasons] reasons"
    }
    lassign [rounds_factors 1.0] old new
    dict set new coupling_ff [expr {[dict get $old coupling_ff] * 1.03}]
    set reasons [iss::rounds::reasons $limits $extracted $old $new]
    puts "  coupling times 1.03: [join $reasons {; }]"
    expect {[llength $reasons] == 1} "a coupling 3% up did not size again"
}

case rounds_report_without_rows_fails {
    set header "row,where,value,unit,netlist"
    foreach {label text} [list \
        "a missing report" {} \
        "another header" "row,value\nrise_time,25\n" \
        "a garbled line" "$header\nrise_time,tt cd=100f,fast,ns,layout\n"] {
        set file [file join $::roundsDir report_[string map {" " _} $label].csv]
        if {$text ne ""} {write_text $file $text} else {file delete $file}
        set failed [catch {iss::rounds::extracted $file} message]
        puts "  $label: [expr {$failed ? $message : {accepted}}]"
        expect {$failed} "$label was accepted"
    }

    # a report without the rise rows
    set file [file join $::roundsDir report_no_rise.csv]
    write_text $file "$header\ncharge_gain,tt cd=100f,48.9,mV/fC,layout\n"
    set extracted [iss::rounds::extracted $file]
    lassign [rounds_factors 1.0] old new
    set failed [catch {iss::rounds::reasons [dict create rise_time {{} 40}] $extracted $old $new} message]
    puts "  no rise rows, judged: [expr {$failed ? $message : {accepted}}]"
    expect {$failed && [string match *rise_time* $message]} "a report without rise_time was judged"
    set schematic [dict create rise_time [dict create tt 20.0]]
    set failed [catch {iss::rounds::factors $extracted $schematic {tt}} message]
    puts "  no rise rows, factors: [expr {$failed ? $message : {accepted}}]"
    expect {$failed} "factors were taken from a report without the rows"
}

case rounds_corrections_file {
    set corrections {}
    set index 0
    foreach row {enc_100f enc_400f charge_gain rise_time rise_time_full_scale supply_current reset_decay} {
        foreach corner $::roundsCorners {
            incr index
            dict set corrections $row $corner [expr {0.9 + 0.01 * $index}]
        }
    }
    dict set corrections baseline_sigma tt 1.05
    set file [file join $::roundsDir corrections.txt]
    file mkdir $::roundsDir
    set second [dict replace $corrections rise_time [dict create tt 1 ss_cold 1 ss_hot 1 ff_cold 1 ff_hot 1.3]]
    set entries [list [dict create point {M1_L 1 MC row:2:5:20} rows $corrections] \
        [dict create point {M1_L 2 MC none} rows $second]]
    iss::rounds::write_corrections $file $entries $::roundsCorners "iss size csa -rounds 1"
    set back [iss::rounds::read_corrections $file $::roundsCorners]
    expect {[llength $back] == 2} "[llength $back] points read back, not 2"
    lassign $back first last
    expect {[dict get $first point] eq {M1_L 1 MC row:2:5:20} && [dict get $last point] eq {M1_L 2 MC none}} \
        "the points did not read back in order: [dict get $first point], [dict get $last point]"
    expect {[dict get $first rows rise_time ff_hot] == 1.1 && [dict get $last rows rise_time ff_hot] == 1.3
        && [dict get $first rows baseline_sigma tt] == 1.05} "the corrections did not read back: [dict get $first rows rise_time]"
    puts "  wrote and read back [llength $back] points"

    set good [read_text $file]
    foreach {label text} [list \
        "a missing correction" [regsub -line {^(rise_time\s+\S+ \S+ \S+ \S+) \S+$} $good {\1}] \
        "a word for a correction" [regsub -line {^(charge_gain\s+)\S+} $good {\1high}] \
        "a negative correction" [regsub -line {^(enc_100f\s+)\S+} $good {\1-1.0}] \
        "an unknown row" [regsub -line {^enc_400f} $good {gain_db}] \
        "a garbled point" [regsub -line {^point M1_L=1} $good {point M1_L:1}] \
        "no point" [regsub -all -line {^point .*$} $good {}] \
        "no baseline sigma" [regsub -line {^baseline_sigma.*$} $good {}]] {
        set garbled [file join $::roundsDir garbled.txt]
        write_text $garbled $text
        set failed [catch {iss::rounds::read_corrections $garbled $::roundsCorners} message]
        puts "  $label: [expr {$failed ? $message : {accepted}}]"
        expect {$failed} "$label was accepted"
    }
    expect {[catch {iss::rounds::read_corrections [file join $::roundsDir none.txt] $::roundsCorners}]} \
        "a missing corrections file was accepted"
}

# The committed corrections against the benches of the committed pick
case rounds_committed_corrections_match_the_benches {
    set state [size_state]
    set text [read_text design/csa/params.tcl]
    set simulated [iss::rounds::simulate $state $text [file join $::roundsDir committed]]
    set raw [iss::size::raw_models $state [iss::size::evaluate $state $text]]
    set fresh [iss::rounds::corrections $raw [dict get $simulated rows]]
    set point [size_committed_point]
    set committed {}
    foreach entry [iss::rounds::read_corrections specs/csa_corrections.txt $::roundsCorners] {
        if {[dict get $entry point] eq $point} {set committed [dict get $entry rows]}
    }
    expect {[llength $committed]} "specs/csa_corrections.txt holds no corrections of the committed point [iss::size::point_text $point]"
    set worst {0 {}}
    dict for {row places} $fresh {
        dict for {corner value} $places {
            set error [expr {$value / [dict get $committed $row $corner] - 1.0}]
            if {abs($error) > abs([lindex $worst 0])} {set worst [list $error "$row at $corner"]}
        }
    }
    puts [format "  largest change of a correction %+.2f%% (%s)" [expr {100 * [lindex $worst 0]}] [lindex $worst 1]]
    expect {abs([lindex $worst 0]) < 0.005} "the committed corrections are not those of the committed pick's benches"
}

# Coupling of an extracted netlist: in to out apart from the rest of in's
# wiring, and the wiring on ibias
case rounds_coupling_of_a_netlist {
    set folder [file join build tests rounds coupling]
    file mkdir $folder
    set netlist [file join $folder csa.spice]
    set ibias "C6 ibias vss 4e-14\nC7 vss ibias__label3xt1 2e-14\nC8 ibias ibias__label3xt1 1e-15\nC9 ibiasx vss 1e-15\n"
    write_text $netlist "* test case\nC1 in out 3e-16\nC2 out__label2xt1 in__label0xt1 2e-16\nC3 in vss 5e-15\nC4 out vss 9e-15\nC5 inx out 1e-15\n$ibias"
    lassign [iss::rounds::coupling $netlist] coupling wiring reference
    puts "  coupling [expr {$coupling * 1e15}] fF, wiring [expr {$wiring * 1e15}] fF, ibias [expr {$reference * 1e15}] fF, by hand 0.5, 5 and 60 fF"
    expect {abs($coupling - 0.5e-15) < 1e-21 && abs($wiring - 5e-15) < 1e-21} "coupling $coupling and wiring $wiring"
    expect {abs($reference - 60e-15) < 1e-21} "ibias wiring $reference"

    # no capacitance between in and out or on ibias, and no file, fail
    write_text $netlist "* test case\nC3 in vss 5e-15\n$ibias"
    expect {[catch {iss::rounds::coupling $netlist} message]} "a netlist without in-to-out capacitance was accepted"
    puts "  without coupling: $message"
    write_text $netlist "* test case\nC1 in out 3e-16\nC8 ibias ibias__label3xt1 1e-15\n"
    expect {[catch {iss::rounds::coupling $netlist} message]} "a netlist without wiring on ibias was accepted"
    puts "  without ibias wiring: $message"
    expect {[catch {iss::rounds::coupling [file join $folder none.spice]} message]} "a missing netlist was accepted"
    puts "  missing: $message"
    write_text $netlist "* test case\nC1 in out 3e-16\nC6 in out 0.3f\n$ibias"
    expect {[catch {iss::rounds::coupling $netlist} message]} "a capacitor with a unit suffix was accepted"
    puts "  garbled: $message"
}
