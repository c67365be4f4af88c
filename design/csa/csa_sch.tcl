#!/usr/bin/env tclsh
# CSA schematic generator

set here [file dirname [file normalize [info script]]]
set target [file join $here csa.sch]
set lines {}

proc emit {line} {
    lappend ::lines $line
}

# Build the size attributes, which read params.tcl at netlist time
proc sizes {prefix {extra {}}} {
    set text "W=\"tcleval(\$${prefix}_W)\" L=\"tcleval(\$${prefix}_L)\""
    foreach {attribute suffix} $extra {
        append text " $attribute=\"tcleval(\$${prefix}_$suffix)\""
    }
    return $text
}

proc wire {x1 y1 x2 y2} {
    emit "N $x1 $y1 $x2 $y2 {}"
}

# Place a net label, with its text on the right unless flip is 0
proc label {x y net {flip 1}} {
    incr ::labelCount
    emit "C {lab_pin.sym} $x $y 0 $flip {name=l$::labelCount sig_type=std_logic lab=$net}"
}

proc wireLabel {x y net} {
    incr ::labelCount
    emit "C {lab_wire.sym} $x $y 0 0 {name=l$::labelCount sig_type=std_logic lab=$net}"
}

proc port {kind x y net} {
    incr ::portCount
    emit "C {$kind.sym} $x $y 0 0 {name=p$::portCount lab=$net}"
}

proc text {x y words {size 0.4}} {
    emit "T {$words} $x $y 0 0 $size $size {}"
}

proc frame {x1 y1 x2 y2 title} {
    emit "P 4 5 $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1 {dash=5}"
    text [expr {$x1 + 10}] [expr {$y1 + 10}] $title 0.5
}

# Place a kit transistor with a labelled stub on every terminal
proc mos {type name x y d g s b attributes} {
    set symbol "sky130_fd_pr/${type}fet_g5v0d10v5.sym"
    set model "${type}fet_g5v0d10v5"
    emit "C {$symbol} $x $y 0 0 {name=$name $attributes model=$model spiceprefix=X}"
    set px [expr {$x + 20}]
    if {$type eq "n"} {
        lassign [list $d $s] top bottom
    } else {
        lassign [list $s $d] top bottom
    }
    wire [expr {$x - 20}] $y [expr {$x - 60}] $y
    label [expr {$x - 60}] $y $g 0
    wire $px [expr {$y - 30}] $px [expr {$y - 60}]
    label $px [expr {$y - 60}] $top
    wire $px [expr {$y + 30}] $px [expr {$y + 60}]
    label $px [expr {$y + 60}] $bottom
    wire $px $y [expr {$x + 60}] $y
    label [expr {$x + 60}] $y $b
}

# Place a series chain, top to bottom, on shared gate and bulk rails
proc chain {type prefix x y top gate bottom bulk nodes attributes} {
    set symbol "sky130_fd_pr/${type}fet_g5v0d10v5.sym"
    set model "${type}fet_g5v0d10v5"
    set pitch 100
    set px [expr {$x + 20}]
    set count [llength $nodes]
    set suffixes {A B C D E F G H I J K L M N O P}

    wire $px [expr {$y - 30}] $px [expr {$y - 60}]
    label $px [expr {$y - 60}] $top
    for {set i 0} {$i <= $count} {incr i} {
        set name $prefix[lindex $suffixes $i]
        set yi [expr {$y + $i * $pitch}]
        emit "C {$symbol} $x $yi 0 0 {name=$name $attributes model=$model spiceprefix=X}"

        # draw the gate and bulk stubs
        wire [expr {$x - 20}] $yi [expr {$x - 40}] $yi
        wire $px $yi [expr {$x + 50}] $yi
        if {$i > 0} {
            wire [expr {$x - 40}] [expr {$yi - $pitch}] [expr {$x - 40}] $yi
            wire [expr {$x + 50}] [expr {$yi - $pitch}] [expr {$x + 50}] $yi
        }

        # link to the next unit through a named node
        if {$i < $count} {
            set middle [expr {$yi + $pitch / 2}]
            wire $px [expr {$yi + 30}] $px $middle
            wire $px $middle $px [expr {$yi + $pitch - 30}]
            wireLabel $px $middle [lindex $nodes $i]
        }
    }
    set last [expr {$y + $count * $pitch}]
    wire $px [expr {$last + 30}] $px [expr {$last + 60}]
    label $px [expr {$last + 60}] $bottom
    wire [expr {$x - 40}] $y [expr {$x - 60}] $y
    label [expr {$x - 60}] $y $gate 0
    wire [expr {$x + 50}] $y [expr {$x + 70}] $y
    label [expr {$x + 70}] $y $bulk
}

set labelCount 0
set portCount 0

# write the header
emit "v {xschem version=3.4.7 file_version=1.2"
emit "* Written by design/csa/csa_sch.tcl."
emit "* Edit the script and run it again rather than this file."
emit "}"
foreach block {G K V S E} {
    emit "$block {}"
}

# The size source must stay the first instance. xschem netlists a
# subcircuit in instance order and puts place=header first at the top
# level, so every device after it sees the sizes.
emit "C {code_shown.sym} 40 -1100 0 0 {name=sizes only_toplevel=false place=header\
value=\"tcleval(\[source \[xschem get current_dirname\]/params.tcl; list\]* sizes from params.tcl)\"}"
text 40 -1180 "Sizes are read from params.tcl, next to this file, when the netlist is written." 0.35

# place the ports
frame 0 -1000 280 -560 "ports"
port ipin 80 -900 in
port opin 160 -820 out
port ipin 80 -740 ibias
port iopin 120 -660 vdd
port iopin 120 -600 vss

# input and fold
frame 320 -1000 1400 -560 "input and fold"
mos p M1 460 -780 x in vdd vdd [sizes M1 {nf NF}]
mos n M2 760 -780 out vcn x vss [sizes M2 {nf NF}]
mos n M3 1060 -780 x ibias vss vss [sizes M3 {mult M}]
emit "C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -780 0 0 {name=CF W=\"tcleval(\$CF_SIDE)\"\
L=\"tcleval(\$CF_SIDE)\" model=cap_mim_m3_1 spiceprefix=X}"
wire 1300 -810 1300 -840
label 1300 -840 in
wire 1300 -750 1300 -720
label 1300 -720 out

# output branch
frame 1440 -1000 2080 -560 "output branch"
mos p M4 1580 -780 y vbp vdd vdd [sizes M4 {mult M}]
mos p M5 1880 -780 out vcp y vdd [sizes M5]

# bias
frame 0 -500 2200 140 "bias"
mos n MB1 140 -280 ibias ibias vss vss [sizes MB1]
mos n MB2 440 -280 vbp ibias vss vss [sizes MB2]
mos p MB3 740 -280 vbp vbp vdd vdd [sizes MB3]
mos p MB4 1040 -280 vcn vbp vdd vdd [sizes MB4]
mos n MB5 1340 -280 vcn vcn vss vss [sizes MB5]
mos n MB6 1640 -280 vcp ibias vss vss [sizes MB6]
mos p MB7 1940 -280 vcp vcp vdd vdd [sizes MB7]
# xschem evaluates spice_ignore when it writes the netlist, so MC_M = 0
# leaves MC out and params.tcl stays the only store of its size
mos n MC 140 0 vss ibias vss vss "[sizes MC {mult M}] spice_ignore=\"tcleval(\[expr !\$MC_M\])\""

# MIMs stacked on the units of MC, top plate on vss, left out unless MC_MIM is yes
emit "C {sky130_fd_pr/cap_mim_m3_1.sym} 440 0 0 0 {name=CM W=\"tcleval(\$MCM_W)\" L=\"tcleval(\$MCM_L)\"\
MF=\"tcleval(\$MC_M)\" model=cap_mim_m3_1 spiceprefix=X\
spice_ignore=\"tcleval(\[expr !\$MC_M||!\[string equal \$MC_MIM yes\]\])\"}"
wire 440 -30 440 -60
label 440 -60 vss
wire 440 30 440 60
label 440 60 ibias

# replica and reset
frame 2120 -1000 3360 -560 "replica and reset"
mos p MIR 2260 -780 vrep vrep vdd vdd [sizes MIR]
mos n MB8 2560 -780 vrep ibias vss vss [sizes MB8]
mos p MFR 2860 -780 vgf vgf vrep vdd [sizes MFR]
mos p MF 3160 -780 out vgf in vdd [sizes MF]

# divider
frame 2240 -500 3360 740 "divider"
chain n MD1 2360 -320 vd1 ibias vss vss {d1a d1b d1c d1d d1e d1f d1g d1h d1i} [sizes DN1]
mos p MD2 2640 -320 vd1 vd1 vdd vdd "[sizes DP] mult=10"
mos n MD4 2640 -80 vd3 vd3 vss vss [sizes DN]
chain p MD3 2920 -320 vdd vd1 vd3 vdd {d3a d3b d3c d3d d3e d3f d3g d3h d3i} [sizes DP]
chain n MD5 3200 -320 vgf vd3 vss vss {d5a d5b d5c d5d d5e d5f d5g d5h d5i} [sizes DN]

# write the schematic
set file [open $target w]
puts $file [join $lines \n]
close $file
puts "wrote $target"
