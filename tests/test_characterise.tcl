# iss characterise tests

lappend auto_path [file join $root lib]
package require iss

set characteriseDir [file normalize [file join build tests characterise]]

# Run bin/iss with an optional environment prefix; dict of status and output
proc iss_run {arguments {environment {}}} {
    puts "  iss [join $arguments]"
    return [run_command env {*}$environment [info nameofexecutable] bin/iss {*}$arguments]
}

# Fail unless SCRIPT raises an error whose message matches PATTERN
proc expect_error {what script pattern} {
    set code [catch {uplevel 1 $script} message]
    puts "    $what: $message"
    expect {$code == 1} "$what did not fail"
    expect {[string match $pattern $message]} "message for $what: $message"
}

proc expect_failure {run pattern} {
    set output [dict get $run output]
    set said [lsearch -inline -regexp [split $output \n] {^iss: }]
    puts "    exit [dict get $run status]: $said"
    expect {[dict get $run status] != 0} "iss passed where it must fail: $output"
    expect {[regexp -nocase -- $pattern $output]} "message does not match '$pattern': $output"
}

# Build the tables that the comparisons read, once per test run, at the
# lengths of make tables, so that fits of them equal the product's fits
proc test_table {device} {
    global characteriseDir
    set lengths {0.5 1 2 4 8}
    set file [file join $characteriseDir tables $device tt_27.csv]
    if {![info exists ::tableBuilt($device)]} {
        # give the full kit name once, the short name once
        set name [expr {$device eq "nfet_g5v0d10v5" ? "sky130_fd_pr__$device" : $device}]
        set run [iss_run [list characterise -dev $name -L $lengths -corners tt \
            -out [file join $characteriseDir tables]]]
        if {[dict get $run status] != 0} {
            error "characterise failed: [dict get $run output]"
        }
        set ::tableBuilt($device) 1
    }
    return [iss::table::read $file]
}

# Run a diode deck once and return its figures
proc diode_run {device} {
    global characteriseDir
    if {![info exists ::diodeRuns($device)]} {
        set deck [file join $characteriseDir diode $device.spice]
        file mkdir [file dirname $deck]
        file copy -force [file join tests cases diode_[string range $device 0 3].spice] $deck
        set run [run_deck $deck]
        if {[dict get $run status] != 0 || [dict get $run errors] > 0
                || ![regexp -line {^diode done$} [dict get $run output]]} {
            error "diode deck failed: [dict get $run output]"
        }
        set ::diodeRuns($device) $run
    }
    return $::diodeRuns($device)
}

# Geometry of the diode decks
set diodeGeometry {
    nfet_g5v0d10v5 {w 14 l 4}
    pfet_g5v0d10v5 {w 14 l 1}
}

# Return the run, width, length and drain current of one diode point
proc diode_point {device point} {
    global diodeGeometry
    set run [diode_run $device]
    return [list $run [dict get $diodeGeometry $device w] [dict get $diodeGeometry $device l] \
        [figure $run id_$point]]
}

# Compare one figure of a diode point with the table at the same density
proc diode_compare {device point quantity} {
    set table [test_table $device]
    lassign [diode_point $device $point] run width length id
    set tableWidth [dict get $table header w_um]
    set density [expr {$id / $width}]
    switch -- $quantity {
        gm {
            set measured [expr {[figure $run gm_$point] / $id}]
            set predicted [dict get [iss::table::at_density $table $length $density] gm_over_id]
            set unit 1/V
        }
        cgg {
            set measured [expr {[figure $run cgg_$point] / $width}]
            set predicted [dict get [iss::table::at_density $table $length $density] cgg_per_w]
            set unit F/um
        }
        gds {
            # the table holds vds = 1.65 V, so take the copy's current there
            set saturated [figure $run idsat_$point]
            set measured [expr {[figure $run gds_$point] / $saturated}]
            set predicted [dict get [iss::table::at_density $table $length [expr {$saturated / $width}]] gds_over_id]
            set unit 1/V
        }
        vgs {
            set saturated [figure $run idsat_$point]
            set measured [expr {abs([figure $run vgs_$point])}]
            set predicted [dict get [iss::table::at_density $table $length [expr {$saturated / $width}]] vgs]
            set unit V
        }
        sv_1hz - sv_white {
            # input noise scales as 1/W at a fixed density and length
            set gm [figure $run gm_$point]
            set white [expr {[figure $run sdw_$point] / ($gm * $gm)}]
            set measured [expr {$quantity eq "sv_white" ? $white : [figure $run sv1_$point] - $white}]
            set predicted [expr {[dict get [iss::table::at_density $table $length $density noise] $quantity]
                * $tableWidth / $width}]
            set unit V^2/Hz
        }
    }
    set error [expr {($predicted - $measured) / $measured}]
    puts [format "    %s at %.3g A/um: table %.4g, diode deck %.4g %s (%+.1f%%)" \
        $quantity $density $predicted $measured $unit [expr {100 * $error}]]
    return [list $predicted $measured]
}

# gm, Cgg, gds and noise against the separate diode deck, within 25%
foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
    foreach point {1 2} {
        foreach quantity {gm cgg gds sv_1hz sv_white} {
            case diode_${device}_${point}_$quantity [string map [list @DEVICE@ $device @POINT@ $point @QUANTITY@ $quantity] {
                lassign [diode_compare @DEVICE@ @POINT@ @QUANTITY@] predicted measured
                expect {[near $predicted $measured 0.25]} "table gives $predicted, the diode deck $measured"
            }]
        }

        # Hold vgs to 20 mV, since a factor of 2 in current moves it by 36 mV
        # or more at these points. The kit's width and finger effects move the
        # pfet's threshold by 10 mV between the table and the deck geometry.
        case diode_${device}_${point}_vgs [string map [list @DEVICE@ $device @POINT@ $point] {
            lassign [diode_compare @DEVICE@ @POINT@ vgs] predicted measured
            expect {abs($predicted - $measured) <= 0.02} "table gives $predicted V, the diode deck $measured V"
        }]
    }
}

case characterise_table_form {
    set table [test_table pfet_g5v0d10v5]
    set header [dict get $table header]
    expect {[dict get $header corner] eq "tt" && [dict get $header temp_c] == 27} "header $header"
    expect {[dict get $header units] eq "um,V,V,A/um,1/V,1/V,F/um,V^2/Hz,V^2/Hz,1"} "units [dict get $header units]"
    set rows [iss::table::rows_at $table 1]
    expect {[llength $rows] == 331} "[llength $rows] points at L = 1 um, expected 331"

    # gm/ID never exceeds 1/UT, and the current rises with the gate
    set limit [expr {1.0 / (1.380649e-23 * 300.15 / 1.602176634e-19)}]
    set previous 0
    foreach row $rows {
        lassign $row length vgs vds density efficiency
        expect {$efficiency > 0 && $efficiency < $limit} "gm/ID $efficiency at vgs = $vgs V"
        if {$density > 1e-10} {
            expect {$density > $previous} "current falls at vgs = $vgs V"
        }
        set previous $density
    }
}

case characterise_rejects_nokit {
    expect_failure [iss_run {characterise -dev nokit -L 1 -corners tt -out build/tests/characterise/nokit}] \
        {unknown device 'nokit'}
    expect {![file exists build/tests/characterise/nokit]} "a failed run left an output folder"
}

case characterise_rejects_bad_lengths {
    foreach length {0.49 20.01 -1 abc} {
        expect_failure [iss_run [list characterise -dev pfet_g5v0d10v5 -L $length -corners tt \
            -out build/tests/characterise/length]] {length .* (outside the model bins|not a number)}
    }
}

case characterise_rejects_bad_corner_and_options {
    expect_failure [iss_run {characterise -dev pfet_g5v0d10v5 -L 1 -corners xx}] {unknown corner 'xx'}
    expect_failure [iss_run {characterise -dev pfet_g5v0d10v5 -L 1}] {option -corners is required}
    expect_failure [iss_run {characterise -dev pfet_g5v0d10v5 -L 1 -corners tt -temps 300}] {temperature}
    expect_failure [iss_run {characterise -dev pfet_g5v0d10v5 -L {} -corners tt}] {at least one value}
    expect_failure [iss_run {characterise -dev pfet_g5v0d10v5 -L 1 -corners tt -jobs 0}] {jobs}
    expect_failure [iss_run {characterise -dev pfet_g5v0d10v5 -L 1 -corners tt -lengths 2}] {unknown option}
}

case characterise_length_bin_edges {
    set out [file normalize build/tests/characterise/edges]
    file delete -force $out
    set run [iss_run [list characterise -dev nfet_g5v0d10v5 -L {0.5 20} -corners tt -out $out]]
    expect {[dict get $run status] == 0} "lengths 0.5 and 20 um failed: [dict get $run output]"
    set table [iss::table::read [file join $out nfet_g5v0d10v5 tt_27.csv]]
    expect {[iss::table::lengths $table] eq {0.5 20}} "lengths [iss::table::lengths $table]"
}

case characterise_needs_pdk_root {
    expect_failure [iss_run {characterise -dev pfet_g5v0d10v5 -L 1 -corners tt} {-u PDK_ROOT}] {PDK_ROOT is not set}
    set empty [file normalize build/tests/characterise/empty_pdk]
    file mkdir $empty
    expect_failure [iss_run {characterise -dev pfet_g5v0d10v5 -L 1 -corners tt} [list PDK_ROOT=$empty]] {no model library}
}

# Write a stand-in ngspice that runs a shell body, and return its folder
proc fake_ngspice {name body} {
    set folder [file normalize [file join build tests characterise fake $name]]
    file mkdir $folder
    write_text [file join $folder ngspice] "#!/bin/sh\n$body\n"
    file attributes [file join $folder ngspice] -permissions 0755
    return $folder
}

case characterise_ngspice_failure_keeps_old_table {
    set out [file normalize build/tests/characterise/failure]
    set table [file join $out pfet_g5v0d10v5 tt_27.csv]
    write_text $table "earlier table\n"
    foreach {name body pattern} {
        exit_1 {echo "Error: fake failure"; exit 1} {exited with status 1}
        garbage {echo "no figures here"; exit 0} {did not reach the end}
        killed {kill -9 $$} {killed}
    } {
        puts "  stand-in ngspice: $name"
        set folder [fake_ngspice $name $body]
        expect_failure [iss_run [list characterise -dev pfet_g5v0d10v5 -L 1 -corners tt -out $out] \
            [list PATH=$folder:$::env(PATH)]] $pattern
        expect {[read_text $table] eq "earlier table\n"} "the earlier table was changed"
        expect {![file exists $table.tmp]} "a temporary table was left"
    }
    expect_failure [iss_run [list characterise -dev pfet_g5v0d10v5 -L 1 -corners tt -out $out] \
        [list PATH=/nonexistent]] {ngspice is not on the PATH}
}

case characterise_runs_share_the_cores {
    # each stand-in run logs its start and end in nanoseconds
    set log [file normalize build/tests/characterise/fake/overlap.log]
    file delete $log
    set folder [fake_ngspice overlap "echo start \$(date +%s%N) >> $log; sleep 0.3; echo end \$(date +%s%N) >> $log"]
    set runs {}
    foreach name {a b c d e} {
        set deck [file join $folder runs $name deck.spice]
        write_text $deck "* stand-in deck\n"
        lappend runs $name $deck
    }
    set saved $::env(PATH)
    set ::env(PATH) $folder:$saved
    try {
        set results [iss::ngspice::run_all $runs 2]
    } finally {
        set ::env(PATH) $saved
    }
    expect {[dict size $results] == 5} "[dict size $results] results of 5 runs"
    foreach name {a b c d e} {
        expect {[file exists [file join $folder runs $name ngspice.log]]} "run $name left no log beside its deck"
    }
    set events {}
    foreach line [split [string trim [read_text $log]] \n] {
        lassign $line kind time
        lappend events [list $time [expr {$kind eq "start" ? 1 : -1}]]
    }
    set running 0
    set most 0
    foreach event [lsort -index 0 -integer $events] {
        incr running [lindex $event 1]
        set most [expr {max($most, $running)}]
    }
    puts "    at most $most runs at once with 2 jobs"
    expect {$most == 2} "$most runs at once, expected 2"
}

# Write a table file from header lines, a column line and rows
proc table_case {name lines} {
    set file [file normalize [file join build tests characterise read $name.csv]]
    write_text $file [join $lines \n]\n
    return $file
}

set goodHeader {
    "# device pfet_g5v0d10v5" "# corner tt" "# temp_c 27" "# w_um 5" "# nf 1"
    "l_um,vgs,vds,id_per_w,gm_over_id,gds_over_id,cgg_per_w,sv_1hz,sv_white,flicker_alpha"
}

case table_read_rejects_bad_tables {
    global goodHeader
    set good "1,1.00,1.65,1e-7,15,0.1,2e-15,1e-11,1e-16,0.88"
    set table [iss::table::read [table_case good [concat $goodHeader [list $good]]]]
    expect {[llength [dict get $table rows]] == 1} "a good table did not read"

    foreach {name lines pattern} [list \
        missing_column [list {*}[lrange $goodHeader 0 4] "l_um,vgs,vds,id_per_w,gm_over_id,gds_over_id,sv_1hz,sv_white,flicker_alpha" $good] {missing: cgg_per_w} \
        garbled_column [list {*}[lrange $goodHeader 0 4] "l_um,vgs,vds,id_per_w,gm_over_id,gds_over_id,cgg_per_W,sv_1hz,sv_white,flicker_alpha" $good] {missing: cgg_per_w; unknown: cgg_per_W} \
        swapped_columns [list {*}[lrange $goodHeader 0 4] "l_um,vgs,vds,id_per_w,gds_over_id,gm_over_id,cgg_per_w,sv_1hz,sv_white,flicker_alpha" $good] {out of order} \
        garbled_row [concat $goodHeader [list $good "1,1.10,1.65,2e-7,1x5,0.1,2e-15,,,"]] {:8: gm_over_id '1x5'} \
        short_row [concat $goodHeader [list "1,1.10,1.65,2e-7,15,0.1,2e-15"]] {7 fields} \
        nan_row [concat $goodHeader [list "1,1.10,1.65,nan,15,0.1,2e-15,,,"]] {id_per_w 'nan'} \
        blank_gm [concat $goodHeader [list "1,1.10,1.65,2e-7,,0.1,2e-15,,,"]] {gm_over_id ''} \
        no_exponent_column [list {*}[lrange $goodHeader 0 4] "l_um,vgs,vds,id_per_w,gm_over_id,gds_over_id,cgg_per_w,sv_1hz,sv_white" \
            "1,1.00,1.65,1e-7,15,0.1,2e-15,1e-11,1e-16"] {missing: flicker_alpha; unknown: ), a table of an older iss characterise: run it again} \
        garbled_exponent [concat $goodHeader [list "1,1.00,1.65,1e-7,15,0.1,2e-15,1e-11,1e-16,0.8x8"]] {:7: flicker_alpha '0.8x8' is not a number} \
        no_rows $goodHeader {no bias points} \
        no_corner [lreplace $goodHeader 1 1] {no 'corner' line} \
    ] {
        expect_error $name {iss::table::read [table_case $name $lines]} *$pattern*
    }
    expect_error "missing table" {iss::table::read build/tests/characterise/read/none.csv} "no table at*"

    # the command line reports a garbled table with a non-zero exit
    set folder [file normalize build/tests/characterise/read_cli]
    write_text [file join $folder pfet_g5v0d10v5 tt_27.csv] \
        [join [list {*}[lrange $goodHeader 0 4] "l_um,vgs,vds,id_per_w,gm_over_id,gds_over_id,sv_1hz,sv_white,flicker_alpha" $good] \n]
    expect_failure [iss_run [list plot tables -dev pfet_g5v0d10v5 -tables $folder -out $folder/plots]] {missing: cgg_per_w}
}

case table_lookup_takes_the_upper_bracket {
    global goodHeader
    # leakage at the bottom of the sweep crosses 1e-9 A/um as well
    set lines $goodHeader
    foreach {vgs density efficiency} {0.0 2e-9 5 0.1 5e-10 10 0.2 1e-9 20 0.3 1e-8 18 0.4 1e-7 12} {
        lappend lines "1,$vgs,1.65,$density,$efficiency,0.1,1e-15,,,"
    }
    set table [iss::table::read [table_case bracket $lines]]
    set values [iss::table::at_density $table 1 1e-9]
    expect {abs([dict get $values vgs] - 0.2) < 1e-9} "vgs [dict get $values vgs] at 1e-9 A/um, expected 0.2"
    set values [iss::table::at_density $table 1 [expr {sqrt(1e-9 * 1e-8)}]]
    expect {abs([dict get $values gm_over_id] - 19) < 1e-6} "gm/ID [dict get $values gm_over_id] halfway in log, expected 19"
    foreach density {1.01e-7 4e-10 0 -1 x} {
        expect {[catch {iss::table::at_density $table 1 $density}]} "density $density was looked up"
    }
    expect_error "length 2" {iss::table::at_density $table 2 1e-8} "*no length 2*"
}

# Write the output of a stand-in run for collect: two lengths of three points
proc collect_case {name spectrum {extra {}}} {
    set folder [file normalize [file join build tests characterise collect $name]]
    file delete -force $folder
    file mkdir $folder
    set output ""
    foreach length {1 2} {
        set lines [list "v-sweep id gm gds cgg"]
        # an nfet's drain current flows out of the drain source
        foreach vgs {0 0.1 0.2} id {-1e-12 -1e-8 -1e-6} {
            lappend lines "$vgs $id [expr {20 * abs($id)}] [expr {0.1 * abs($id)}] 5e-15"
        }
        write_text [file join $folder dc_$length.txt] [join $lines \n]\n
        append output "noise $length 0.1 $spectrum\n"
    }
    append output $extra "characterise done\n"
    return [list $folder [dict create status 0 output $output]]
}

# Drain noise in A/sqrt(Hz) at the decades of the deck: S1 / f^ALPHA
# over a white floor, with the top three decades given apart
proc flicker_spectrum {s1 alpha white top} {
    set spectrum {}
    foreach frequency [lrange $iss::characterise::frequencies 0 end-3] {
        lappend spectrum [expr {sqrt($s1 / $frequency ** $alpha + $white)}]
    }
    return [concat $spectrum $top]
}

# Collect one stand-in run and return its noise row
proc collect_row {name spectrum} {
    lassign [collect_case $name $spectrum] folder result
    return [lindex [iss::characterise::collect nfet_g5v0d10v5 {1 2} 1 $folder $result] 1]
}

case collect_reads_a_run {
    set iss::characterise::step 0.1
    set iss::kit::supply 0.2
    try {
        # white floor is the least of the three top decades, in any place
        set gm 2e-7
        foreach place {0 1 2} {
            set top [lreplace {2e-9 2e-9 2e-9} $place $place 1e-9]
            lassign [collect_case white_$place [flicker_spectrum 1e-12 0.9 1e-18 $top]] folder result
            set rows [iss::characterise::collect nfet_g5v0d10v5 {1 2} 1 $folder $result]
            set row [lindex $rows 1]
            puts "    floor in place $place: row $row"
            expect {[llength $rows] == 6} "[llength $rows] rows"
            expect {[near [lindex $row 8] [expr {1e-18 / ($gm * $gm)}] 1e-6]} "white [lindex $row 8] with the floor at $place"
            expect {[near [lindex $row 7] [expr {1e-12 / ($gm * $gm)}] 1e-6]} "1/f [lindex $row 7]"
            expect {abs([lindex $row 9] - 0.9) < 1e-4} "flicker exponent [lindex $row 9], expected 0.9"
            expect {[near [lindex $row 3] 1e-8 1e-6] && [near [lindex $row 4] 20 1e-6]} "row $row"
            expect {[lindex [lindex $rows 0] 7] eq "" && [lindex [lindex $rows 2] 9] eq ""} "noise away from the noise point"
        }

        # 1/f just above the white floor is too low for an exponent, and at
        # the floor there is no 1/f
        set flat [concat [lrepeat 2 2e-9] 1.0001e-9 [lrepeat 8 1e-9]]
        lassign [collect_case flat_above $flat] folder result
        expect_error "1/f too low for an exponent" {iss::characterise::collect nfet_g5v0d10v5 {1 2} 1 $folder $result} \
            "*under 10 times the white floor at 0.1 Hz*"
        lassign [collect_case flat [lrepeat 11 1e-9]] folder result
        expect_error "flat spectrum" {iss::characterise::collect nfet_g5v0d10v5 {1 2} 1 $folder $result} "*no 1/f noise*"

        # slopes just inside and just past 0.5 and 1.5
        foreach alpha {0.51 1.49} {
            set row [collect_row slope_$alpha [flicker_spectrum 1e-12 $alpha 1e-18 {1e-9 1e-9 1e-9}]]
            puts "    slope $alpha: exponent [lindex $row 9]"
            expect {abs([lindex $row 9] - $alpha) < 1e-4} "flicker exponent [lindex $row 9], expected $alpha"
        }
        foreach alpha {0.49 1.51} {
            expect_error "slope $alpha" {collect_row slope_$alpha [flicker_spectrum 1e-12 $alpha 1e-18 {1e-9 1e-9 1e-9}]} \
                "*slope of [format %.3f $alpha] from 1 Hz to 100 Hz, outside 0.5 to 1.5*"
        }

        # low corners: the exponent comes from 0.1 Hz to 10 Hz, then from
        # 10 mHz to 1 Hz, and a slope of 0.2 there fails
        foreach {s1 from to} {1.1e-16 0.1 10 1.1e-17 0.01 1} {
            set spectrum [flicker_spectrum $s1 0.88 1e-18 {1e-9 1e-9 1e-9}]
            set row [collect_row corner_$to $spectrum]
            puts "    1/f of $s1 A^2/Hz at 1 Hz: exponent [lindex $row 9]"
            expect {abs([lindex $row 9] - 0.88) < 1e-4} "flicker exponent [lindex $row 9] from $from Hz to $to Hz, expected 0.88"
            set garbled [lreplace $spectrum [lsearch $iss::characterise::frequencies $to] \
                [lsearch $iss::characterise::frequencies $to] [expr {sqrt($s1 / $from ** 0.88 / 100 ** 0.2 + 1e-18)}]]
            expect_error "slope 0.2 to $to Hz" {collect_row corner_garbled_$to $garbled} "*from $from Hz to $to Hz*"
        }

        # broken runs
        set spectrum [flicker_spectrum 1e-12 0.9 1e-18 {1e-9 1e-9 1e-9}]
        foreach {name extra pattern} {
            error_line "Error: no such vector\n" {ngspice reported}
            short_noise "noise 1 0.1 1e-6\n" {garbled noise line}
        } {
            lassign [collect_case $name $spectrum $extra] folder result
            expect_error $name {iss::characterise::collect nfet_g5v0d10v5 {1 2} 1 $folder $result} "*$pattern*"
        }
        lassign [collect_case old_deck [lrange $spectrum 2 end]] folder result
        expect_error "spectrum from 1 Hz" {iss::characterise::collect nfet_g5v0d10v5 {1 2} 1 $folder $result} "*garbled noise line*"
        lassign [collect_case no_end $spectrum] folder result
        dict set result output [string map {"characterise done" ""} [dict get $result output]]
        expect_error "no end line" {iss::characterise::collect nfet_g5v0d10v5 {1 2} 1 $folder $result} "*did not reach the end*"
        lassign [collect_case negative $spectrum] folder result
        write_text $folder/dc_2.txt "v-sweep id gm gds cgg\n0 -1e-9 1 1 1\n0.1 -1e-8 1 1 1\n0.2 1e-6 1 1 1\n"
        expect_error "reversed current" {iss::characterise::collect nfet_g5v0d10v5 {1 2} 1 $folder $result} "*not positive*"
        lassign [collect_case nan $spectrum] folder result
        write_text $folder/dc_2.txt "v-sweep id gm gds cgg\n0 -1e-9 1 1 1\n0.1 -1e-8 nan 1 1\n0.2 -1e-6 1 1 1\n"
        expect_error "nan" {iss::characterise::collect nfet_g5v0d10v5 {1 2} 1 $folder $result} "*garbled*"
        lassign [collect_case short $spectrum] folder result
        write_text $folder/dc_2.txt "v-sweep id gm gds cgg\n0 -1e-9 1 1 1\n"
        expect_error "short sweep" {iss::characterise::collect nfet_g5v0d10v5 {1 2} 1 $folder $result} "*points where 3*"
        lassign [collect_case missing $spectrum] folder result
        file delete $folder/dc_2.txt
        expect_error "missing sweep" {iss::characterise::collect nfet_g5v0d10v5 {1 2} 1 $folder $result} "*no sweep output*"
    } finally {
        set iss::characterise::step 0.01
        set iss::kit::supply 3.3
    }
}

# Fail unless a file is a PNG of some size
proc expect_png {png} {
    expect {[file exists $png] && [file size $png] > 1000} "no plot $png"
    set channel [open $png rb]
    set magic [read $channel 4]
    close $channel
    expect {$magic eq "\x89PNG"} "$png is not a PNG"
}

case plot_writes_both_pngs {
    test_table pfet_g5v0d10v5
    set out [file normalize build/tests/characterise/plots]
    file delete -force $out
    set run [iss_run [list plot tables -dev pfet_g5v0d10v5 -tables [file join $::characteriseDir tables] -out $out]]
    expect {[dict get $run status] == 0} "plot failed: [dict get $run output]"
    foreach suffix {gm_over_id cgg} {
        expect_png [file join $out pfet_g5v0d10v5_tt_27_$suffix.png]
    }
}
