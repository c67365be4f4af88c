# iss enc and noise bench tests

set encDir [file normalize [file join build tests enc]]

# Copy the synthetic fits of tests/cases into a fit folder
proc enc_fits {} {
    global encDir
    set folder [file join $encDir fits]
    file mkdir $folder
    foreach device {pfet_g5v0d10v5 nfet_g5v0d10v5} {
        file copy -force [file join tests cases enc_fit_$device.json] [file join $folder $device.json]
    }
    return $folder
}

# Rows of the table that iss enc prints, as dicts, with least set on the
# marked row
proc enc_rows {output} {
    set rows {}
    set number {[-+0-9.eE]+}
    foreach line [split $output \n] {
        if {[regexp "^\\s*($number)\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+($number)(\\s+least)?\\s*$" \
                $line -> width ic cg gm excess alpha white flicker parallel enc mark]} {
            lappend rows [dict create w_um $width ic $ic cg $cg gm $gm excess $excess alpha $alpha white $white \
                flicker $flicker parallel $parallel enc $enc least [expr {$mark ne ""}]]
        }
    }
    return $rows
}

proc enc_run {arguments} {
    set run [iss_run [concat enc $arguments]]
    if {[dict get $run status] != 0} {
        error "iss enc failed: [dict get $run output]"
    }
    puts [dict get $run output]
    return [dict get $run output]
}

# ENC terms of one device written out apart from the package
proc hand_enc {ic n ut cox cov length width current cd tp kf whiteFactor excess} {
    set kelvin 300.15
    set q 1.602176634e-19
    set gm [expr {$current * [hand_gm_over_id $ic $n $ut]}]
    set cg [expr {[hand_cgg_per_w $ic $n $length $cox $cov] * $width}]
    set total [expr {$cd + $cg}]
    set density [expr {4 * 1.380649e-23 * $kelvin * $whiteFactor * $excess / $gm}]
    set white [expr {$total * sqrt($density * exp(2) / 8 / $tp) / $q}]
    set flicker [expr {$total * sqrt($kf / ($cox * $width * $length) * exp(2) / 2) / $q}]
    return [dict create gm $gm cg $cg white $white flicker $flicker]
}

case enc_white_term_by_hand {
    set fits [enc_fits]

    # synthetic pfet: n 1.5, I_spec 200 nA, C_ox 2.5 fF/um2, C_ov 0.2 fF/um,
    # white factor 0.5 and K_f 1e-25 J at every IC; 4 uA in 20/1 is IC 1
    set output [enc_run [list -cd 100f -tp 50n -id 4u -L 1 -W 20 -excess 1 -ifb 0 -fits $fits]]
    set row [lindex [enc_rows $output] 0]
    set hand [hand_enc 1.0 1.5 0.025865 2.5e-15 2e-16 1 20 4e-6 100e-15 50e-9 1e-25 0.5 1.0]
    puts "    hand: gm [expr {[dict get $hand gm] * 1e6}] uS, C_G [expr {[dict get $hand cg] * 1e15}] fF,\
        white [dict get $hand white] e-, 1/f [dict get $hand flicker] e-"
    expect_within "gm" [dict get $row gm] [expr {[dict get $hand gm] * 1e6}] 0.01
    expect_within "C_G" [dict get $row cg] [expr {[dict get $hand cg] * 1e15}] 0.01
    expect_within "white term" [dict get $row white] [dict get $hand white] 0.02
    expect_within "1/f term" [dict get $row flicker] [dict get $hand flicker] 0.02
    expect {[dict get $row parallel] == 0} "parallel term [dict get $row parallel] e- with no current"
    set total [expr {hypot([dict get $hand white], [dict get $hand flicker])}]
    expect_within "ENC" [dict get $row enc] $total 0.02
}

case enc_parallel_and_sink_by_hand {
    set fits [enc_fits]
    set q 1.602176634e-19
    set output [enc_run [list -cd 100f -tp 50n -id 4u -L 1 -W 20 -ifb 0.1n -ileak 1n \
        -sink {10 4 5u} -fits $fits]]
    set row [lindex [enc_rows $output] 0]

    # 2q (I_fb + I_leak) through the parallel index e^2/8
    set parallel [expr {sqrt(2 * $q * 1.1e-9 * exp(2) / 8 * 50e-9) / $q}]
    expect_within "parallel term" [dict get $row parallel] $parallel 0.02

    # synthetic nfet sink: n 2.0, I_spec 600 nA, white factor 1.2, 5 uA in 10/4
    set sinkGm [expr {5e-6 * [hand_gm_over_id [expr {5e-6 * 4 / (6e-7 * 10)}] 2.0 0.025865]}]
    set inputGm [expr {4e-6 * [hand_gm_over_id 1.0 1.5 0.025865]}]
    set excess [expr {1 + 1.2 * $sinkGm / (0.5 * $inputGm)}]
    expect_within "excess factor" [dict get $row excess] $excess 0.01
}

case enc_noise_points_interpolate_in_log_ic {
    set fit [iss::fit::pick [iss::fit::read [file join [enc_fits] pfet_g5v0d10v5.json]] tt 27]
    set entry [iss::enc::length_entry $fit 4]

    # K_f 1e-25 J at IC 0.1 and 4e-25 J at IC 10 meet at 2e-25 J at IC 1
    set values [iss::enc::noise_at $entry 1.0 test]
    expect_within "K_f at IC 1" [dict get $values kf] 2e-25 1e-6
    expect_within "white factor at IC 1" [dict get $values white_factor] 0.6 1e-6
    expect_error "IC 0.099 under the points" {iss::enc::noise_at $entry 0.099 test} "*outside the tables*"

    # the exponent is taken linearly in log IC
    set points [dict get $entry noise]
    lset points 0 [dict replace [lindex $points 0] alpha 0.8]
    lset points 1 [dict replace [lindex $points 1] alpha 1.0]
    set values [iss::enc::noise_at [dict replace $entry noise $points] 1.0 test]
    expect_within "exponent at IC 1 between 0.8 and 1.0" [dict get $values alpha] 0.9 1e-9
    expect_error "IC 10.1 over the points" {iss::enc::noise_at $entry 10.1 test} "*outside the tables*"
}

case enc_least_width_both_orders {
    set fits [enc_fits]

    # a large pad: ENC falls with width
    foreach widths {{2 4 8 16} {16 8 4 2}} {
        set rows [enc_rows [enc_run [list -cd 1p -tp 50n -id 4u -L 1 -W $widths -fits $fits]]]
        set marked [lsearch -index 10 -exact [lmap row $rows {dict values $row}] 1]
        set width [dict get [lindex $rows $marked] w_um]
        puts "    C_D 1 pF, widths $widths: least at $width um"
        expect {$width == 16} "least ENC at $width um with a 1 pF pad, expected 16 um"
    }

    # a small pad: ENC rises with width
    foreach widths {{2 4 8 16} {16 8 4 2}} {
        set rows [enc_rows [enc_run [list -cd 5f -tp 50n -id 4u -L 1 -W $widths -fits $fits]]]
        set marked [lsearch -index 10 -exact [lmap row $rows {dict values $row}] 1]
        set width [dict get [lindex $rows $marked] w_um]
        puts "    C_D 5 fF, widths $widths: least at $width um"
        expect {$width == 2} "least ENC at $width um with a 5 fF pad, expected 2 um"
    }

    expect {[iss::enc::least {{enc 2.0} {enc 1.0}}] == 1} "least of 2, 1 is not the second"
    expect {[iss::enc::least {{enc 1.0} {enc 2.0}}] == 0} "least of 1, 2 is not the first"
}

case enc_optima_meet_their_gate_capacitance {
    set fits [enc_fits]
    set output [enc_run [list -cd 100f -tp 50n -id 4u -L 1 -W 20 -cf 20f -fits $fits]]
    foreach {kind target} {white 40.0 1/f 120.0} {
        expect {[regexp "optimum \[^\n\]*\\($kind\\) at \[^:\]*: W = (\[0-9.\]+) um" $output -> width]} \
            "no $kind optimum in the output"

        # C_G at that width, by hand
        set ic [expr {4e-6 * 1 / (2e-7 * $width)}]
        set cg [expr {[hand_cgg_per_w $ic 1.5 1 2.5e-15 2e-16] * $width * 1e15}]
        puts "    $kind optimum: W = $width um, C_G by hand $cg fF"
        expect_within "C_G at the $kind optimum" $cg $target 0.01
    }
}

case enc_rejects_bad_input {
    set fits [enc_fits]
    set base {-cd 100f -tp 50n -id 4u -L 1 -W 20}

    expect_failure [iss_run [list enc {*}$base -fits [file join $::encDir none]]] {no fit at .*iss fit ekv}
    set garbled [file join $::encDir garbled]
    write_text [file join $garbled pfet_g5v0d10v5.json] "\x7b\"device\": \"pfet_g5v0d10v5\", \"fits\": \[\x7b"
    expect_failure [iss_run [list enc {*}$base -fits $garbled]] {is not JSON}
    expect_failure [iss_run [list enc {*}$base -dev nokit -fits $fits]] {unknown device 'nokit'}
    expect_failure [iss_run [list enc {*}$base -L 2 -fits $fits]] {L = 2 um is not a characterised length}
    expect_failure [iss_run [list enc -cd 100f -tp 50n -id 4u -L 1 -W 100000 -fits $fits]] {outside the tables}
    expect_failure [iss_run [list enc -cd 100f -tp 50n -id 4u -L 1 -W 0.4 -fits $fits]] {under the kit}
    expect_failure [iss_run [list enc -cd 1x00f -tp 50n -id 4u -L 1 -W 20 -fits $fits]] {-cd '1x00f' is not a number}
    expect_failure [iss_run [list enc -cd 100f -tp 0 -id 4u -L 1 -W 20 -fits $fits]] {-tp '0' must be positive}
    expect_failure [iss_run [list enc {*}$base -corner ss -fits $fits]] {no fit of pfet_g5v0d10v5 at ss 27 C}
    expect_failure [iss_run [list enc {*}$base -sink {10 4 5u} -excess 2 -fits $fits]] {not both}
    expect_failure [iss_run [list enc {*}$base -sink {10 4} -fits $fits]] {-sink wants}

    # a sink fit that is missing
    set alone [file join $::encDir alone]
    file mkdir $alone
    file copy -force [file join $fits pfet_g5v0d10v5.json] $alone
    expect_failure [iss_run [list enc {*}$base -sink {10 4 5u} -fits $alone]] {no fit at .*nfet_g5v0d10v5.json}
}

case enc_reads_spice_suffixes {
    foreach {text value} {100f 1e-13 50ns 5e-8 8uA 8e-6 1meg 1e6 2.5 2.5 1e-6 1e-6 .5p 5e-13 3M 3e-3} {
        set read [iss::enc::number $text test]
        expect {abs($read - $value) <= 1e-9 * abs($value)} "'$text' read as $read, expected $value"
    }
    foreach {text value} {20 20 20u 20 500n 0.5 1e1 10} {
        set read [iss::enc::micrometres $text test]
        expect {abs($read - $value) <= 1e-9 * $value} "'$text' read as $read um, expected $value"
    }
    foreach text {abc 1.2.3 {} f100 --1} {
        expect_error "'$text'" {iss::enc::number $text -cd} "*is not a number"
    }
}

# Hand ENC of an ideal integrator stand-in: the 4kT Rn of its input in
# series, the 4kT/Rf of its feedback resistor in parallel
proc hand_integrator {rn rf cd cf tp} {
    set kt4 [expr {4 * 1.380649e-23 * 300.15}]
    set q 1.602176634e-19
    set series [expr {($cd + $cf) * sqrt($kt4 * $rn * exp(2) / (8 * $tp)) / $q}]
    set parallel [expr {sqrt($kt4 / $rf * exp(2) / 8 * $tp) / $q}]
    return [expr {hypot($series, $parallel)}]
}

# Peak of the CR-RC step response behind a pole of r shaping times, from
# its partial fractions, by bisection on the zero of its slope
proc hand_peak {ratio} {
    set b [expr {1.0 / $ratio}]
    set a [expr {1.0 / ($b - 1.0) ** 2}]
    set low 0.5
    set high 20.0
    for {set step 0} {$step < 100} {incr step} {
        set t [expr {($low + $high) / 2}]
        set slope [expr {$b * ($a * (exp(-$t) - $b * exp(-$b * $t)) + (1 - $t) * exp(-$t) / ($b - 1))}]
        if {$slope > 0} {
            set low $t
        } else {
            set high $t
        }
    }
    return [expr {$b * ($a * (exp(-$b * $t) - exp(-$t)) + $t * exp(-$t) / ($b - 1))}]
}

# White series and parallel ENC with the pole over the ENC without it.
# The weighting integrals are pi / (4 (1 + r)^2) and pi (1 + 2r) /
# (4 (1 + r)^2), against pi/4 without the pole, and the peak falls from 1/e.
proc hand_pole_ratio {kind ratio} {
    set weighting [expr {$kind eq "white" ? 1.0 : 1.0 + 2 * $ratio}]
    return [expr {sqrt($weighting) / (1 + $ratio) * exp(-1) / [hand_peak $ratio]}]
}

# CR-RC weighting of 1/f^alpha: pi (1 - alpha) / 4 / sin(pi (1 - alpha) / 2)
proc hand_weighting {alpha} {
    set z [expr {acos(-1) * (1 - $alpha) / 2}]
    return [expr {abs($z) < 1e-12 ? 0.5 : $z / 2 / sin($z)}]
}

case enc_indices_by_hand {
    # no pole and alpha = 1: the textbook e^2/8 and e^2/2
    foreach {name value hand} [list \
            white [iss::enc::white_index 0] [expr {exp(2) / 8}] \
            parallel [iss::enc::parallel_index 0] [expr {exp(2) / 8}] \
            "1/f, alpha 1" [iss::enc::flicker_index 1.0 0 50e-9] [expr {exp(2) / 2}]] {
        puts [format "    %s index %.15g, textbook %.15g" $name $value $hand]
        expect {abs($value / $hand - 1) < 1e-12} "$name index $value, textbook $hand"
    }

    # the kit's exponents
    foreach alpha {0.88 0.89 0.5 1.5} {
        set hand [expr {exp(2) * (2 * acos(-1) * 50e-9) ** ($alpha - 1) * [hand_weighting $alpha]}]
        expect_within "1/f index at alpha $alpha, 50 ns" [iss::enc::flicker_index $alpha 0 50e-9] $hand 0.01
    }

    # peak and weighting behind a pole, the equal case included
    foreach ratio {0.05 0.2 0.99999 1.0 2.0} {
        set hand [expr {$ratio == 1.0 ? 2 * exp(-2) : [hand_peak $ratio]}]
        expect_within "peak at r = $ratio" [iss::enc::peak $ratio] $hand 1e-4
        expect_within "white weighting at r = $ratio" [iss::enc::weighting 0.0 $ratio] \
            [expr {acos(-1) / 4 / (1 + $ratio) ** 2}] 1e-9
    }
}

case enc_flicker_exponent_by_hand {
    # the synthetic fits at alpha = 0.88: K_f 1e-25 J, C_ox 2.5 fF/um2,
    # C_G of the hand EKV at IC 1
    set folder [file join $::encDir alpha]
    file mkdir $folder
    foreach device {pfet_g5v0d10v5 nfet_g5v0d10v5} {
        write_text [file join $folder $device.json] \
            [string map {{"alpha": 1} {"alpha": 0.88}} [read_text [file join tests cases enc_fit_$device.json]]]
    }
    foreach tp {50e-9 5e-6} {
        set row [lindex [enc_rows [enc_run [list -cd 100f -tp $tp -id 4u -L 1 -W 20 -excess 1 -ifb 0 -fits $folder]]] 0]
        set hand [hand_enc 1.0 1.5 0.025865 2.5e-15 2e-16 1 20 4e-6 100e-15 $tp 1e-25 0.5 1.0]
        set total [expr {100e-15 + [dict get $hand cg]}]
        set index [expr {exp(2) * (2 * acos(-1) * $tp) ** -0.12 * [hand_weighting 0.88]}]
        set flicker [expr {$total * sqrt(1e-25 / (2.5e-15 * 20) * $index) / 1.602176634e-19}]
        puts "    T_p $tp s: 1/f by hand $flicker e-, 1/f^1 by hand [dict get $hand flicker] e-"
        expect_within "1/f term at alpha 0.88, T_p $tp s" [dict get $row flicker] $flicker 0.01
        expect {abs([dict get $row alpha] - 0.88) < 1e-3} "exponent [dict get $row alpha] printed"
    }

    # a fit of an older iss fit ekv is refused
    write_text [file join $folder pfet_g5v0d10v5.json] \
        [regsub -all {, "alpha": 1} [read_text [file join tests cases enc_fit_pfet_g5v0d10v5.json]] {}]
    expect_failure [iss_run [list enc -cd 100f -tp 50n -id 4u -L 1 -W 20 -fits $folder]] \
        {older iss fit ekv: run iss fit ekv again}
}

case enc_pole_by_hand {
    set fits [enc_fits]
    set base {-cd 100f -tp 50n -id 4u -L 1 -W 20 -excess 1 -ileak 10n}
    set ideal [enc_run [concat $base -fits $fits]]
    expect {[regexp {amplifier taken as ideal} $ideal]} "the header does not say that the amplifier is ideal"
    set output [enc_run [concat $base -tau 10n -fits $fits]]
    expect {[regexp {closed-loop time constant of the amplifier 10 ns} $output]} "the header does not give the pole"
    set without [lindex [enc_rows $ideal] 0]
    set with [lindex [enc_rows $output] 0]
    foreach kind {white parallel} {
        set ratio [expr {[dict get $with $kind] / [dict get $without $kind]}]
        set hand [hand_pole_ratio $kind 0.2]
        puts "    $kind term lowered to $ratio, by hand $hand"
        expect_within "$kind term with a 10 ns pole over 50 ns" $ratio $hand 0.005
    }
    expect_failure [iss_run [concat enc $base -tau -1n -fits $fits]] {-tau must not be negative}
    expect_failure [iss_run [concat enc $base -tau 1x0n -fits $fits]] {-tau '1x0n' is not a number}
}

case noise_bench_closed_loop_pole {
    # the stand-ins hold only the 4kT Rn of 513k in series
    set ideal [figure [run_deck [stand_in_deck noise csa_noise_ideal_loop.spice noise_ideal_loop]] enc_e]
    set hand [hand_integrator 513e3 1e30 100e-15 20e-15 50e-9]
    puts "    ideal loop: enc_e $ideal e-, hand $hand e-"
    expect_within "enc_e of the ideal loop" $ideal $hand 0.01

    set pole [figure [run_deck [stand_in_deck noise csa_noise_pole_10ns.spice noise_pole_10ns]] enc_e]
    set ratio [expr {$pole / $ideal}]
    set hand [hand_pole_ratio white 0.2]
    puts "    10 ns pole: enc_e $pole e-, lowered to $ratio, by hand $hand"
    expect_within "white ENC with a 10 ns pole over 50 ns" $ratio $hand 0.02
}

case noise_bench_ideal_integrator {
    set hand [hand_integrator 56e3 1e9 100e-15 20e-15 50e-9]
    puts "  stand-in with 56 k of input noise, hand ENC $hand e-"
    set enc [figure [run_deck [stand_in_deck noise csa_noise_56k.spice noise_56k]] enc_e]
    expect_within "enc_e of the ideal integrator" $enc $hand 0.05
}

case noise_bench_either_side_of_300 {
    foreach {standIn rn side} {csa_noise_513k.spice 513e3 under csa_noise_535k.spice 535e3 over} {
        set hand [hand_integrator $rn 1e9 100e-15 20e-15 50e-9]
        puts "  $standIn, hand ENC $hand e-"
        set enc [figure [run_deck [stand_in_deck noise $standIn [file rootname $standIn]]] enc_e]
        expect_within "enc_e of $standIn" $enc $hand 0.01
        if {$side eq "under"} {
            expect {$hand < 300 && $enc < 300} "$standIn: enc_e $enc e-, hand $hand e-, both must be under 300"
        } else {
            expect {$hand > 300 && $enc > 300} "$standIn: enc_e $enc e-, hand $hand e-, both must be over 300"
        }
    }
}

case noise_bench_fails_without_noise {
    # an output that never moves has no noise and no peak
    set run [run_deck [stand_in_deck noise csa_flat.spice noise_flat]]
    puts "    flat: exit [dict get $run status], [dict get $run errors] errors, figures: [dict get $run figures]"
    expect {[run_failed $run enc_e] && ![dict exists $run figures enc_e]} "the noise deck printed enc_e for a flat output"

    # a noise analysis that cannot run: no such input source, no AC on it
    set deck [stand_in_deck noise csa_noise_56k.spice noise_garble]
    expect_garbled_fail $deck {
        {^noise v\(sh\) iq } {noise v(sh) inone dec 20 10 10g}
        {^Iq 0 q } {Iq 0 q pulse(0 {qin / tq} {tpulse} 10p 10p {tq - 10p} 1)}
        {^noise v\(sh\) iq } {noise v(sh) iq dec 20 10 10}
    } noise_garbled enc_e {the noise deck}
}

# Corners of the locked limits file: list of name, process, vdd, temp and
# the MIM corner
proc limit_corners {} {
    set corners {}
    set entry {}
    foreach line [split [read_text signoff/csa.limits.toml] \n] {
        if {[regexp {^\s*\[\[} $line]} {
            if {[dict exists $entry process]} {
                lappend corners [dict values $entry]
            }
            set entry {}
        }
        if {[string match {\[\[corner\]\]*} $line]} {
            set entry [dict create name {} process {} vdd {} temp {} cap nom]
        } elseif {[llength $entry] && [regexp {^\s*(name|process|vdd|temp|cap)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]} {
            dict set entry $key $value
        }
    }
    if {[dict exists $entry process]} {
        lappend corners [dict values $entry]
    }
    if {[llength $corners] < 3} {
        error "signoff/csa.limits.toml gives [llength $corners] corners"
    }
    return $corners
}

# Write the noise bench around the kit's models at one corner, with the
# cell from CELL, the lines of the deck matching a pattern replaced, and
# the kit's compatibility mode in the folder's .spiceinit
proc kit_noise_deck {name corner cell replacements} {
    global encDir
    lassign $corner label process vdd celsius
    set lines [split [read_text [bench_deck noise]] \n]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set deck [list [lindex $lines 0] ".lib \"$library\" $process" ".temp $celsius" \
        ".param vdd=$vdd" ".include [file normalize $cell]"]
    set found {}
    foreach line [lrange $lines 1 end] {
        foreach {pattern replacement} $replacements {
            if {[regexp $pattern $line]} {
                set line $replacement
                lappend found $pattern
            }
        }
        lappend deck $line
    }
    foreach {pattern replacement} $replacements {
        if {$pattern ni $found} {
            error "the noise deck has no line $pattern"
        }
    }
    set folder [file join $encDir $name]
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\n"
    write_text [file join $folder $name.spice] [join $deck \n]
    return [file join $folder $name.spice]
}

# Integrated output noise of every noise generator, printed before the
# bench judges the total: dict of name and value, and the run
proc noise_summary {corner cell name} {
    set deck [kit_noise_deck $name $corner $cell {
        {^noise v\(sh\) iq } "noise v(sh) iq dec 20 10 10g 1\nprint all"
    }]
    set run [run_deck $deck {}]
    set summary {}
    foreach line [split [dict get $run output] \n] {
        if {[regexp {^onoise_total[._](\S+)\s*=\s*(\S+)\s*$} $line -> source value]} {
            dict set summary $source $value
        }
    }
    return [list $summary $run]
}

# Sources whose share is negative or not a number
proc negative_sources {summary} {
    set negative {}
    dict for {source value} $summary {
        if {![string is double -strict $value] || $value < 0 || $value != $value} {
            lappend negative $source $value
        }
    }
    return $negative
}

case noise_sign_per_device {
    # every device of the schematic netlist, at every corner of the limits
    set transistors [regexp -all -line -nocase {^X\S+ .*fet_g5v0d10v5} [read_text build/netlist/csa.spice]]
    foreach corner [limit_corners] {
        lassign [noise_summary $corner build/netlist/csa.spice sign_[lindex $corner 0]] summary run
        figure $run enc_e
        set devices [llength [lsearch -all -regexp [dict keys $summary] {^m\.xdut\.[^.]+\.[^.]+$}]]
        set negative [negative_sources $summary]
        puts "    [lindex $corner 0]: [dict size $summary] sources of $devices devices, negative: [expr {[llength $negative] ? $negative : "none"}]"
        expect {$devices == $transistors} "$devices devices in the noise summary at [lindex $corner 0], $transistors in the netlist"
        expect {![llength $negative]} "negative noise at [lindex $corner 0]: $negative"
    }

    # the kit's trap, a fully-on switch of 0.5 um, is found
    set corner [lindex [limit_corners] 0]
    lassign [noise_summary $corner tests/cases/csa_fully_on_switch.spice sign_switch] summary run
    set negative [negative_sources $summary]
    puts "    fully-on switch: $negative"
    expect {[lsearch -glob $negative *xsw*.id] >= 0} "the fully-on switch shows no negative drain noise: $negative"

    # its total is negative here, which the bench refuses
    expect {[run_failed $run enc_e]} "the bench printed enc_e with negative total noise"
}

# MIM capacitance per area (F/um2) and the edge growth (m) of one cap
# corner, from the kit's parameters: C = Ca (w + dw) (l + dw)
proc mim_corner {cap} {
    set file [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_$cap.spice]
    set text [read_text $file]
    set values {}
    foreach name {ca dw} {
        if {![regexp "sw_cap_mim_$name = \\{(\[-+0-9.e\]+)\\+corner_factor\\*(\[-+0-9.e\]+)\\}" $text -> nominal shift]} {
            error "no sw_cap_mim_$name in $file"
        }
        lappend values [expr {$nominal + $shift}]
    }
    return $values
}

# Closed-loop time constant of a single-stage CSA: load plus CF in
# series with the rest of the input, over the feedback factor times gm
proc loop_tau {gm total cf load} {
    return [expr {($load + $cf * ($total - $cf) / $total) * $total / ($cf * $gm)}]
}

# Noise bench on the schematic at every corner and both pads, by signoff:
# dict of "corner cd" and enc_e
proc bench_enc {} {
    if {![info exists ::benchEnc]} {
        set run [run_command signoff sim signoff/csa.toml noise --schematic --at cd=100f,400f]
        if {[dict get $run status] != 0} {
            error "signoff sim failed: [dict get $run output]"
        }
        set ::benchEnc {}
        foreach line [split [dict get $run output] \n] {
            if {[regexp {^noise (\S+) cd=(\d+)f: .*\menc_e=([-+0-9.eE]+)} $line -> corner cd enc]} {
                dict set ::benchEnc "$corner $cd" $enc
            }
        }
    }
    return $::benchEnc
}

case enc_prediction_against_bench {
    set sizes [csa_params]
    set width [dict get $sizes M1_W]
    set length [dict get $sizes M1_L]
    set current [dict get $sizes I1]
    set side [dict get $sizes CF_SIDE]
    set sink [list [expr {[dict get $sizes M3_W] * [dict get $sizes M3_M]}] [dict get $sizes M3_L] \
        "[dict get $sizes I3]u"]
    set bench [bench_enc]
    set worst 0
    set table {}
    foreach corner [limit_corners] {
        lassign $corner name process vdd celsius cap

        # CF by the kit's MIM form at the corner's cap corner
        lassign [mim_corner $cap] ca dw
        set cf [expr {$ca * ($side + $dw * 1e6) ** 2 * 1e15}]
        foreach cd {100 400} {
            set base [list -cd ${cd}f -tp 50n -id ${current}u -L $length -W $width -cf ${cf}f -sink $sink \
                -corner $process -temp $celsius]
            set ideal [lindex [enc_rows [enc_run $base]] 0]

            # the pole of the loop, from the fit's own gm and C_G, with 50 fF on out
            set total [expr {($cd + $cf + [dict get $ideal cg]) * 1e-15}]
            set tau [loop_tau [expr {[dict get $ideal gm] * 1e-6}] $total [expr {$cf * 1e-15}] 50e-15]
            set predicted [lindex [enc_rows [enc_run [concat $base -tau $tau]]] 0]
            expect {[dict exists $bench "$name $cd"]} "signoff sim gave no enc_e at $name, $cd fF"
            set measured [dict get $bench "$name $cd"]
            set error [expr {[dict get $predicted enc] / $measured - 1}]
            set worst [expr {max($worst, abs($error))}]
            lappend table [format "    %-8s %3d fF  CF %5.2f fF  tau %5.2f ns  ideal %6.1f  with the pole %6.1f  bench %6.1f  %+5.1f%%" \
                $name $cd $cf [expr {$tau * 1e9}] [dict get $ideal enc] [dict get $predicted enc] $measured \
                [expr {100 * $error}]]
            expect_within "predicted ENC at $name, $cd fF" [dict get $predicted enc] $measured 0.25
        }
    }
    puts [join $table \n]
    puts "    largest difference [format %.1f [expr {100 * $worst}]]%"
}

case enc_operating_point_of_m1 {
    set sizes [csa_params]
    set width [dict get $sizes M1_W]
    lassign [mim_corner nom] ca dw
    set cf [expr {$ca * ([dict get $sizes CF_SIDE] + $dw * 1e6) ** 2 * 1e15}]
    set predicted [lindex [enc_rows [enc_run [list -cd 100f -tp 50n -id [dict get $sizes I1]u \
        -L [dict get $sizes M1_L] -W $width -cf ${cf}f -sink {10 4 5u}]]] 0]

    # The bench on the schematic netlist at tt, with the operating point of
    # M1. BSIM4's cgg leaves out the overlaps, so add the model's cgso and cgdo.
    set tt [lsearch -inline -index 0 [limit_corners] tt]
    set device "m.xdut.xm1.msky130_fd_pr__pfet_g5v0d10v5"
    set deck [kit_noise_deck enc_op $tt build/netlist/csa.spice [list \
        {^set sqrnoise$} [join [list "set sqrnoise" op "let m1_gm = @$device\[gm\]" \
            "let m1_cgg = @$device\[cgg\]" "let m1_id = @$device\[id\]" "print m1_gm m1_cgg m1_id" \
            "showmod $device : cgso cgdo"] \n]]]
    set run [run_deck $deck {}]
    set gm [expr {[figure $run m1_gm] * 1e6}]
    figure $run m1_id
    expect {[regexp {cgso\s+(\S+)} [dict get $run output] -> cgso]
        && [regexp {cgdo\s+(\S+)} [dict get $run output] -> cgdo]} "no overlap capacitance of M1 in the output"
    set cg [expr {([figure $run m1_cgg] + ($cgso + $cgdo) * $width * 1e-6) * 1e15}]
    puts "    gm [dict get $predicted gm] uS against $gm uS, C_G [dict get $predicted cg] fF against $cg fF"
    expect_within "predicted gm of M1" [dict get $predicted gm] $gm 0.25
    expect_within "predicted C_G of M1" [dict get $predicted cg] $cg 0.25
}

case enc_plot_marks_both_optima {
    set fits [enc_fits]
    set out [file join $::encDir plots]
    set run [iss_run [list plot enc -cd 100f -tp 50n -id 4u -sink {10 4 5u} -fits $fits -out $out]]
    puts [dict get $run output]
    expect {[dict get $run status] == 0} "iss plot enc failed: [dict get $run output]"
    expect_png [file join $out pfet_g5v0d10v5_tt_27_enc_100f.png]

    expect_failure [iss_run [list plot enc -cd 100f -tp 50n -id 4u -fits [file join $::encDir none] -out $out]] \
        {no fit at .*iss fit ekv}
}
