# iss fit ekv tests

set fitDir [file normalize [file join build tests fit]]

# Thermal voltage and the EKV forms, written out apart from the package
proc hand_ut {celsius} {
    return [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
}

proc hand_gm_over_id {ic n ut} {
    return [expr {1.0 / ($n * $ut * sqrt($ic + 0.5 * sqrt($ic) + 1.0))}]
}

proc hand_cgg_per_w {ic n length cox cov} {
    set root [expr {sqrt($ic + 0.25) + 0.5}]
    set x [expr {($root + 1.0) / ($root * $root)}]
    return [expr {($n - (1.0 + $x) / 3.0) / $n * $cox * $length + 2.0 * $cov}]
}

# Write a table made from known parameters. LENGTHS holds L, n and I_spec
# triples. Densities run from 1e-10 to 1e-4 A/um in 0.02 decades, with a
# noise point every fifth row, whose flicker exponent is 0.88 + 0.01 L. SCALE maps a column to a factor that is
# applied to every point above IC 200.
proc synthetic_table {file celsius lengths cox cov kf whiteFactor {scale {}}} {
    set width 12
    set ut [hand_ut $celsius]
    set kt4 [expr {4 * 1.380649e-23 * ($celsius + 273.15)}]
    set lines [list "# device pfet_g5v0d10v5" "# corner tt" "# temp_c $celsius" "# w_um $width" "# nf 1" \
        "l_um,vgs,vds,id_per_w,gm_over_id,gds_over_id,cgg_per_w,sv_1hz,sv_white,flicker_alpha"]
    foreach {length n specific} $lengths {
        for {set i 0} {$i <= 300} {incr i} {
            set density [expr {10.0 ** (-10 + 0.02 * $i)}]
            set ic [expr {$density * $length / $specific}]
            set efficiency [hand_gm_over_id $ic $n $ut]
            set capacitance [hand_cgg_per_w $ic $n $length $cox $cov]
            if {$ic > 200} {
                if {[dict exists $scale gm_over_id]} {
                    set efficiency [expr {$efficiency * [dict get $scale gm_over_id]}]
                }
                if {[dict exists $scale cgg_per_w]} {
                    set capacitance [expr {$capacitance * [dict get $scale cgg_per_w]}]
                }
            }
            set flicker ""
            set white ""
            set alpha ""
            if {$i % 5 == 0} {
                set flicker [expr {$kf / ($cox * $width * $length)}]
                set white [expr {$kt4 * $whiteFactor / ($efficiency * $density * $width)}]
                set alpha [expr {0.88 + 0.01 * $length}]
            }
            lappend lines [join [list $length [format %.2f [expr {0.01 * $i}]] 1.65 $density \
                $efficiency 0.01 $capacitance $flicker $white $alpha] ,]
        }
    }
    write_text $file [join $lines \n]\n
    return $file
}

set syntheticLengths {1 1.6 2e-7 4 1.9 5e-7}

# Return the fitted entry of one length
proc fitted_length {fit length} {
    foreach entry [dict get $fit lengths] {
        if {[dict get $entry l_um] == $length} {
            return $entry
        }
    }
    error "the fit holds no length $length"
}

proc expect_within {what value expected tolerance} {
    set error [expr {($value - $expected) / $expected}]
    puts [format "    %s: %.5g against %.5g (%+.3f%%)" $what $value $expected [expr {100 * $error}]]
    expect {abs($error) <= $tolerance} "$what $value is not within [expr {100 * $tolerance}]% of $expected"
}

case fit_returns_synthetic_parameters {
    global fitDir syntheticLengths
    # two temperatures, so that UT is taken from the table's header
    foreach celsius {27 85} {
        puts "  synthetic table at $celsius C"
        set file [synthetic_table [file join $fitDir synthetic $celsius.csv] $celsius $syntheticLengths \
            2.5e-15 0.2e-15 3e-25 1.3]
        set fit [iss::fit::ekv [iss::table::read $file]]
        foreach {length n specific} $syntheticLengths {
            set entry [fitted_length $fit $length]
            expect_within "n at L = $length" [dict get $entry n] $n 0.01
            expect_within "I_spec at L = $length" [dict get $entry i_spec] $specific 0.01
            expect {![llength [dict get $entry gm_ranges]] && ![llength [dict get $entry cgg_ranges]]} \
                "ranges reported on an exact table"
            set point [lindex [dict get $entry noise] 3]
            expect_within "K_f at L = $length" [dict get $point kf] 3e-25 0.01
            expect_within "white factor at L = $length" [dict get $point white_factor] 1.3 0.01
            expect_within "flicker exponent at L = $length" [dict get $point alpha] [expr {0.88 + 0.01 * $length}] 1e-6
        }
        expect_within "C_ox" [dict get $fit c_ox] 2.5e-15 0.01
        expect_within "C_ov" [dict get $fit c_ov] 0.2e-15 0.01
    }
}

case fit_reports_just_past_the_limit {
    global fitDir syntheticLengths
    # fit over table minus one: a table scaled by 1/1.101 reads +10.1%
    foreach column {gm_over_id cgg_per_w} quantity {gm cgg} {
        foreach {deviation reported} {0.101 1 0.099 0 -0.101 1 -0.099 0} {
            set scale [dict create $column [expr {1.0 / (1.0 + $deviation)}]]
            set name ${quantity}_$deviation
            set file [synthetic_table [file join $fitDir limit $name.csv] 27 $syntheticLengths \
                2.5e-15 0.2e-15 3e-25 1.3 $scale]
            set fit [iss::fit::ekv [iss::table::read $file]]
            foreach {length n specific} $syntheticLengths {
                set entry [fitted_length $fit $length]
                set ranges [dict get $entry ${quantity}_ranges]
                set other [dict get $entry [expr {$quantity eq "gm" ? "cgg" : "gm"}]_ranges]
                puts "    $quantity off by [expr {100 * $deviation}]% above IC 200 at L = $length: [llength $ranges] ranges"
                expect {[llength $ranges] == $reported} "$quantity at [expr {100 * $deviation}]%: ranges $ranges"
                expect {![llength $other]} "the other quantity reports $other"
                if {$reported} {
                    set range [lindex $ranges 0]
                    expect {abs([dict get $range worst] - $deviation) < 1e-4} "worst [dict get $range worst]"
                    # the first point above IC 200 lies within one step of 0.02 decades
                    expect {[dict get $range from] > 200 && [dict get $range from] < 200 * 10 ** 0.02} \
                        "range from IC [dict get $range from]"
                }
            }
        }
    }
}

case fit_ranges_and_worst_in_both_orders {
    set ranges [iss::fit::ranges {{1 0.12} {2 -0.15} {3 0.05} {4 0.2} {5 -0.3}}]
    expect {[llength $ranges] == 2} "ranges $ranges"
    lassign $ranges first second
    expect {[dict get $first from] == 1 && [dict get $first to] == 2} "first range $first"
    expect {[dict get $first worst] == -0.15 && [dict get $first at] == 2} "first worst $first"
    expect {[dict get $second worst] == -0.3 && [dict get $second at] == 5} "second worst $second"

    set ranges [iss::fit::ranges {{1 -0.15} {2 0.12}}]
    expect {[dict get [lindex $ranges 0] worst] == -0.15 && [dict get [lindex $ranges 0] at] == 1} "reversed $ranges"
    expect {![llength [iss::fit::ranges {{1 0.1} {2 -0.1} {3 0.0999}}]]} "exactly 10% was reported"

    expect {[iss::fit::worst {{1 0.12} {2 -0.15}}] == -0.15} "worst of 0.12, -0.15"
    expect {[iss::fit::worst {{1 -0.15} {2 0.12}}] == -0.15} "worst of -0.15, 0.12"
    expect {[iss::fit::worst {{1 0.15} {2 -0.12}}] == 0.15} "worst of 0.15, -0.12"
}

case fit_rejects_bad_tables {
    global fitDir syntheticLengths
    set folder [file join $fitDir bad]
    file delete -force $folder
    set out [file join $folder fits]

    # missing tables, and the kit name nokit
    expect_failure [iss_run [list fit ekv -dev pfet_g5v0d10v5 -tables $folder -out $out]] \
        {no tables of pfet_g5v0d10v5 .*iss characterise}
    expect_failure [iss_run [list fit ekv -dev nokit -tables $folder -out $out]] {unknown device 'nokit'}
    expect_failure [iss_run [list fit nothing -dev pfet_g5v0d10v5]] {unknown fit 'nothing'}

    # a garbled row names its line, and no fit is written
    set file [synthetic_table [file join $folder pfet_g5v0d10v5 tt_27.csv] 27 $syntheticLengths \
        2.5e-15 0.2e-15 3e-25 1.3]
    set lines [split [read_text $file] \n]
    lset lines 50 [string map {1.65 1.6x5} [lindex $lines 50]]
    write_text $file [join $lines \n]
    expect_failure [iss_run [list fit ekv -dev pfet_g5v0d10v5 -tables $folder -out $out]] {tt_27.csv:51: vds '1.6x5'}
    expect {![file exists [file join $out pfet_g5v0d10v5.json]]} "a fit was written from a garbled table"

    # a table of the other device in the folder
    synthetic_table $file 27 $syntheticLengths 2.5e-15 0.2e-15 3e-25 1.3
    write_text $file [string map {"# device pfet_g5v0d10v5" "# device nfet_g5v0d10v5"} [read_text $file]]
    expect_failure [iss_run [list fit ekv -dev pfet_g5v0d10v5 -tables $folder -out $out]] {holds device 'nfet_g5v0d10v5'}

    # a table with a flat gm/ID holds no moderate inversion to place I_spec
    set lines [split [string trim [read_text [synthetic_table $file 27 {1 1.6 2e-7} 2.5e-15 0.2e-15 3e-25 1.3]]] \n]
    set flat [lrange $lines 0 5]
    foreach line [lrange $lines 6 end] {
        lappend flat [join [lreplace [split $line ,] 4 4 20.0] ,]
    }
    write_text $file [join $flat \n]\n
    expect_failure [iss_run [list fit ekv -dev pfet_g5v0d10v5 -tables $folder -out $out]] {edge of the search}
    expect {![file exists [file join $out pfet_g5v0d10v5.json]]} "a fit was written from a short table"

    # a noise point without its exponent, and exponents just past both ends
    set lines [split [string trim [read_text [synthetic_table $file 27 $syntheticLengths 2.5e-15 0.2e-15 3e-25 1.3]]] \n]
    foreach {alpha pattern} {"" {has no flicker_alpha} 0.49 {flicker_alpha 0.49 .* outside 0.5 to 1.5}
            1.51 {flicker_alpha 1.51 .* outside 0.5 to 1.5}} {
        set changed [lreplace $lines 106 106 [join [lreplace [split [lindex $lines 106] ,] 9 9 $alpha] ,]]
        write_text $file [join $changed \n]\n
        expect_failure [iss_run [list fit ekv -dev pfet_g5v0d10v5 -tables $folder -out $out]] $pattern
        expect {![file exists [file join $out pfet_g5v0d10v5.json]]} "a fit was written with an exponent of '$alpha'"
    }
}

case fit_file_round_trip_and_bad_files {
    global fitDir syntheticLengths
    set folder [file join $fitDir files]
    file delete -force $folder
    synthetic_table [file join $folder tables pfet_g5v0d10v5 tt_27.csv] 27 $syntheticLengths \
        2.5e-15 0.2e-15 3e-25 1.3
    set run [iss_run [list fit ekv -dev pfet_g5v0d10v5 -tables [file join $folder tables] -out [file join $folder fits]]]
    expect {[dict get $run status] == 0} "fit failed: [dict get $run output]"
    expect {[regexp {no IC range where the fit differs} [dict get $run output]]} "output: [dict get $run output]"
    set json [file join $folder fits pfet_g5v0d10v5.json]
    set fit [iss::fit::pick [iss::fit::read $json] tt 27]
    set predicted [iss::fit::predict $fit 4 5e-7]
    expect_within "IC read back" [dict get $predicted ic] 4.0 1e-4
    expect_within "gm/ID read back" [dict get $predicted gm_over_id] [hand_gm_over_id 4.0 1.9 [hand_ut 27]] 1e-4

    expect_error "missing fit" {iss::fit::read [file join $folder fits none.json]} "no fit at*iss fit ekv*"
    set text [read_text $json]
    write_text [file join $folder truncated.json] [string range $text 0 [expr {[string length $text] / 2}]]
    expect_error "truncated fit" {iss::fit::read [file join $folder truncated.json]} "*is not JSON*"
    write_text [file join $folder other.json] {{"device": "pfet_g5v0d10v5", "fits": [{"corner": "tt"}]}}
    expect_error "fit without its keys" {iss::fit::read [file join $folder other.json]} "*is not a fit of iss fit ekv*"
    write_text [file join $folder negative.json] [regsub {("n"\s*:\s*)1.9} [read_text $json] {\1-1.9}]
    expect_error "negative n" {iss::fit::read [file join $folder negative.json]} "*n '-1.9' is not a positive number*"
    expect_error "missing corner" {iss::fit::pick [iss::fit::read $json] ss 27} "no fit of pfet_g5v0d10v5 at ss 27 C"

    # a fit of an older iss fit ekv, and a garbled exponent
    write_text [file join $folder older.json] [regsub -all {,\s*"alpha"\s*:\s*[0-9.]+} [read_text $json] {}]
    expect_error "fit without exponents" {iss::fit::read [file join $folder older.json]} "*older iss fit ekv: run iss fit ekv again"
    write_text [file join $folder exponent.json] [regsub {("alpha"\s*:\s*)[0-9.]+} [read_text $json] {\1"0.8x"}]
    expect_error "garbled exponent" {iss::fit::read [file join $folder exponent.json]} "*flicker exponent '0.8x'*"
    expect_error "missing length" {iss::fit::predict $fit 2 1e-7} "the fit holds no length 2 um"
}

# Fit the test table of one device once
proc test_fit {device} {
    if {![info exists ::testFits($device)]} {
        set ::testFits($device) [iss::fit::ekv [test_table $device]]
    }
    return $::testFits($device)
}

# The second computation: n from the largest gm/ID, which is the
# weak-inversion plateau, and I_spec from the point where the table's gm/ID
# has fallen to the plateau over sqrt(2.5), its value at IC = 1. Also the
# strong-inversion square law, which meets the plateau at IC = 1.
proc hand_ekv {table length} {
    set ut [hand_ut [dict get $table header temp_c]]
    set points {}
    foreach row [iss::table::rows_at $table $length] {
        lassign $row l vgs vds density efficiency
        if {$density >= 1e-10} {
            lappend points [list $density $efficiency]
        }
    }
    set plateau 0
    foreach point $points {
        set plateau [expr {max($plateau, [lindex $point 1])}]
    }
    set n [expr {1.0 / ($ut * $plateau)}]
    set target [expr {$plateau / sqrt(2.5)}]
    set middle ""
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low d1 g1
        lassign $high d2 g2
        if {$g1 >= $target && $g2 < $target} {
            set middle [expr {$d1 * ($d2 / $d1) ** (($g1 - $target) / ($g1 - $g2))}]
            break
        }
    }
    set square 0
    foreach point $points {
        lassign $point density efficiency
        set square [expr {max($square, $efficiency * sqrt($density * $length))}]
    }
    return [dict create n $n i_spec [expr {$middle * $length}] \
        i_spec_square [expr {($square * $n * $ut) ** 2}]]
}

# M1 of the CSA is a pfet of L = 1 um
case fit_hand_n_pfet_1um {
    set table [test_table pfet_g5v0d10v5]
    set hand [hand_ekv $table 1]
    set entry [fitted_length [test_fit pfet_g5v0d10v5] 1]
    expect_within "fitted n against the plateau" [dict get $entry n] [dict get $hand n] 0.05
}

case fit_hand_i_spec_pfet_1um {
    set table [test_table pfet_g5v0d10v5]
    set hand [hand_ekv $table 1]
    set entry [fitted_length [test_fit pfet_g5v0d10v5] 1]
    puts [format "    square-law I_spec (asymptotes meet at IC = 1): %.4g A" [dict get $hand i_spec_square]]
    expect_within "fitted I_spec against the IC = 1 point" [dict get $entry i_spec] [dict get $hand i_spec] 0.05
}

# Compare the fit with the diode deck at one of its points
proc fit_diode_compare {device point quantity} {
    set fit [test_fit $device]
    lassign [diode_point $device $point] run width length id
    set predicted [iss::fit::predict $fit $length [expr {$id / $width}]]
    if {$quantity eq "gm"} {
        set value [expr {[dict get $predicted gm_over_id] * $id}]
        set measured [figure $run gm_$point]
        set unit S
    } else {
        set value [expr {[dict get $predicted cgg_per_w] * $width}]
        set measured [figure $run cgg_$point]
        set unit F
    }
    puts [format "    %s at IC %.3g: fit %.4g, diode deck %.4g %s (%+.1f%%)" $quantity \
        [dict get $predicted ic] $value $measured $unit [expr {100 * ($value - $measured) / $measured}]]
    return [list $value $measured]
}

foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
    foreach point {1 2} {
        foreach quantity {gm cgg} {
            case fit_diode_${device}_${point}_$quantity [string map [list @DEVICE@ $device @POINT@ $point @QUANTITY@ $quantity] {
                lassign [fit_diode_compare @DEVICE@ @POINT@ @QUANTITY@] predicted measured
                expect {[near $predicted $measured 0.25]} "the fit gives $predicted, the diode deck $measured"
            }]
        }
    }
}

case plot_fits_writes_both_pngs {
    global fitDir
    test_table pfet_g5v0d10v5
    set folder [file join $fitDir plot]
    file delete -force $folder
    set tables [file join $::characteriseDir tables]
    set run [iss_run [list fit ekv -dev pfet_g5v0d10v5 -tables $tables -out [file join $folder fits]]]
    expect {[dict get $run status] == 0} "fit failed: [dict get $run output]"
    set run [iss_run [list plot fits -dev pfet_g5v0d10v5 -tables $tables -fits [file join $folder fits] -out $folder]]
    expect {[dict get $run status] == 0} "plot failed: [dict get $run output]"
    foreach suffix {fit_gm fit_cgg} {
        expect_png [file join $folder pfet_g5v0d10v5_tt_27_$suffix.png]
    }
    expect_failure [iss_run [list plot fits -dev pfet_g5v0d10v5 -tables $tables -fits [file join $folder none] -out $folder]] \
        {no fit at}
    expect_failure [iss_run [list plot fits -dev pfet_g5v0d10v5 -temp warm -tables $tables -fits [file join $folder fits] -out $folder]] \
        {temperature 'warm'}
    expect_failure [iss_run [list plot fits -dev pfet_g5v0d10v5 -temp 85 -tables $tables -fits [file join $folder fits] -out $folder]] \
        {no table at}
}
