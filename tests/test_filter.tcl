# Reference filter corner tests

lappend auto_path [file join $root lib]
package require iss

set filterDir [file normalize [file join build tests filter]]
set filterTemplate [file join tests cases filter_ac.spice]

# Build the schematic netlist with make, once per test run
proc filter_netlist {} {
    if {![info exists ::filterNetlistBuilt]} {
        puts "  make netlist"
        exec make netlist >@ stdout 2>@ stderr
        set ::filterNetlistBuilt 1
    }
    return [file normalize [file join build netlist csa.spice]]
}

# Model side at tt as the sizer sees it: dict of the filter's time
# constant, its corner, C at ibias and gm of MB1
proc filter_model {} {
    set spec [iss::spec::read specs/csa.yaml]
    set corner {}
    foreach candidate [dict get $spec corners] {
        if {[dict get $candidate name] eq "tt"} {
            set corner $candidate
        }
    }
    if {![llength $corner]} {
        error "specs/csa.yaml has no corner tt"
    }
    set context [iss::csa::corner_context $corner build/finger/fits build/finger/tables]
    set sizes [csa_params]
    set predicted [iss::csa::predict $context $sizes [iss::enc::positive 100f -cd] [iss::enc::positive 50n -tp]]
    set seconds [dict get $predicted filter_s]
    set diode [iss::csa::device [dict get $context nfet] [dict get $sizes MB1_W] [dict get $sizes MB1_L] \
        [expr {[dict get $sizes IREF] * 1e-6}]]
    set gm [dict get $diode gm]
    return [dict create seconds $seconds hz [expr {1.0 / (2.0 * acos(-1.0) * $seconds)}] \
        capacitance [expr {$seconds * $gm}] gm $gm]
}

# Write the AC deck around NETLIST into a folder of its own, with each
# line FROM of the filled template replaced by TO
proc filter_deck {name netlist {replacements {}}} {
    if {![file readable $netlist]} {
        error "no netlist at $netlist"
    }
    set text [replace_once [read_text $::filterTemplate] \
        [list @LIBRARY@ [iss::kit::library] @NETLIST@ [file normalize $netlist]] $::filterTemplate]
    set text [replace_once $text $replacements "the filled [file tail $::filterTemplate]"]
    set folder [file join $::filterDir $name]
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\n"
    set deck [file join $folder $name.spice]
    write_text $deck $text
    return $deck
}

# Corner frequency of an AC run in Hz. The run must end without an error
# and every corner_hz line must hold one positive number.
proc filter_corner {run} {
    set output [dict get $run output]
    if {[dict get $run status] != 0 || [dict get $run errors] > 0} {
        set first [lindex [regexp -all -inline -line -nocase {^\s*error\M.*$} $output] 0]
        error "ngspice failed (exit [dict get $run status], [dict get $run errors] errors): [string trim $first]"
    }
    set values {}
    foreach line [split $output \n] {
        if {![regexp {^\s*corner_hz\s*=(.*)$} $line -> text]} continue
        set text [string trim $text]
        if {![regexp {^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $text] || !($text > 0)} {
            error "garbled line in the AC output: '[string trim $line]'"
        }
        lappend values $text
    }
    if {![llength $values]} {
        error "the AC run printed no corner_hz"
    }
    foreach value $values {
        if {abs($value / [lindex $values 0] - 1.0) > 1e-5} {
            error "the AC run printed two corners, [join $values { and }] Hz"
        }
    }
    return [lindex $values end]
}

# Tell whether a model frequency lies within LIMIT of the simulated one
proc filter_within {model simulated limit} {
    foreach value [list $model $simulated] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "'$value' is not a positive frequency"
        }
    }
    return [expr {abs($model - $simulated) <= $limit * $simulated}]
}

case filter_corner_against_ac {
    # predict the corner at tt
    set model [filter_model]
    puts [format "  model: C at ibias %.1f fF over gm of MB1 %.3f uS, tau %.1f ns, corner %.4g MHz" \
        [expr {[dict get $model capacitance] * 1e15}] [expr {[dict get $model gm] * 1e6}] \
        [expr {[dict get $model seconds] * 1e9}] [expr {[dict get $model hz] * 1e-6}]]

    # simulate it on the schematic netlist
    set run [run_deck [filter_deck corner_tt [filter_netlist]] {}]
    set simulated [filter_corner $run]
    set figures [dict get $run figures]
    puts [format "  simulation: C at ibias %.1f fF, conductance %.3f uS, corner %.4g MHz" \
        [expr {[dict get $figures clow_f] * 1e15}] [expr {[dict get $figures glow_s] * 1e6}] \
        [expr {$simulated * 1e-6}]]

    # compare both within 10%
    set difference [expr {100.0 * ([dict get $model hz] / $simulated - 1.0)}]
    puts [format "  model against simulation: %+.1f%%" $difference]
    expect {[filter_within [dict get $model hz] $simulated 0.10]} \
        [format "model corner %.4g MHz is %+.1f%% from the AC corner %.4g MHz at tt" \
            [expr {[dict get $model hz] * 1e-6}] $difference [expr {$simulated * 1e-6}]]
}

case filter_within_limits {
    # judge the model above and below the simulation, just inside and just past 10%
    set simulated 1.5e6
    foreach {factor held} {1.0999 1  1.1001 0  0.9001 1  0.8999 0} {
        set model [expr {$factor * $simulated}]
        set found [filter_within $model $simulated 0.10]
        puts [format "    model %.6g Hz against %.6g Hz (%+.2f%%): %s" $model $simulated \
            [expr {100.0 * ($factor - 1.0)}] [expr {$found ? "within" : "outside"}]]
        expect {$found == $held} "model $model Hz against $simulated Hz gave $found, expected $held"
    }

    # refuse a zero, a negative or a word
    foreach {model simulated} {0 1.5e6  1.5e6 0  -1.5e6 -1.5e6  1.5e6 NaN  abc 1.5e6} {
        set failed [catch {filter_within $model $simulated 0.10} message]
        puts "    model $model against $simulated: [expr {$failed ? $message : {accepted}}]"
        expect {$failed} "filter_within accepted $model against $simulated"
    }
}

case filter_fails_without_a_netlist {
    # refuse to write a deck around a missing netlist
    set missing [file join $::filterDir none csa.spice]
    set failed [catch {filter_deck no_netlist $missing} message]
    puts "  deck without a netlist: [expr {$failed ? $message : {accepted}}]"
    expect {$failed} "a deck was written around the missing $missing"

    # fail a deck that includes a missing netlist
    set netlist [filter_netlist]
    set deck [filter_deck include_missing $netlist [list ".include \"$netlist\"" ".include \"$missing\""]]
    set run [run_deck $deck {}]
    set failed [catch {filter_corner $run} message]
    puts "  include of a missing netlist: [expr {$failed ? $message : {accepted}}]"
    expect {$failed} "the AC run passed with the missing netlist $missing"
}

case filter_fails_without_a_corner {
    # fail a sweep that stops two decades below the corner
    set deck [filter_deck short_sweep [filter_netlist] {"ac dec 100 1k 1g" "ac dec 100 1k 20k"}]
    set run [run_deck $deck {}]
    set failed [catch {filter_corner $run} message]
    puts "  sweep to 20 kHz: [expr {$failed ? $message : {accepted}}]"
    expect {$failed} "the AC run gave a corner from a sweep that ends below it"
    expect {![regexp -line {^\s*corner_hz\s*=} [dict get $run output]]} "the AC run printed a corner_hz below its corner"

    # refuse printed corners that are not one positive number
    foreach line {"corner_hz = 0.000000e+00" "corner_hz = -1.719065e+06" "corner_hz = 1.71.9e+06"
                  "corner_hz = 1.719065e+06x" "corner_hz = nan" "corner_hz = inf" "corner_hz ="} {
        set run [dict create status 0 errors 0 output "zlow_ohm = 1.1e+05\n$line\n" figures {}]
        set failed [catch {filter_corner $run} message]
        puts "  output '$line': [expr {$failed ? $message : {accepted}}]"
        expect {$failed} "the output line '$line' was read as a corner"
    }
    set run [dict create status 0 errors 0 output "corner_hz = 1.7e+06\ncorner_hz = 2.1e+06\n" figures {}]
    expect {[catch {filter_corner $run}]} "two different corners were read as one"
}

case filter_fails_on_a_garbled_deck {
    # garble one line of the deck at a time
    set netlist [filter_netlist]
    set number 0
    foreach {from to} {
        "iac 0 ibias dc 0 ac 1" "iac 0 ibias dc 0 ac \{1"
        "let target = zlow_ohm / sqrt(2)" "let target = zlow_ohm / sqrt(2"
        "meas ac corner_hz when vm(ibias)=target fall=1" "meas ac corner_hz whn vm(ibias)=target fall=1"
        "ac dec 100 1k 1g" "ac dec 100 1k"
    } {
        incr number
        puts "  replacing '$from' with '$to'"
        set run [run_deck [filter_deck garbled_$number $netlist [list $from $to]] {}]
        set failed [catch {filter_corner $run} message]
        puts "    [expr {$failed ? $message : {accepted}}]"
        expect {$failed} "the AC run passed with the line '$to'"
    }
}
