#!/usr/bin/env tclsh
# Extraction factors of the CSA
#
# Usage, from the project root after a whole `signoff run signoff/csa.toml`:
#     tclsh scripts/extraction_factors.tcl ?OUTPUT?
# OUTPUT defaults to specs/csa_extraction.txt.

set root [pwd]
set output [expr {[llength $argv] ? [lindex $argv 0] : "specs/csa_extraction.txt"}]
set report build/signoff/csa
set corners {tt ss_cold ss_hot ff_cold ff_hot}

# row, bench, figure and the pad of each factor
set factors {
    rise_time            pulse     rise_ns     100
    rise_time_full_scale linearity rise_fs_ns  100
    charge_gain          pulse     gain_mv_fc  100
    nonlinearity         linearity inl_pct     100
    enc_100f             noise     enc_e       100
    enc_400f             noise     enc_e       400
    supply_current       op        idd_ua      {}
    reset_decay          reset     decay_us    100
}

proc fail {message} {
    puts stderr "extraction_factors: $message"
    exit 1
}

proc read_text {file} {
    if {[catch {open $file} f]} {fail "cannot read $file"}
    set text [read $f]
    close $f
    return $text
}

# Read the extracted figures of the last sign-off run
puts "reading $report/spec/values.csv"
set extracted {}
foreach line [lrange [split [string trim [read_text $report/spec/values.csv]] \n] 1 end] {
    if {![regexp {^([a-z0-9_]+),("[^"]*"|[^,]*),([-+0-9.eE]+),[^,]*,(\w+)$} $line -> row where value netlist]} {
        fail "unparsed line of values.csv: $line"
    }
    if {$netlist ne "layout"} continue
    dict set extracted $row [string trim [lindex [split [string trim $where \"] " ,"] 0]] $value
}

# Sum the coupling between in and out, and the rest of the wiring on in
puts "reading $report/netlists/csa.spice"
set coupling 0.0
set wiring 0.0
foreach line [split [read_text $report/netlists/csa.spice] \n] {
    if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$} $line -> a b value]} continue
    set aIn [regexp {^in(__|$)} $a]
    set bIn [regexp {^in(__|$)} $b]
    set aOut [regexp {^out(__|$)} $a]
    set bOut [regexp {^out(__|$)} $b]
    if {($aIn && $bOut) || ($aOut && $bIn)} {
        set coupling [expr {$coupling + $value}]
    } elseif {$aIn != $bIn} {
        set wiring [expr {$wiring + $value}]
    }
}
if {$coupling <= 0} {fail "no capacitance between in and out in the extracted netlist"}

# Run each bench on the schematic
set schematic {}
foreach bench {pulse linearity noise op reset} {
    puts "running signoff sim $bench on the schematic"
    set command [list signoff sim signoff/csa.toml $bench --schematic]
    if {$bench in {noise}} {lappend command --at cd=100f,400f}
    if {[catch {exec {*}$command 2>@1} text]} {fail "$command failed:\n$text"}
    foreach line [split $text \n] {
        if {![regexp "^$bench (\\S+)( cd=(\\d+)f)?: (.*)$" $line -> corner -> pad figures]} continue
        foreach item [split $figures ,] {
            if {[regexp {^\s*(\w+)=([-+0-9.eE]+)\s*$} $item -> name value]} {
                dict set schematic $bench $name $corner $pad $value
            }
        }
    }
}

# Read the stack nodes of the schematic at each corner from one op each
set limits [read_text signoff/csa.limits.toml]
set nodes {}
file mkdir build/extraction
set channel [open build/extraction/.spiceinit w]
puts $channel "set ngbehavior=hsa"
close $channel
foreach corner $corners {
    if {![regexp "name = \"$corner\"\\s+process = \"(\\w+)\"\\s+vdd = (\[0-9.\]+)\\s+temp = (-?\[0-9\]+)" \
            $limits -> process vdd temp]} {
        fail "no corner $corner in signoff/csa.limits.toml"
    }
    puts "running an op of the schematic at $corner"
    set deck [file join build extraction op_$corner.spice]
    set channel [open $deck w]
    puts $channel "* stack nodes of the CSA at $corner"
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process"
    puts $channel ".include [file normalize build/netlist/csa.spice]"
    puts $channel ".temp $temp"
    puts $channel "Vdd vdd 0 $vdd"
    puts $channel "Iref vdd ibias 1u"
    puts $channel "Cd in 0 100f"
    puts $channel "Cl out 0 50f"
    puts $channel "Xdut in out ibias vdd 0 csa"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    puts $channel "echo nodes \$&v(xdut.x) \$&v(xdut.y) \$&v(in)"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    if {[catch {exec sh -c "cd build/extraction && ngspice -b [file tail $deck]" 2>@1} text]} {
        fail "ngspice op at $corner failed:\n$text"
    }
    if {![regexp -line {^nodes ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$} $text -> x y in]} {
        fail "the op at $corner printed no nodes:\n$text"
    }
    dict set nodes $corner [list $x $y]
}

# Divide extracted by schematic for every row and corner
set lines {}
foreach {row bench figure pad} $factors {
    set values {}
    foreach corner $corners {
        if {![dict exists $extracted $row $corner]} {fail "no extracted $row at $corner"}
        if {![dict exists $schematic $bench $figure $corner $pad]} {
            fail "no schematic $bench.$figure at $corner [expr {$pad eq {} ? {} : "cd=${pad}f"}]"
        }
        set sim [dict get $schematic $bench $figure $corner $pad]
        if {$sim == 0} {fail "schematic $bench.$figure is zero at $corner"}
        lappend values [format %.4f [expr {[dict get $extracted $row $corner] / $sim}]]
    }
    lappend lines [format "%-22s %s" $row [join $values " "]]
    puts [format "  %-22s %s" $row [join $values " "]]
}

# Read the CF side of the block that was judged
set sizes [interp create -safe]
if {[catch {$sizes eval [read_text design/csa/params.tcl]} message]} {fail "params.tcl: $message"}
set side [$sizes eval {set CF_SIDE}]

# Write the file
set sha [exec git hash-object design/csa/params.tcl]
set f [open $output w]
puts $f "# Extraction factors of the CSA"
puts $f "#"
puts $f "# Written by scripts/extraction_factors.tcl from the last signoff run"
puts $f "# (build/signoff/csa) and the same benches on the schematic, for the block"
puts $f "# of the params.tcl whose git blob is given below. Each factor is the"
puts $f "# extracted figure over the schematic's at one corner. iss size csa reads"
puts $f "# this file."
puts $f ""
puts $f "params $sha"
puts $f "cf_side $side"
puts $f [format "coupling_ff %.4f" [expr {$coupling * 1e15}]]
puts $f [format "in_wiring_ff %.4f" [expr {$wiring * 1e15}]]
puts $f ""
puts $f [format "%-22s %s" corner $corners]
puts $f [join $lines \n]
puts $f ""
puts $f "# fold node x and cascode node y of the schematic at its op, in V, for"
puts $f "# the stack currents I4, IB4 and IB6 (uA) and the lengths of MB5 and MB7 (um)"
puts $f "# of params.tcl"
puts $f "reference_I4 [$sizes eval {set I4}]"
puts $f "reference_IB4 [$sizes eval {set IB4}]"
puts $f "reference_IB6 [$sizes eval {set IB6}]"
puts $f "reference_MB5_L [$sizes eval {set MB5_L}]"
puts $f "reference_MB7_L [$sizes eval {set MB7_L}]"
puts $f [format "%-22s %s" node_x [join [lmap corner $corners {format %.4f [lindex [dict get $nodes $corner] 0]}] " "]]
puts $f [format "%-22s %s" node_y [join [lmap corner $corners {format %.4f [lindex [dict get $nodes $corner] 1]}] " "]]
close $f
puts "wrote $output: coupling [format %.3f [expr {$coupling * 1e15}]] fF, wiring on in [format %.3f [expr {$wiring * 1e15}]] fF"
