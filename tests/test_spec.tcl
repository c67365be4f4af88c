# Spec file tests

lappend auto_path [file join $root lib]
package require iss
package require json

set specDir [file normalize [file join build tests spec]]
set specFile specs/csa.yaml
set lockedFiles {signoff/csa.limits.toml signoff/csa.toml}

# Read the locked toml files, through the reader of iss
proc spec_locked {files} {
    return [iss::spec::locked $files]
}

# Differences between a spec read by iss::spec::read and the locked rows
proc spec_differences {spec locked} {
    return [iss::spec::differences $spec $locked 1]
}

# Differences of a spec file against locked files; a file that does not read is one
proc spec_file_differences {file {files {}}} {
    if {![llength $files]} {
        set files $::lockedFiles
    }
    set locked [spec_locked $files]
    if {[catch {iss::spec::read $file} spec]} {
        puts "  $spec"
        return [list "spec file does not read: $spec"]
    }
    return [spec_differences $spec $locked]
}

# Write a copy of the spec file with text replaced, each piece found exactly once
proc spec_variant {name args} {
    set text [replace_once [read_text $::specFile] $args "the spec file"]
    set file [file join $::specDir $name.yaml]
    write_text $file $text
    return $file
}

# Write a copy of the spec file without one row
proc spec_without_row {name row} {
    set text [read_text $::specFile]
    if {[regsub "\n  $row:\n(    \[^\n\]*\n)+" $text "\n" text] != 1} {
        error "the spec file has no row $row to drop"
    }
    set file [file join $::specDir $name.yaml]
    write_text $file $text
    return $file
}

# The reader's message for a file that it must refuse
proc spec_refusal {file} {
    if {![catch {iss::spec::read $file} message options]} {
        error "$file was read, but must be refused"
    }
    if {[dict get $options -errorcode] ne "ISS"} {
        error "$file failed without iss::fail: $message"
    }
    puts "  refused: $message"
    return $message
}

# The reader's spec of a file that it must accept
proc spec_accepted {file} {
    if {[catch {iss::spec::read $file} spec]} {
        error "$file must be read, but: $spec"
    }
    puts "  accepted $file"
    return $spec
}

case spec_matches_locked_limits {
    set differences [spec_file_differences $::specFile]
    expect {![llength $differences]} "spec file differs from the locked limits: [join $differences {; }]"

    # same count of rows and corners on both sides
    set spec [iss::spec::read $::specFile]
    set locked [spec_locked $::lockedFiles]
    expect {[dict size [dict get $spec rows]] == 11} "spec file has [dict size [dict get $spec rows]] rows, not 11"
    expect {[dict size [dict get $locked rows]] == 11} "locked files have [dict size [dict get $locked rows]] rows, not 11"
    expect {[llength [dict get $spec corners]] == 5} "spec file has [llength [dict get $spec corners]] corners, not 5"
}

case spec_comment_names_locked_file {
    set text [read_text $::specFile]
    expect {[string first "signoff/csa.limits.toml" $text] >= 0} "the spec file's comment does not name the locked limits"
}

case spec_drift_is_reported {
    set drifts [list \
        enc_310 [spec_variant drift_enc_310 "enc_100f:\n    figure: noise.enc_e\n    max: 300" "enc_100f:\n    figure: noise.enc_e\n    max: 310"] "row enc_100f: max" \
        rise_min [spec_variant drift_rise_min "figure: pulse.rise_ns\n" "figure: pulse.rise_ns\n    min: 1\n"] "row rise_time: min" \
        unit [spec_variant drift_unit "unit: uA" "unit: mA"] "row supply_current: unit" \
        at [spec_variant drift_at "at: {cd: 400f}" "at: {cd: 100f}"] "row enc_400f: at cd" \
        kind [spec_variant drift_kind "max: 8000\n    unit: um^2\n    kind: binding" "max: 8000\n    unit: um^2\n    kind: stretch\n    held: true"] "row area: kind" \
        samples [spec_variant drift_samples "samples: 40" "samples: 20"] "row baseline_sigma: samples" \
        vdd [spec_variant drift_vdd "name: ss_cold\n    process: ss\n    vdd: 3.0" "name: ss_cold\n    process: ss\n    vdd: 3.1"] "corner ss_cold: vdd" \
        cap [spec_variant drift_cap "name: ff_hot\n    process: ff\n    vdd: 3.6\n    temp: 85\n    res: low\n    cap: low" \
            "name: ff_hot\n    process: ff\n    vdd: 3.6\n    temp: 85\n    res: low\n    cap: nominal"] "corner ff_hot: cap" \
        corner_name [spec_variant drift_corner_name "name: ff_cold" "name: ff_cool"] "corner ff_cool: in the spec file only" \
        dropped_row [spec_without_row drift_dropped leakage_baseline_shift] "leakage_baseline_shift" \
    ]
    foreach {label file expected} $drifts {
        puts "drift $label"
        set differences [spec_file_differences $file]
        expect {[llength $differences]} "drift $label was not reported"
        expect {[string first $expected [join $differences \n]] >= 0} \
            "drift $label was reported without '$expected': [join $differences {; }]"
    }
}

case spec_drift_of_a_row_dropped_after_reading {
    set spec [iss::spec::read $::specFile]
    set locked [spec_locked $::lockedFiles]

    # drop a row from each side in turn
    dict unset spec rows enc_400f
    set differences [spec_differences $spec $locked]
    expect {"row enc_400f: in the locked limits only" in $differences} "a row missing from the spec was not reported: $differences"

    set spec [iss::spec::read $::specFile]
    dict unset locked rows reset_decay
    set differences [spec_differences $spec $locked]
    expect {"row reset_decay: in the spec file only" in $differences} "a row missing from the locked limits was not reported: $differences"
}

case spec_drift_of_the_locked_file_is_reported {
    set text [read_text signoff/csa.limits.toml]
    set copy [file join $::specDir csa.limits.toml]

    # an extra locked row
    write_text $copy "$text\n\[\[spec\]\]\nname = \"gain_db\"\nfigure = \"ac.gain_db\"\nmin = 60\nunit = \"dB\"\n"
    set differences [spec_file_differences $::specFile [list $copy signoff/csa.toml]]
    expect {"row gain_db: in the locked limits only" in $differences} "an extra locked row was not reported: $differences"

    # a locked key that the spec file cannot carry
    set changed [string map {"max = 2\n" "max = 2\ntyp = 1\n"} $text]
    expect {$changed ne $text} "the locked limits hold no 'max = 2' line"
    write_text $copy $changed
    set differences [spec_file_differences $::specFile [list $copy signoff/csa.toml]]
    expect {[string first "row nonlinearity: locked key 'typ'" [join $differences \n]] >= 0} "an extra locked key was not reported: $differences"
}

case spec_locked_file_garbled_or_missing_fails {
    set copy [file join $::specDir garbled.limits.toml]
    write_text $copy "kit = \"sky130\"\n\[\[corner\]\nname = tt\n"
    expect {[catch {spec_file_differences $::specFile [list $copy signoff/csa.toml]} message]} "a garbled locked file was compared"
    puts "  garbled: [lindex [split $message \n] end-1]"
    expect {[catch {spec_file_differences $::specFile [list [file join $::specDir none.toml] signoff/csa.toml]} message]} "a missing locked file was compared"
    puts "  missing: [lindex [split $message \n] end-1]"
}

case spec_missing_file_fails {
    set message [spec_refusal [file join $::specDir none.yaml]]
    expect {[string match "*none.yaml does not exist*" $message]} "unexpected message: $message"
}

case spec_garbled_yaml_fails {
    foreach {name text} {
        bracket "kit: sky130\nrows: \[1, 2\n"
        words "kit sky130 corners rows\n"
        empty ""
        tab "kit: sky130\n\tcorners: x\n"
    } {
        set file [file join $::specDir garbled_$name.yaml]
        write_text $file [subst -nocommands -novariables $text]
        set message [spec_refusal $file]
        expect {[string first $file $message] >= 0} "the message does not name the file: $message"
    }

    # a file cut in half
    set text [read_text $::specFile]
    set file [file join $::specDir garbled_half.yaml]
    write_text $file [string range $text 0 [expr {[string length $text] / 2}]]
    spec_refusal $file
}

case spec_nokit_fails {
    set message [spec_refusal [spec_variant nokit "kit: sky130" "kit: nokit"]]
    expect {[string match "*kit 'nokit' is not on this machine (sky130)" $message]} "unexpected message: $message"
}

case spec_unknown_row_fails {
    set message [spec_refusal [spec_variant unknown_row "rows:\n" "rows:\n  gain_db:\n    figure: ac.gain_db\n    min: 60\n    unit: dB\n    kind: binding\n    margin: 0\n"]]
    expect {[string match "*unknown row 'gain_db'*" $message]} "unexpected message: $message"
}

case spec_missing_row_fails {
    set message [spec_refusal [spec_without_row missing_row reset_decay]]
    expect {[string match "*row reset_decay is missing" $message]} "unexpected message: $message"
}

case spec_margin_just_outside_fails {
    foreach {name margin} {one 1.0 negative -0.1 word ten empty ''} {
        set message [spec_refusal [spec_variant margin_$name "max: 40\n    unit: ns\n    at: {cd: 100f}\n    kind: binding\n    margin: 0.10\n  rise_time_full_scale" \
            "max: 40\n    unit: ns\n    at: {cd: 100f}\n    kind: binding\n    margin: $margin\n  rise_time_full_scale"]]
        expect {[string first "row rise_time" $message] >= 0} "the message does not name the row: $message"
    }
}

case spec_margin_just_inside_accepted {
    foreach {name margin low high} {high 0.99 {} 0.4 zero 0.0 {} 40.0} {
        set spec [spec_accepted [spec_variant margin_$name "max: 40\n    unit: ns\n    at: {cd: 100f}\n    kind: binding\n    margin: 0.10\n  rise_time_full_scale" \
            "max: 40\n    unit: ns\n    at: {cd: 100f}\n    kind: binding\n    margin: $margin\n  rise_time_full_scale"]]
        set limits [iss::spec::limits $spec rise_time]
        puts "  margin $margin: rise_time $limits"
        expect {[lindex $limits 0] eq $low && abs([lindex $limits 1] - $high) < 1e-9} "margin $margin gives $limits, not {$low $high}"
    }
}

case spec_margin_closing_the_window_fails {
    # margin 0.2 brings both limits to 48 mV/fC
    set inside [spec_variant window_inside "margin: 0.02" "margin: 0.19"]
    set limits [iss::spec::limits [spec_accepted $inside] charge_gain]
    puts "  margin 0.19: charge_gain $limits"
    set message [spec_refusal [spec_variant window_closed "margin: 0.02" "margin: 0.2"]]
    expect {[string match "*row charge_gain*no room*" $message]} "unexpected message: $message"
}

case spec_min_not_below_max_fails {
    foreach {name min} {equal 60 above 61} {
        set message [spec_refusal [spec_variant min_$name "min: 40\n    max: 60" "min: $min\n    max: 60"]]
        expect {[string match "*row charge_gain has min $min not below max 60" $message]} "unexpected message: $message"
    }
    set spec [spec_accepted [spec_variant min_below "min: 40\n    max: 60\n    unit: mV/fC\n    at: {cd: 100f}\n    kind: binding\n    margin: 0.02" \
        "min: 59.9\n    max: 60\n    unit: mV/fC\n    at: {cd: 100f}\n    kind: binding\n    margin: 0"]]
    expect {[iss::spec::limits $spec charge_gain] eq {59.9 60.0}} "min 59.9 max 60 gives [iss::spec::limits $spec charge_gain]"
}

case spec_bad_limits_fail {
    foreach {name from to expected} {
        no_limit "max: 40\n    unit: ns\n    at: {cd: 100f}\n    kind: binding\n    margin: 0.10\n  rise_time_full_scale" "unit: ns\n    at: {cd: 100f}\n    kind: binding\n    margin: 0.10\n  rise_time_full_scale" "row rise_time has neither min nor max"
        word_limit "max: 8000" "max: eight" "row area has a max that is not a number: 'eight'"
        empty_limit "max: 8000" "max: ''" "row area has a max that is not a number: ''"
        negative_limit "min: 3" "min: -3" "row reset_decay has a negative min"
    } {
        set message [spec_refusal [spec_variant $name [subst -nocommands -novariables $from] [subst -nocommands -novariables $to]]]
        expect {[string first $expected $message] >= 0} "unexpected message: $message"
    }
}

case spec_bad_row_fields_fail {
    foreach {name from to expected} {
        unknown_key "max: 8000" "max: 8000\n    typ: 5000" "row area has an unknown key 'typ'"
        kind "max: 8000\n    unit: um^2\n    kind: binding" "max: 8000\n    unit: um^2\n    kind: soft" "row area has kind 'soft'"
        held_binding "max: 8000\n    unit: um^2\n    kind: binding" "max: 8000\n    unit: um^2\n    kind: binding\n    held: true" "row area is binding"
        held_missing "kind: stretch\n    held: false\n" "kind: stretch\n" "stretch row leakage_baseline_shift needs held"
        held_word "kind: stretch\n    held: false\n" "kind: stretch\n    held: maybe\n" "row leakage_baseline_shift has held 'maybe'"
        reason_renamed "    reason: the output rails" "    about: the output rails" "row leakage_baseline_shift has an unknown key 'about'"
        no_figure "    figure: csa.area_um2\n" "" "row area has no figure"
        no_unit "    unit: um^2\n" "" "row area has no unit"
        samples "samples: 40" "samples: forty" "row baseline_sigma has samples 'forty'"
        statistic "    statistic: sigma\n" "" "row baseline_sigma needs both samples and statistic"
    } {
        set message [spec_refusal [spec_variant $name [subst -nocommands -novariables $from] [subst -nocommands -novariables $to]]]
        expect {[string first $expected $message] >= 0} "unexpected message for $name: $message"
    }

    # a stretch row that is not held must give a reason
    set text [read_text $::specFile]
    regsub {\n    reason: [^\n]*} $text "" text
    set file [file join $::specDir reason_dropped.yaml]
    write_text $file $text
    set message [spec_refusal $file]
    expect {[string first "row leakage_baseline_shift is not held and needs a reason" $message] >= 0} "unexpected message: $message"
}

case spec_bad_corners_fail {
    foreach {name from to expected} {
        no_vdd "name: tt\n    process: tt\n    vdd: 3.3\n" "name: tt\n    process: tt\n" "corner 'tt' has no vdd"
        process "name: tt\n    process: tt" "name: tt\n    process: sf" "corner 'tt' has an unknown process 'sf'"
        cap "temp: 27\n    res: nominal\n    cap: nominal" "temp: 27\n    res: nominal\n    cap: typical" "corner 'tt' has cap 'typical'"
        res "temp: 27\n    res: nominal" "temp: 27\n    res: mid" "corner 'tt' has res 'mid'"
        vdd_word "vdd: 3.3" "vdd: high" "corner 'tt' has a vdd that is not a number"
        unknown_key "temp: 27\n" "temp: 27\n    skew: 0\n" "corner 'tt' has an unknown key 'skew'"
        twice "name: ff_hot" "name: ff_cold" "corner 'ff_cold' is given twice"
    } {
        set message [spec_refusal [spec_variant corner_$name [subst -nocommands -novariables $from] [subst -nocommands -novariables $to]]]
        expect {[string first $expected $message] >= 0} "unexpected message for $name: $message"
    }

    # an empty corner list
    set text [read_text $::specFile]
    expect {[regsub {\ncorners:\n(  [^\n]*\n)+} $text "\ncorners: \[\]\n" text] == 1} "the spec file has no corner list"
    set file [file join $::specDir corners_empty.yaml]
    write_text $file $text
    set message [spec_refusal $file]
    expect {[string first "corner list is empty" $message] >= 0} "unexpected message: $message"
}

case spec_margins_tighten_limits {
    set spec [iss::spec::read $::specFile]
    foreach {row expected} {charge_gain {40.8 58.8} rise_time {{} 36.0} reset_decay {3.3 27.0} area {{} 8000.0} baseline_sigma {{} 0.0075}} {
        set limits [iss::spec::limits $spec $row]
        puts "  $row: $limits"
        expect {$limits eq $expected} "$row gives {$limits}, not {$expected}"
    }

    # no margined limit is looser than the file's
    dict for {name row} [dict get $spec rows] {
        lassign [iss::spec::limits $spec $name] low high
        if {$low ne ""} {
            expect {$low >= [dict get $row min]} "$name: margined min $low lies below [dict get $row min]"
        }
        if {$high ne ""} {
            expect {$high <= [dict get $row max]} "$name: margined max $high lies above [dict get $row max]"
        }
    }

    expect {[catch {iss::spec::limits $spec gain_db}]} "limits of an unknown row did not fail"
}

case spec_enc_option_tightens_only {
    set spec [iss::spec::read $::specFile]

    # below and at the file's max
    foreach {enc max limit} {250 250 225.0 300 300 270.0} {
        set tightened [iss::spec::tighten $spec $enc]
        foreach row {enc_100f enc_400f} {
            set got [dict get $tightened rows $row max]
            set limits [iss::spec::limits $tightened $row]
            puts "  -enc $enc: $row max $got, limits $limits"
            expect {$got == $max} "-enc $enc sets $row max to $got, not $max"
            expect {[lindex $limits 1] == $limit} "-enc $enc gives $row limits $limits, not {} $limit"
        }
        expect {[iss::spec::limits $tightened rise_time] eq {{} 36.0}} "-enc $enc moved rise_time"
    }

    # above it, or no number
    foreach {enc expected} {
        300.001 "-enc 300.001 is looser than the spec's 300 e- rms"
        350 "-enc 350 is looser than the spec's 300 e- rms"
        abc "-enc must be a positive number"
        0 "-enc must be a positive number"
        -5 "-enc must be a positive number"
        "" "-enc must be a positive number"
    } {
        expect {[catch {iss::spec::tighten $spec $enc} message options]} "-enc '$enc' was accepted"
        puts "  -enc '$enc': $message"
        expect {[dict get $options -errorcode] eq "ISS"} "-enc '$enc' failed without iss::fail: $message"
        expect {[string first $expected $message] == 0} "-enc '$enc' gives '$message'"
    }
}

case spec_held_and_reported_rows {
    set spec [iss::spec::read $::specFile]
    set held [iss::spec::held $spec]
    set reported [iss::spec::reported $spec]
    puts "  held: $held"
    puts "  reported: [dict keys $reported]"
    expect {[lsort $held] eq [lsort {enc_100f charge_gain nonlinearity rise_time rise_time_full_scale supply_current area enc_400f baseline_sigma reset_decay}]} \
        "held rows are $held"
    expect {[dict keys $reported] eq {leakage_baseline_shift}} "reported rows are [dict keys $reported]"
    set reason [dict get $reported leakage_baseline_shift]
    expect {[string match "*R4*" $reason] && [string first \n $reason] < 0} "reason is '$reason'"

    # a stretch row turned off is reported instead of held
    set file [spec_variant held_off "kind: stretch\n    held: true\n    margin: 0.10" "kind: stretch\n    held: false\n    reason: not met by the first block\n    margin: 0.10"]
    set spec [spec_accepted $file]
    expect {"enc_400f" ni [iss::spec::held $spec]} "enc_400f is still held"
    expect {[dict keys [iss::spec::reported $spec]] eq {enc_400f leakage_baseline_shift}} "reported rows are [dict keys [iss::spec::reported $spec]]"
}
