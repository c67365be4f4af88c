# Sizer tests

lappend auto_path [file join $root lib]
package require iss

set sizeDir [file normalize [file join build tests size]]

# Sizer state with the project's defaults, built once
proc size_state {} {
    if {![info exists ::sizeState]} {
        set spec [iss::spec::read specs/csa.yaml]
        set options [dict create -cd 100f -tp 50n -spec specs/csa.yaml -minimise area -enc none \
            -enc-at both -evals 10 -rounds 0 -extract 0 -corrections none \
            -fits build/finger/fits -tables build/finger/tables \
            -extraction specs/csa_extraction.txt -signed specs/csa_signed.txt \
            -out [file join $::sizeDir params.tcl] \
            -derived lib/iss/params_derived.tcl -work $::sizeDir -draw no \
            -locked {signoff/csa.limits.toml signoff/csa.toml}]
        set ::sizeState [iss::size::setup $spec $options]
    }
    return $::sizeState
}

# Grid point of the committed params.tcl
proc size_committed_point {} {
    set sizes [csa_params]
    set mc none
    if {[dict get $sizes MC_M] > 0} {
        if {[dict get $sizes MC_PLACE] eq "row"} {
            set mc [format "row:%d:%g:%g" [dict get $sizes MC_M] [dict get $sizes MC_W] [dict get $sizes MC_L]]
        } else {
            set mc [format "fill:%d:%g" [dict get $sizes MC_M] [dict get $sizes MC_L]]
        }
        if {[dict get $sizes MC_MIM] eq "yes"} {append mc :mim}
    }
    return [dict create M1_L [format %g [dict get $sizes M1_L]] M1_NF [dict get $sizes M1_NF] \
        UNIT_L [format %g [dict get $sizes MB1_L]] M3_M [dict get $sizes M3_M] \
        M4_M [dict get $sizes M4_M] MC $mc]
}

# Figures that signoff sim prints for a bench on the schematic: dict of
# corner, pad (empty without cd) and figure
proc size_bench {bench {at {}}} {
    set key $bench,$at
    if {![info exists ::sizeBench($key)]} {
        set command [list signoff sim signoff/csa.toml $bench --schematic]
        if {$at ne ""} {lappend command --at $at}
        set run [run_command {*}$command]

        # signoff sim exits 1 where a row misses on the schematic, as the
        # gain of a CF centred for the extracted block does at ff
        if {[dict get $run status] != 0 && ![regexp {missed on the schematic} [dict get $run output]]} {
            error "$command failed: [dict get $run output]"
        }
        set figures {}
        foreach line [split [dict get $run output] \n] {
            if {![regexp "^$bench (\\S+)( cd=(\\d+)f)?: (.*)$" $line -> corner -> pad values]} continue
            foreach item [split $values ,] {
                if {[regexp {^\s*(\w+)=([-+0-9.eE]+)\s*$} $item -> name value]} {
                    dict set figures $corner $pad $name $value
                }
            }
        }
        if {![dict size $figures]} {
            error "$command printed no figures"
        }
        set ::sizeBench($key) $figures
    }
    return $::sizeBench($key)
}

# Relative error of a model against a simulation, in percent
proc size_error {model simulated} {
    return [expr {100.0 * ($model / $simulated - 1.0)}]
}

case size_models_against_schematic_benches {
    set state [size_state]
    set sizes [csa_params]
    set pulse [size_bench pulse]
    set linearity [size_bench linearity]
    set op [size_bench op]
    set noise [size_bench noise cd=100f,400f]
    set reset [size_bench reset]
    set checks {}
    puts "  corner    gain mV/fC      rise ns        rise fs ns     idd uA        ENC 100f       ENC 400f"
    dict for {corner context} [dict get $state contexts] {
        set small [iss::csa::predict $context $sizes 100e-15 50e-9]
        set large [iss::csa::predict $context $sizes 400e-15 50e-9]
        set pairs [list \
            gain [dict get $small gain_mv_fc] [dict get $pulse $corner 100 gain_mv_fc] 2 \
            rise [dict get $small rise_ns] [dict get $pulse $corner 100 rise_ns] 25 \
            rise_fs [dict get $small rise_fs_ns] [dict get $linearity $corner 100 rise_fs_ns] 25 \
            idd [dict get $small idd_ua] [dict get $op $corner {} idd_ua] 10 \
            enc100 [dict get $small enc_e] [dict get $noise $corner 100 enc_e] 25 \
            enc400 [dict get $large enc_e] [dict get $noise $corner 400 enc_e] 25]
        set line [format "  %-8s" $corner]
        foreach {name model simulated tolerance} $pairs {
            set error [size_error $model $simulated]
            append line [format " %6.4g/%-6.4g%+5.1f%%" $model $simulated $error]
            lappend checks [list $corner $name $error $tolerance]
        }
        puts $line
    }

    # reset decay and baseline sigma at tt
    set tt [iss::csa::predict [dict get $state contexts tt] $sizes 100e-15 50e-9]
    set decay [size_error [dict get $tt decay_us] [dict get $reset tt 100 decay_us]]
    puts [format "  reset decay at tt: model %.3g us, bench %.3g us, %+.1f%%" \
        [dict get $tt decay_us] [dict get $reset tt 100 decay_us] $decay]
    lappend checks [list tt decay $decay 25]
    set run [run_command signoff sim signoff/csa.toml op --schematic]
    if {![regexp {baseline_v=[-+0-9.eE.]+\.\.[-+0-9.eE]+\(sigma ([-+0-9.eE]+)\)} [dict get $run output] -> sigma]} {
        error "the op bench printed no baseline sigma"
    }
    set error [size_error [dict get $tt baseline_sigma_v] $sigma]
    puts [format "  baseline sigma at tt: model %.3g mV, 40 mismatch samples %.3g mV, %+.1f%%" \
        [expr {1e3 * [dict get $tt baseline_sigma_v]}] [expr {1e3 * $sigma}] $error]
    lappend checks [list tt sigma $error 25]

    foreach check $checks {
        lassign $check corner name error tolerance
        expect {abs($error) <= $tolerance} "$name at $corner is off by [format %+.1f $error]% (at most $tolerance%)"
    }
}

# Write and run an op of the committed schematic at tt: dict of node voltages and M2's
# transconductance and the capacitance at the fold node
proc size_op {} {
    set folder [file join $::sizeDir op]
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\n"
    set nfet msky130_fd_pr__nfet_g5v0d10v5
    set pfet msky130_fd_pr__pfet_g5v0d10v5
    set lines [list "* stack nodes and fold node of the CSA" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include [file normalize build/netlist/csa.spice]" ".temp 27" \
        "Vdd vdd 0 3.3" "Iref vdd ibias 1u" "Cd in 0 100f" "Cl out 0 50f" \
        "Xdut in out ibias vdd 0 csa" ".control" "set num_threads=1" "op" \
        "echo nodes \$&v(xdut.x) \$&v(xdut.y) \$&v(in)" \
        "echo fold \$&@m.xdut.xm2.$nfet\[gm\] \$&@m.xdut.xm2.$nfet\[cgs\] \$&@m.xdut.xm2.$nfet\[cbs\] \$&@m.xdut.xm3.$nfet\[cdd\] \$&@m.xdut.xm3.$nfet\[cbd\] \$&@m.xdut.xm1.$pfet\[cdd\] \$&@m.xdut.xm1.$pfet\[cbd\]" \
        ".endc" ".end"]
    write_text [file join $folder op.spice] [join $lines \n]\n
    set run [run_command sh -c "cd $folder && ngspice -b op.spice"]
    set number {([-+0-9.eE]+)}
    if {![regexp -line "^nodes $number $number $number" [dict get $run output] -> x y in]} {
        error "the op printed no nodes: [dict get $run output]"
    }
    if {![regexp -line "^fold $number $number $number $number $number $number $number" \
            [dict get $run output] -> gm cgs cbs cdd3 cbd3 cdd1 cbd1]} {
        error "the op printed no fold node: [dict get $run output]"
    }
    set capacitance 0.0
    foreach value [list $cgs $cbs $cdd3 $cbd3 $cdd1 $cbd1] {
        set capacitance [expr {$capacitance + abs($value)}]
    }
    return [dict create x $x y $y in $in gm2 $gm fold $capacitance]
}

case size_stack_nodes_against_op {
    set state [size_state]
    set model [iss::csa::predict [dict get $state contexts tt] [csa_params] 100e-15 50e-9]
    set op [size_op]
    foreach {name key} {x x_v y y_v in baseline_v} {
        set difference [expr {[dict get $model $key] - [dict get $op $name]}]
        puts [format "  %-3s model %.3f V, op %.3f V, %+.3f V" $name [dict get $model $key] [dict get $op $name] $difference]
        expect {abs($difference) < 0.1} "node $name is off by $difference V"
    }
}

case size_fold_pole_against_op {
    set state [size_state]
    set model [iss::csa::predict [dict get $state contexts tt] [csa_params] 100e-15 50e-9]
    set op [size_op]
    set ratio [expr {[dict get $op gm2] / [dict get $op fold] * [dict get $model tau_s]}]
    puts [format "  fold pole over the loop bandwidth: model %.2f, op %.2f (gm2 %.3g S over %.3g F)" \
        [dict get $model fold_ratio] $ratio [dict get $op gm2] [dict get $op fold]]
    expect {[dict get $model fold_ratio] > 0.5 * $ratio && [dict get $model fold_ratio] < 1.5 * $ratio} \
        "the fold pole model is off by more than half"
}

case size_deficit_by_hand {
    foreach {tau decay} {10e-9 10e-6 20e-9 5e-6 30e-9 3e-6} {
        set peak 0.0
        for {set i 1} {$i < 200000} {incr i} {
            set t [expr {$i * 1e-11}]
            set v [expr {$decay / ($decay - $tau) * (exp(-$t / $decay) - exp(-$t / $tau))}]
            if {$v > $peak} {set peak $v}
        }
        set model [iss::csa::deficit $tau $decay]
        puts [format "  rise %.0f ns, decay %.0f us: deficit %.4f%%, sampled %.4f%%" \
            [expr {$tau * 1e9}] [expr {$decay * 1e6}] [expr {100 * $model}] [expr {100 * (1 - $peak)}]]
        expect {abs($model - (1.0 - $peak)) < 1e-5} "deficit [expr {$model}] against [expr {1 - $peak}]"
    }
    expect {[catch {iss::csa::deficit 1e-6 1e-6}]} "a decay no longer than the rise was accepted"
}

case size_gain_centred_at_cap_corners {
    set state [size_state]
    set verdict [iss::size::judge $state [size_committed_point] 1]
    lassign [dict get $state rows charge_gain] low high
    set gains {}
    dict for {corner pair} [dict get $verdict rows charge_gain] {
        lappend gains [lindex $pair 0]
        puts [format "  %-8s %.2f mV/fC" $corner [lindex $pair 0]]
    }
    set least [tcl::mathfunc::min {*}$gains]
    set most [tcl::mathfunc::max {*}$gains]
    puts [format "  CF side %.2f um: %.2f to %.2f mV/fC against %.1f to %.1f" \
        [dict get $verdict side] $least $most $low $high]
    expect {$least > 40 && $most < 60} "the gain leaves 40 to 60 mV/fC"
    expect {abs(log($least / $low) - log($high / $most)) < 0.01} "the gain is not centred between its limits"
}

case size_worst_rise_at_ff_hot_for_first_block {
    set state [size_state]
    set sizes [csa_params tests/cases/params_first_block.tcl]
    set worst {}
    dict for {corner context} [dict get $state contexts] {
        set rise [dict get [iss::csa::predict $context $sizes 100e-15 50e-9] rise_ns]
        puts [format "  %-8s %.2f ns" $corner $rise]
        if {![llength $worst] || $rise > [lindex $worst 1]} {set worst [list $corner $rise]}
    }
    expect {[lindex $worst 0] eq "ff_hot"} "the slowest corner is [lindex $worst 0], not ff_hot"
}

case size_slack_at_limits {
    foreach {limits value sign} {
        {40.8 58.8} 40.79 - {40.8 58.8} 40.81 + {40.8 58.8} 58.81 - {40.8 58.8} 58.79 +
        {{} 30.0} 30.01 - {{} 30.0} 29.99 + {3.3 {}} 3.29 - {3.3 {}} 3.31 +
    } {
        set slack [iss::size::slack $limits $value]
        puts [format "  %-12s %-6s slack %+.5f" $limits $value $slack]
        expect {($sign eq "+") == ($slack > 0)} "slack of $value within $limits is $slack"
    }
}

case size_least_area_both_orders {
    set small [dict create feasible 1 area 1500.0 point a]
    set large [dict create feasible 1 area 1600.0 point b]
    set failed [dict create feasible 0 area 1000.0 point c]
    foreach order [list [list $small $large $failed] [list $failed $large $small]] {
        set pick [iss::size::least $order]
        puts "  [lmap v $order {dict get $v point}]: picks [dict get $pick point]"
        expect {[dict get $pick point] eq "a"} "picked [dict get $pick point]"
    }
    expect {[iss::size::least [list $failed]] eq ""} "a failed candidate was picked"
}

case size_judge_one_corner_past_a_limit {
    set state [size_state]
    set point [size_committed_point]
    set verdict [iss::size::judge $state $point 1]
    set worst {}
    dict for {corner pair} [dict get $verdict rows rise_time] {
        if {![llength $worst] || [lindex $pair 0] > [lindex $worst 1]} {set worst [list $corner [lindex $pair 0]]}
    }
    lassign $worst corner rise
    puts [format "  slowest rise %.3f ns at %s" $rise $corner]

    # a limit just under the slowest corner fails there alone
    dict set state rows rise_time [list {} [expr {$rise * (1 - 1e-4)}]]
    set past [iss::size::judge $state $point 1]
    set misses {}
    dict for {where pair} [dict get $past rows rise_time] {
        if {[lindex $pair 1] < 0} {lappend misses $where}
    }
    puts "  limit 0.01% under it: feasible [dict get $past feasible], rise missed at $misses"
    expect {![dict get $past feasible] && $misses eq [list $corner]} "the limit just past was not caught at $corner alone"

    # a limit just over it passes everywhere
    dict set state rows rise_time [list {} [expr {$rise * (1 + 1e-4)}]]
    set inside [iss::size::judge $state $point 1]
    set misses {}
    dict for {where pair} [dict get $inside rows rise_time] {
        if {[lindex $pair 1] < 0} {lappend misses $where}
    }
    puts "  limit 0.01% over it: feasible [dict get $inside feasible], rise missed at [expr {[llength $misses] ? $misses : {none}}]"
    expect {![llength $misses]} "the limit just inside failed at $misses"
    expect {[dict get $inside feasible] == [dict get $verdict feasible]} "the limit just inside changed the verdict"
}

# Run iss size csa in the test: dict of status and output
proc size_run {args} {
    return [run_command tclsh bin/iss size csa {*}$args]
}

case size_rejects_bad_input {
    file mkdir $::sizeDir
    set good [read_text specs/csa.yaml]
    write_text [file join $::sizeDir garbled.yaml] "kit: sky130\ncorners: \[\n  - \{name: tt\n"
    write_text [file join $::sizeDir nokit.yaml] [string map {"kit: sky130" "kit: nokit"} $good]
    write_text [file join $::sizeDir unknown.yaml] [string map {"  enc_400f:" "  gain_db:"} $good]
    set drifted [regsub {(enc_100f:.*?max: )300} $good {\1310}]
    write_text [file join $::sizeDir drifted.yaml] $drifted
    set base [list -cd 100f -tp 50n -minimise area -draw no -rounds 0 -extract 0 -out [file join $::sizeDir bad params.tcl]]
    foreach {label arguments expected} [list \
        "a count of zero" [concat $base -spec specs/csa.yaml -evals 0] "count of at least 1" \
        "a garbled count" [concat $base -spec specs/csa.yaml -evals many] "count of at least 1" \
        "a negative round limit" [concat $base -spec specs/csa.yaml -rounds -1] "count of at least 0" \
        "a garbled pass limit" [concat $base -spec specs/csa.yaml -extract some] "count of at least 0" \
        "passes with another output" [concat $base -spec specs/csa.yaml -extract 1] "-out must be that file" \
        "an unknown pad" [concat $base -spec specs/csa.yaml -enc 200 -enc-at 200f] "-enc-at wants" \
        "a pad without a target" [concat $base -spec specs/csa.yaml -enc-at 100f] "-enc-at needs -enc" \
        "a missing corrections file" [concat $base -spec specs/csa.yaml -corrections [file join $::sizeDir none.txt]] "none.txt" \
        "a missing spec" [concat $base -spec [file join $::sizeDir none.yaml]] "none.yaml" \
        "a garbled spec" [concat $base -spec [file join $::sizeDir garbled.yaml]] "garbled.yaml" \
        "the kit nokit" [concat $base -spec [file join $::sizeDir nokit.yaml]] "nokit" \
        "an unknown row" [concat $base -spec [file join $::sizeDir unknown.yaml]] "gain_db" \
        "a drifted limit" [concat $base -spec [file join $::sizeDir drifted.yaml]] "differs from the locked limits" \
        "a looser ENC" [concat $base -spec specs/csa.yaml -enc 350] "looser" \
        "another aim" {-cd 100f -tp 50n -minimise power -spec specs/csa.yaml} "area only" \
        "another block" {} "csa only"] {
        if {$label eq "another block"} {
            set run [run_command tclsh bin/iss size shaper -cd 100f]
        } else {
            set run [size_run {*}$arguments]
        }
        set line [lsearch -inline [split [dict get $run output] \n] "iss: *"]
        puts "  $label: exit [dict get $run status], $line"
        expect {[dict get $run status] != 0} "$label was accepted"
        expect {[string first $expected [dict get $run output]] >= 0} "$label gave '$line'"
    }
}

case size_extraction_file_refuses_garbled {
    set good [read_text specs/csa_extraction.txt]
    set corners {tt ss_cold ss_hot ff_cold ff_hot}
    foreach {label text} [list \
        "a missing factor" [regsub -line {^(rise_time\s+\S+ \S+ \S+ \S+) \S+$} $good {\1}] \
        "a word for a factor" [regsub -line {^(charge_gain\s+)\S+} $good {\1high}] \
        "no coupling" [regsub -line {^coupling_ff.*$} $good {}] \
        "a negative factor" [regsub -line {^(enc_100f\s+)\S+} $good {\1-1.0}]] {
        set file [file join $::sizeDir extraction.txt]
        write_text $file $text
        set failed [catch {iss::size::read_extraction $file $corners} message]
        puts "  $label: [expr {$failed ? $message : {accepted}}]"
        expect {$failed} "$label was accepted"
    }
    expect {[catch {iss::size::read_extraction [file join $::sizeDir none.txt] $corners}]} \
        "a missing file was accepted"
}

# A signed-off point is held to its extracted figures
# The committed point with one figure just past and just inside the
# tightened limit of enc_400f, recorded at two corners in both orders.
case size_signed_point_held_to_figures {
    set state [size_state]
    set point [size_committed_point]
    set key [iss::size::point_text $point]
    lassign [dict get $state rows enc_400f] low high
    set base [dict get [iss::size::judge $state $point 1] feasible]
    foreach {label value expected} [list "0.01% past" [expr {$high * 1.0001}] 1 "0.01% inside" [expr {$high * 0.9999}] 0] {
        foreach order {forward reversed} {
            set places [list ss_hot $value tt [expr {$high * 0.5}]]
            if {$order eq "reversed"} {set places [list tt [expr {$high * 0.5}] ss_hot $value]}
            dict set state signed [dict create $key [dict create enc_400f $places]]
            set verdict [iss::size::judge $state $point 1]
            set misses [dict get $verdict signed]
            puts "  enc_400f $label the tightened [format %.1f $high] e- at ss_hot, $order: feasible [dict get $verdict feasible], signed-off misses [expr {[llength $misses] ? $misses : {none}}]"
            expect {[llength $misses] == $expected} "a record $label gave the misses $misses"
            if {$expected} {
                expect {![dict get $verdict feasible]} "a record $label left the point feasible"
                expect {[lindex $misses 0 0] eq "enc_400f" && [lindex $misses 0 1] eq "ss_hot, signed off"} \
                    "the miss names $misses"
            } else {
                expect {[dict get $verdict feasible] == $base} "a record $label changed the verdict"
            }
        }
    }

    # another point's record leaves this one alone
    dict set state signed [dict create "M1_L=2 M1_NF=16 UNIT_L=8 M3_M=8 M4_M=2 MC=none" \
        [dict create enc_400f [list ss_hot [expr {$high * 2}]]]]
    expect {![llength [dict get [iss::size::judge $state $point 1] signed]]} "another point's record failed this one"
}

case size_signed_record_refuses_garbled {
    set corners {tt ss_cold ss_hot ff_cold ff_hot}
    set good "# record\n\npoint M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20\nenc_400f tt 230.1 ss_hot 258.5\n"
    set file [file join $::sizeDir signed.txt]
    write_text $file $good
    set read [iss::size::read_signed $file $corners]
    expect {[dict get $read "M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20" enc_400f ss_hot] == 258.5} \
        "the good record reads as $read"
    foreach {label text} [list \
        "figures before a point" "enc_400f tt 230.1\n" \
        "an unknown corner" [string map {ss_hot ss_warm} $good] \
        "a word for a figure" [string map {258.5 high} $good] \
        "a corner without figure" [string map {" ss_hot 258.5" " ss_hot"} $good] \
        "a point twice" "$good$good" \
        "a garbled point" [string map {"M1_L=1" "M1_L 1"} $good]] {
        write_text $file $text
        set failed [catch {iss::size::read_signed $file $corners} message]
        puts "  $label: [expr {$failed ? $message : {accepted}}]"
        expect {$failed} "$label was accepted"
    }
    expect {[catch {iss::size::read_signed [file join $::sizeDir none.txt] $corners}]} \
        "a missing record was accepted"
}

# The committed command of params.tcl as its last search alone: no
# rounds and no sign-off passes, with the corrections and extraction
# factors that those wrote
proc size_written_command {} {
    set first [lindex [split [read_text design/csa/params.tcl] \n] 0]
    if {![regexp {^# Generated by iss size csa: iss size csa (.*)$} $first -> arguments]} {
        error "params.tcl does not begin with the line of iss size csa: $first"
    }
    return $arguments
}

# The same command as a search alone, with the committed corrections and factors
proc size_committed_command {} {
    set search {}
    foreach {name value} [size_written_command] {
        if {$name ni {-rounds -extract}} {lappend search $name $value}
    }
    return [concat $search -rounds 0 -extract 0]
}

case size_reproduces_params {
    set arguments [size_committed_command]
    set out [file join $::sizeDir reproduce params.tcl]
    file mkdir [file dirname $out]
    puts "  iss size csa $arguments -out $out"
    set run [size_run {*}$arguments -out $out -work [file join $::sizeDir reproduce]]
    puts [join [lrange [split [dict get $run output] \n] end-8 end] \n]
    expect {[dict get $run status] == 0} "iss size csa failed"
    # the first line names the command, which differs in -rounds and -extract
    set written [lrange [split [read_text $out] \n] 1 end]
    set committed [lrange [split [read_text design/csa/params.tcl] \n] 1 end]
    expect {$written eq $committed} "iss size csa wrote sizes other than the committed params.tcl"

    # and the CACE datasheet of them, which is the committed one
    set datasheet [file join [file dirname $out] csa.yaml]
    expect {[file exists $datasheet]} "iss size csa wrote no datasheet beside $out"
    expect {[read_text $datasheet] eq [read_text cace/csa.yaml]} "the datasheet of the search differs from cace/csa.yaml"
}

case size_same_params_twice {
    set arguments [size_committed_command]
    set first [file join $::sizeDir reproduce params.tcl]
    if {![file exists $first]} {
        error "no first run in $first; size_reproduces_params runs it"
    }
    # the run makes the folder of -out itself
    set out [file join $::sizeDir again new params.tcl]
    file delete -force [file join $::sizeDir again]
    set run [size_run {*}$arguments -out $out -work [file join $::sizeDir again]]
    expect {[dict get $run status] == 0} "the second run failed"
    expect {[read_text $out] eq [read_text $first]} "the same tables and count gave another params.tcl"
    puts "  both runs wrote the same params.tcl"
}

case size_kit_parameters_fail_when_missing {
    expect {[catch {iss::kit::mim bogus} message]} "an unknown cap corner was accepted"
    puts "  cap corner bogus: $message"
    set saved $::env(PDK_ROOT)
    set empty [file join $::sizeDir nopdk]
    file mkdir [file join $empty sky130A libs.tech combined continuous]
    write_text [file join $empty sky130A libs.tech combined sky130.lib.spice] "* empty\n"
    write_text [file join $empty sky130A libs.tech combined continuous models_global.spice] "* no mismatch\n"
    set ::env(PDK_ROOT) $empty
    unset -nocomplain iss::csa::pelgromCache
    try {
        expect {[catch {iss::kit::mim high} message]} "MIM parameters were read from an empty kit"
        puts "  MIM of an empty kit: $message"
        expect {[catch {iss::csa::pelgrom} message]} "mismatch coefficients were read from an empty kit"
        puts "  Pelgrom of an empty kit: $message"
    } finally {
        set ::env(PDK_ROOT) $saved
        unset -nocomplain iss::csa::pelgromCache
    }
}

# Run the sizing report on the committed record and values: dict of status and output
proc size_report {name record values {sweep tests/cases/enc_area.csv}} {
    set out [file join $::sizeDir report $name.md]
    set marks [file join $::sizeDir report $name.marks.csv]
    file mkdir [file dirname $out]
    set run [run_command tclsh scripts/sizing_report.tcl $out $record $values design/csa/params.tcl $sweep $marks]
    dict set run file $out
    dict set run marks $marks
    return $run
}

case size_report_errors_by_hand {
    set record tests/cases/sizing_pick.txt
    set values tests/cases/sizing_values.csv

    # the rows in the record's order and reversed
    set lines [split [string trim [read_text $record]] \n]
    set rows [lsearch -all -inline $lines "row *"]
    set others [lsearch -all -inline -not $lines "row *"]
    set reversed [file join $::sizeDir report reversed.txt]
    write_text $reversed [join [concat $others [lreverse $rows]] \n]\n
    foreach {name file} [list forward $record reversed $reversed] {
        set run [size_report $name $file $values]
        expect {[dict get $run status] == 0} "the report failed: [dict get $run output]"
        set text [read_text [dict get $run file]]

        # 25.11 predicted against 24.69 extracted, 20.0 against 25.0, 41.42 against 41.652
        foreach {row corner error} {rise_time ff_hot +1.7% rise_time tt -20.0% charge_gain ss_hot -0.6%} {
            set found [regexp -line "^\\| $row \\| $corner \\| \[^|\]+ \\| \[^|\]+ \\| (\[^ \]+) \\|$" $text -> printed]
            puts "  $name: $row at $corner: [expr {$found ? $printed : {missing}}], by hand $error"
            expect {$found && $printed eq $error} "$row at $corner printed [expr {$found ? $printed : {nothing}}], not $error"
        }
        expect {[regexp -line {^\| rise_time \| [^|]+ \| [^|]+ \| -20.0% \|$} $text]} "the largest rise error is not -20.0% in the $name order"

        # the worst ENC of the pick: the larger first at 100 fF, second at 400 fF
        set marks [read_text [dict get $run marks]]
        foreach expected {"signed-off pick,100f,97.9,2533.2" "signed-off pick,400f,250.9,2533.2"} {
            puts "  $name: mark '$expected' [expr {[string first $expected $marks] >= 0 ? {written} : {missing}}]"
            expect {[string first $expected $marks] >= 0} "the marks hold no '$expected'"
        }
    }

    # round errors: -20.0% then -4.0% at ff_hot, 0 then +5.3% at tt
    set run [size_report rounds tests/cases/sizing_pick_rounds.txt $values]
    expect {[dict get $run status] == 0} "the report of the rounds failed: [dict get $run output]"
    set text [read_text [dict get $run file]]
    set found [regexp -line {^\| rise_time \| ([^ ]+) \| ([^ ]+) \| [^|]+ \|$} $text -> before after]
    puts "  rounds: rise error [expr {$found ? "$before in round 1, $after in the last" : {missing}}], by hand -20.0% and +5.3%"
    expect {$found && $before eq "-20.0%" && $after eq "+5.3%"} "the rise errors of the rounds are not -20.0% and +5.3%"
    expect {[string first "it sized again because the factor of rise_time at tt moved by -2.2%" $text] >= 0} \
        "the pass's reason is not in the report"

    # a garbled line, a missing file and a row without an extracted value fail
    set garbled [file join $::sizeDir report garbled.txt]
    write_text $garbled "[read_text $record]rows area all\n"
    set orphan [file join $::sizeDir report orphan.txt]
    write_text $orphan "[read_text $record]row enc_100f ff_cold 90.0 0.66\n"
    set badSweep [file join $::sizeDir report bad_sweep.csv]
    write_text $badSweep "[read_text tests/cases/enc_area.csv]100f,150\n"
    foreach {label file csv sweep} [list "a garbled line" $garbled $values tests/cases/enc_area.csv \
            "a missing record" [file join $::sizeDir none.txt] $values tests/cases/enc_area.csv \
            "a missing values file" $record [file join $::sizeDir none.csv] tests/cases/enc_area.csv \
            "a row without a figure" $orphan $values tests/cases/enc_area.csv \
            "a missing sweep" $record $values [file join $::sizeDir none_sweep.csv] \
            "a garbled sweep line" $record $values $badSweep] {
        set run [size_report failing $file $csv $sweep]
        puts "  $label: exit [dict get $run status]"
        expect {[dict get $run status] != 0} "$label was accepted"
    }
}

# A candidate's failure is its worst miss, whichever comes first
case size_worst_miss_in_both_orders {
    set mild {enc_100f ff_hot 270.3 -0.001}
    set bad {enc_400f ss_hot 300.0 -0.11}
    foreach {label first second} [list "mild first" $mild $bad "bad first" $bad $mild] {
        set got [iss::size::worse $first $second]
        puts "  $label: [lindex $got 0] at [lindex $got 1]"
        expect {$got eq $bad} "$label gave $got, not the miss of 11%"
    }
    expect {[iss::size::worse {} $mild] eq $mild} "no earlier miss lost the mild one"
    expect {[iss::size::worse $mild {}] eq $mild} "an empty miss replaced the mild one"
}

# A candidate that meets the rows but that no placement routes is not
# picked, and the search goes on
case size_unplaceable_point_not_feasible {
    set state [size_state]
    dict set state corrections [iss::rounds::read_corrections specs/csa_corrections.txt \
        [dict keys [dict get $state contexts]]]
    set point [size_committed_point]
    set placed [iss::size::judge $state $point]
    expect {[dict get $placed feasible]} "the committed point does not meet the spec: [dict get $placed failure]"
    rename iss::area::place size_real_place
    proc iss::area::place {args} {iss::fail "no placement choice of the floor plan routes: test"}
    set failed [catch {iss::size::judge $state $point} verdict]
    rename iss::area::place {}
    rename size_real_place iss::area::place
    expect {!$failed} "the judge stopped: $verdict"
    puts "  without a placement: feasible [dict get $verdict feasible], failure [lrange [dict get $verdict failure] 0 1]"
    expect {![dict get $verdict feasible] && [lindex [dict get $verdict failure] 0] eq "placement"} \
        "an unplaceable point gave [dict get $verdict failure]"
}

# MC's grid values: each form read, and a garbled one refused
case size_mc_values_read {
    foreach {value expected} {
        none {MC_PLACE row MC_M 0 MC_W 10.0 MC_L 20.0 MC_MIM no}
        fill:4:8 {MC_PLACE fill MC_M 4 MC_W 2.0 MC_L 8.0 MC_MIM no}
        row:2:5:20:mim {MC_PLACE row MC_M 2 MC_W 5.0 MC_L 20.0 MC_MIM yes}
    } {
        set got [iss::size::mc_sizes $value]
        puts "  $value: $got"
        expect {$got eq $expected} "$value gave $got"
    }
    foreach value {row:2:5 fill:0:8 row:a:5:20 none:mim fill:2:8:mim:mim sink:2:8 {}} {
        set failed [catch {iss::size::mc_sizes $value} message]
        puts "  '$value': $message"
        expect {$failed && [string match "MC '*' is not*" $message]} "'$value' gave '$message'"
    }
}
