# LEF abstract tests

lappend auto_path [file join $root lib]
package require iss

set lefDir [file normalize [file join build tests lef]]

# Read the first MACRO of a LEF: dict of name, origin, size and pins in um
# Each pin holds its direction, use and rects (layer x0 y0 x1 y1). A line
# of a known keyword that does not parse fails the read, so that a garbled
# file is never judged as an empty one.
proc lef_read {file} {
    if {![file isfile $file]} {
        error "no LEF file $file"
    }
    set n {-?[0-9]+(?:\.[0-9]+)?}
    set section top
    set macro [dict create pins {}]
    set number 0
    foreach line [split [read_text $file] \n] {
        incr number
        set text [string trim [regsub {#.*} $line {}]]
        if {$text eq ""} continue
        set keyword [lindex [split $text] 0]
        set where "[file tail $file] line $number"
        switch -- $section {
            top {
                if {[regexp {^MACRO\s+(\S+)$} $text -> name]} {
                    dict set macro name $name
                    set section macro
                }
            }
            macro {
                if {$keyword eq "ORIGIN"} {
                    if {![regexp "^ORIGIN\\s+($n)\\s+($n)\\s*;$" $text -> x y]} {
                        error "$where: unparsed ORIGIN line '$text'"
                    }
                    dict set macro origin [list $x $y]
                } elseif {$keyword eq "SIZE"} {
                    if {![regexp "^SIZE\\s+($n)\\s+BY\\s+($n)\\s*;$" $text -> w h]} {
                        error "$where: unparsed SIZE line '$text'"
                    }
                    dict set macro size [list $w $h]
                } elseif {[regexp {^PIN\s+(\S+)$} $text -> pin]} {
                    if {[dict exists $macro pins $pin]} {
                        error "$where: a second PIN $pin"
                    }
                    dict set macro pins $pin [dict create direction {} use {} rects {} ports 0]
                    set section pin
                } elseif {$text eq "OBS"} {
                    set section obs
                } elseif {$keyword eq "END"} {
                    if {$text ne "END [dict get $macro name]"} {
                        error "$where: '$text' inside MACRO [dict get $macro name]"
                    }
                    set section done
                    break
                }
            }
            pin {
                if {[regexp {^(DIRECTION|USE)\s+(\S+)\s*;$} $text -> key value]} {
                    dict set macro pins $pin [string tolower $key] $value
                } elseif {$text eq "PORT"} {
                    dict set macro pins $pin ports [expr {[dict get $macro pins $pin ports] + 1}]
                    set layer {}
                    set section port
                } elseif {$keyword in {LAYER RECT POLYGON}} {
                    error "$where: PIN $pin has $keyword outside a PORT"
                } elseif {$keyword eq "END"} {
                    if {$text ne "END $pin"} {
                        error "$where: PIN $pin closes with '$text'"
                    }
                    if {[dict get $macro pins $pin ports] == 0} {
                        error "$where: PIN $pin has no PORT"
                    }
                    set section macro
                }
            }
            port {
                if {$keyword eq "LAYER"} {
                    if {![regexp {^LAYER\s+(\S+)\s*;$} $text -> layer]} {
                        error "$where: unparsed LAYER line '$text'"
                    }
                } elseif {$keyword eq "RECT"} {
                    if {![regexp "^RECT\\s+($n)\\s+($n)\\s+($n)\\s+($n)\\s*;$" $text -> x0 y0 x1 y1]} {
                        error "$where: unparsed RECT line '$text'"
                    }
                    if {$layer eq ""} {
                        error "$where: a RECT of PIN $pin before any LAYER"
                    }
                    set entry [dict get $macro pins $pin]
                    dict lappend entry rects [list $layer $x0 $y0 $x1 $y1]
                    dict set macro pins $pin $entry
                } elseif {$text eq "END"} {
                    set section pin
                } elseif {$keyword eq "END" || $keyword eq "PIN"} {
                    error "$where: the PORT of PIN $pin is not closed"
                }
            }
            obs {
                if {$text eq "END"} {set section macro}
            }
        }
    }

    # a whole macro with its outline and pins
    if {$section ne "done"} {
        error "[file tail $file] holds no complete MACRO"
    }
    foreach key {origin size} {
        if {![dict exists $macro $key]} {
            error "[file tail $file]: MACRO [dict get $macro name] has no [string toupper $key]"
        }
    }
    dict for {pin entry} [dict get $macro pins] {
        if {![llength [dict get $entry rects]]} {
            error "[file tail $file]: PIN $pin has no RECT"
        }
    }
    return $macro
}

# Return the SIZE box of a read LEF in the cell's own um: x0 y0 x1 y1
proc lef_box {lef} {
    lassign [dict get $lef origin] x y
    lassign [dict get $lef size] w h
    return [list [expr {-$x}] [expr {-$y}] [expr {$w - $x}] [expr {$h - $y}]]
}

# Name the edge of the GDS box that a label of the floor plan lies on
proc lef_label_side {label gds_box} {
    lassign $label name layer x0 y0 x1 y1
    lassign $gds_box west south east north
    foreach {side at} [list west [expr {$x0 == $west}] east [expr {$x1 == $east}] \
            south [expr {$y0 == $south}] north [expr {$y1 == $north}]] {
        if {$at} {return $side}
    }
    error "the floor plan's $name label lies on no edge of the GDS box"
}

# Hold a read LEF to a floor plan: list of faults, empty when it agrees
# The SIZE box must be the GDS box within 1 nm, and every label's pin must
# have a RECT on the label's metal that reaches the label's edge.
proc lef_faults {lef plan} {
    set tolerance 0.001
    set metals {m1 met1 m2 met2 m3 met3 m4 met4 m5 met5}
    set faults {}

    # compare the SIZE box with the GDS box
    set gds [lmap value [dict get $plan gds_box] {expr {$value / 200.0}}]
    set box [lef_box $lef]
    if {1 in [lmap a $box b $gds {expr {abs($a - $b) > $tolerance}}]} {
        lassign $box x0 y0 x1 y1
        lassign $gds g0 h0 g1 h1
        lappend faults [format "SIZE %.3f BY %.3f at ORIGIN %.3f %.3f is not the GDS box, %.3f BY %.3f at ORIGIN %.3f %.3f" \
            [expr {$x1 - $x0}] [expr {$y1 - $y0}] {*}[dict get $lef origin] \
            [expr {$g1 - $g0}] [expr {$h1 - $h0}] [expr {-$g0}] [expr {-$h0}]]
    }

    # find each label's pin at its edge
    set off {}
    foreach label [dict get $plan labels] {
        lassign $label name layer
        set side [lef_label_side $label [dict get $plan gds_box]]
        if {![dict exists $metals $layer]} {
            error "the floor plan labels $name on $layer, which is no metal"
        }
        set metal [dict get $metals $layer]
        if {![dict exists $lef pins $name]} {
            lappend off "$name has no PIN"
            continue
        }
        set rects [dict get $lef pins $name rects]
        set layers [lsort -unique [lmap rect $rects {lindex $rect 0}]]
        if {$layers ne [list $metal]} {
            lappend off "$name is on [join $layers {, }], its label on $metal"
        }
        set index [dict get {west 0 south 1 east 2 north 3} $side]
        set reached 0
        foreach rect $rects {
            if {[lindex $rect 0] ne $metal} continue
            set edge [lindex $rect [expr {$index + 1}]]
            if {abs($edge - [lindex $box $index]) <= $tolerance} {set reached 1}
        }
        if {!$reached} {
            lappend off "$name misses the $side edge on $metal"
        }
    }
    if {[llength $off]} {
        lappend faults "pins off their edge: [join $off {; }]"
    }
    return $faults
}

# Draw the committed sizes in Magic once and return the path of the LEF
proc lef_drawn {} {
    global lefDir
    set work [file join $lefDir committed]
    set lef [file join $work csa.lef]
    if {![info exists ::lefDrawn]} {
        file delete -force $lef
        iss::area::magic design/csa/params.tcl $work
        set ::lefDrawn $lef
    }
    return $lef
}

# Rewrite the ORIGIN and SIZE lines of a LEF text to a box in um
proc lef_with_box {text box} {
    lassign $box x0 y0 x1 y1
    set origin [format "ORIGIN %.3f %.3f ;" [expr {-$x0}] [expr {-$y0}]]
    set size [format "SIZE %.3f BY %.3f ;" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    set count [regsub -line {ORIGIN [^;\n]*;} $text $origin text]
    incr count [regsub -line {SIZE [^;\n]*;} $text $size text]
    if {$count != 2} {
        error "the LEF text has no single ORIGIN and SIZE line"
    }
    return $text
}

# Pull every RECT of every PIN in by DISTANCE um on each side
proc lef_pins_pulled_in {text distance} {
    set lines {}
    set pin {}
    foreach line [split $text \n] {
        if {[regexp {^\s*PIN\s+(\S+)\s*$} $line -> name]} {
            set pin $name
        } elseif {$pin ne "" && [regexp "^\\s*END\\s+$pin\\s*$" $line]} {
            set pin {}
        } elseif {$pin ne "" && [regexp {^(\s*)RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $line -> indent x0 y0 x1 y1]} {
            set line [format "%sRECT %.3f %.3f %.3f %.3f ;" $indent [expr {$x0 + $distance}] \
                [expr {$y0 + $distance}] [expr {$x1 - $distance}] [expr {$y1 - $distance}]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# The abstract's SIZE and ORIGIN are the floor plan's GDS box and KLayout's
case lef_size_is_gds_box {
    set plan [floorplan::plan [csa_params]]
    set file [lef_drawn]
    set lef [lef_read $file]
    set box [lef_box $lef]
    set gds [lmap value [dict get $plan gds_box] {expr {$value / 200.0}}]
    set drawn [iss::area::gds_box [file join [file dirname $file] csa.gds]]
    puts [format "  SIZE %.3f BY %.3f at ORIGIN %.3f %.3f" {*}[dict get $lef size] {*}[dict get $lef origin]]
    puts [format "  LEF box %.3f %.3f %.3f %.3f um" {*}$box]
    puts [format "  floor plan's GDS box %.3f %.3f %.3f %.3f um, KLayout's %.3f %.3f %.3f %.3f um" {*}$gds {*}$drawn]
    foreach a $box b $gds c $drawn {
        expect {abs($a - $b) <= 0.001} "the LEF box $box is not the floor plan's GDS box $gds"
        expect {abs($a - $c) <= 0.001} "the LEF box $box is not KLayout's GDS box $drawn"
    }
    expect {[lef_faults $lef $plan] eq ""} [join [lef_faults $lef $plan] \n]
}

# Every port is a pin on its label's metal at the edge that the floor plan gives it
case lef_pins_reach_their_edges {
    set plan [floorplan::plan [csa_params]]
    set lef [lef_read [lef_drawn]]
    set box [lef_box $lef]
    set wanted {in {west INPUT SIGNAL} ibias {west INPUT SIGNAL} out {north OUTPUT SIGNAL}
        vdd {north INOUT POWER} vss {south INOUT GROUND}}
    expect {[lsort [dict keys [dict get $lef pins]]] eq [lsort [dict keys $wanted]]} \
        "the LEF has the pins [dict keys [dict get $lef pins]]"
    foreach label [dict get $plan labels] {
        lassign $label name layer
        set side [lef_label_side $label [dict get $plan gds_box]]
        set pin [dict get $lef pins $name]
        set rects [dict get $pin rects]
        puts [format "  %-5s %-6s %-6s %-6s %s, %d rect%s, %s" $name [dict get $pin direction] [dict get $pin use] \
            $side [lsort -unique [lmap rect $rects {lindex $rect 0}]] [llength $rects] \
            [expr {[llength $rects] == 1 ? "" : "s"}] [lrange [lindex $rects 0] 1 end]]
        lassign [dict get $wanted $name] edge direction use
        expect {$side eq $edge} "the floor plan puts $name on the $side edge, not $edge"
        expect {[dict get $pin direction] eq $direction && [dict get $pin use] eq $use} \
            "$name is [dict get $pin direction] [dict get $pin use], not $direction $use"
    }
    set faults [lef_faults $lef $plan]
    expect {$faults eq ""} [join $faults \n]
}

# A LEF at Magic's own box, and one whose pins stop short of the edge, are caught
# Magic's box ends 0.165 um short of the GDS box on the east side only, so
# its pins still reach their edges there. Pulling the pins in too shows that
# the message names both.
case lef_short_box_caught {
    set plan [floorplan::plan [csa_params]]
    set text [read_text [lef_drawn]]
    set magic [lmap value [dict get $plan box] {expr {$value / 200.0}}]
    set short [lef_with_box $text $magic]
    set pulled [lef_pins_pulled_in $short 0.1]
    set size [format "SIZE %.3f BY %.3f" [expr {[lindex $magic 2] - [lindex $magic 0]}] \
        [expr {[lindex $magic 3] - [lindex $magic 1]}]]
    foreach {name lef pins} [list magic_box $short {} magic_box_pulled_pins $pulled {in ibias out vdd vss}] {
        set file [file join $::lefDir $name.lef]
        write_text $file $lef
        set faults [lef_faults [lef_read $file] $plan]
        puts "  $name: [join $faults {. }]"
        expect {[string first $size [lindex $faults 0]] == 0} "$name: the faults do not name $size: $faults"
        foreach pin $pins {
            expect {[regexp "\[:;\] $pin misses" [join $faults]]} "$name: the faults do not name $pin: $faults"
        }
        expect {[llength $faults] == ([llength $pins] ? 2 : 1)} "$name: the faults are $faults"
    }
}

# A missing, garbled or cut LEF fails with its reason and is never judged
case lef_missing_or_garbled_fails {
    set plan [floorplan::plan [csa_params]]
    set text [read_text [lef_drawn]]

    # drop the PORT of in, cut BY from SIZE, stop halfway
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^\s*PIN in\s*$}]
    set port [lsearch -start $first -regexp $lines {^\s*PORT\s*$}]
    set close [lsearch -start $port -regexp $lines {^\s*END\s*$}]
    set noport [join [lreplace $lines $port $close] \n]
    set nosize [replace_once $text {" BY " " "} "the drawn LEF's SIZE line"]
    set cut [string range $text 0 [expr {[string length $text] / 2}]]

    foreach {name lef reason} [list missing {} "no LEF file" no_port $noport "PIN in has no PORT" \
            size_without_by $nosize "unparsed SIZE line" cut $cut "no complete MACRO"] {
        set file [file join $::lefDir $name.lef]
        file delete -force $file
        if {$name ne "missing"} {write_text $file $lef}
        set failed [catch {lef_faults [lef_read $file] $plan} message]
        puts "  $name: [expr {$failed ? "fails" : "passes"}], $message"
        expect {$failed} "$name: the LEF was judged and gave '$message'"
        expect {[string first $reason $message] >= 0} "$name: the message '$message' does not say '$reason'"
    }
}
