#!/usr/bin/env tclsh
# Extraction factors of the CSA
#
# Usage, from the project root after a `signoff run signoff/csa.toml` of
# the committed design/csa/params.tcl:
#     tclsh scripts/extraction_factors.tcl ?OUTPUT?
# OUTPUT defaults to specs/csa_extraction.txt. `iss size csa -extract N`
# does the same after each of its sign-off passes.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require iss

set output [expr {[llength $argv] ? [lindex $argv 0] : "specs/csa_extraction.txt"}]
set params design/csa/params.tcl
set report build/signoff/csa

if {[catch {
    set spec [iss::spec::read specs/csa.yaml]
    set corners [lmap corner [dict get $spec corners] {dict get $corner name}]

    # read the extracted figures and the coupling on in
    puts "reading $report/spec/values.csv and $report/netlists/csa.spice"
    set extracted [iss::rounds::extracted $report/spec/values.csv]
    lassign [iss::rounds::coupling $report/netlists/csa.spice] coupling wiring reference_wiring

    # run the same benches on the schematic
    set text [iss::rounds::read_file $params]
    set simulated [iss::rounds::simulate [dict create spec $spec] $text build/extraction]
    set factors [iss::rounds::factors $extracted [dict get $simulated rows] $corners]

    # read the stack currents and lengths of the block
    set sizes [interp create -safe]
    $sizes eval $text
    set reference {}
    foreach name {I4 IB4 IB6 MB5_L MB7_L} {
        dict set reference $name [$sizes eval [list set $name]]
    }
    iss::rounds::write_extraction $output [dict create blob [exec git hash-object $params] \
        side [$sizes eval {set CF_SIDE}] coupling $coupling wiring $wiring \
        reference_wiring $reference_wiring corners $corners \
        factors $factors nodes [dict get $simulated nodes] reference $reference]
} message]} {
    puts stderr "extraction_factors: $message"
    exit 1
}
puts [format "wrote %s: coupling %.3f fF, wiring on in %.3f fF" $output [expr {$coupling * 1e15}] [expr {$wiring * 1e15}]]
