# Layout area of the CSA

namespace eval iss::area {
    variable project [file dirname [file dirname $iss::home]]
    variable script [file join $project design csa layout.tcl]
    variable floorplan [file join $project design csa floorplan.tcl]

    # The floor plan is the drawing's own arithmetic on the same grid, so it
    # meets Magic's box exactly. This bound is what the tests and the grid
    # run hold it to.
    variable tolerance 0.001

    variable planned
    array set planned {}
    variable placed
    array set placed {}
}
source $iss::area::floorplan

# Estimate the GDS box of the layout from a dict of sizes, placement
# choices included: width, height and area in um
proc iss::area::estimate {sizes} {
    variable planned
    if {[info exists planned($sizes)]} {return $planned($sizes)}
    if {[array size planned] > 4000} {array unset planned}
    if {[catch {floorplan::plan $sizes} plan]} {
        iss::fail "the floor plan failed: $plan"
    }
    lassign [dict get $plan gds_box] x0 y0 x1 y1
    set width [expr {($x1 - $x0) / 200.0}]
    set height [expr {($y1 - $y0) / 200.0}]
    set planned($sizes) [dict create width $width height $height area [expr {$width * $height}]]
    return $planned($sizes)
}

# Place a dict of sizes with every placement choice of the floor plan, or
# with the CHOICES given, and keep the least box: width, height, area and
# the choice (FP_WIDTH, FP_FOLD and FP_ORDER). A choice that the floor plan
# cannot route is passed over, and the first of equal boxes wins.
proc iss::area::place {sizes {choices {}}} {
    variable placed
    set key [dict remove $sizes FP_WIDTH FP_FOLD FP_ORDER]
    if {![llength $choices] && [info exists placed($key)]} {return $placed($key)}
    if {[array size placed] > 4000} {array unset placed}
    if {![llength $choices] && [catch {floorplan::choices $key} choices]} {
        iss::fail "the floor plan failed: $choices"
    }
    set best {}
    set failures {}
    foreach choice $choices {
        if {[catch {floorplan::plan [dict merge $key $choice]} plan]} {
            lappend failures "[dict values $choice]: $plan"
            continue
        }
        lassign [dict get $plan gds_box] x0 y0 x1 y1
        set width [expr {($x1 - $x0) / 200.0}]
        set height [expr {($y1 - $y0) / 200.0}]
        set area [expr {$width * $height}]
        if {![llength $best] || $area < [dict get $best area]} {
            set best [dict create width $width height $height area $area choice $choice]
        }
    }
    if {![llength $best]} {
        iss::fail "no placement choice of the floor plan routes: [join $failures {; }]"
    }
    if {[llength [info level 0]] == 2} {set placed($key) $best}
    return $best
}

# Split the box of a dict of sizes into devices, dummies, rings, routing
# channels and empty space: dict of areas in um^2 (see floorplan::breakdown)
proc iss::area::parts {sizes} {
    if {[catch {floorplan::breakdown [floorplan::plan $sizes]} parts]} {
        iss::fail "the floor plan failed: $parts"
    }
    return $parts
}

# Tell whether a modelled area meets a drawn one within the tolerance
proc iss::area::agrees {model drawn} {
    variable tolerance
    if {![string is double -strict $model] || ![string is double -strict $drawn] || $drawn <= 0} {
        iss::fail "cannot compare a modelled area '$model' with a drawn one '$drawn'"
    }
    return [expr {abs($model - $drawn) <= $tolerance * $drawn}]
}

# Draw a params file with the layout script in WORKDIR and return the area of the GDS box
proc iss::area::magic {paramsfile workdir} {
    variable script
    if {![file isfile $paramsfile]} {
        iss::fail "no params file $paramsfile"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        iss::fail "PDK_ROOT is not set, so Magic has no kit to draw with"
    }
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set rcfile [file join $::env(PDK_ROOT) $pdk libs.tech magic $pdk.magicrc]
    if {![file isfile $rcfile]} {
        iss::fail "no Magic setup $rcfile"
    }

    # Copy the script and the sizes, and clear an earlier drawing
    file mkdir $workdir
    set workdir [file normalize $workdir]
    variable floorplan
    file copy -force $script [file join $workdir layout.tcl]
    file copy -force $floorplan [file join $workdir floorplan.tcl]
    file copy -force $paramsfile [file join $workdir params.tcl]
    set gds [file join $workdir csa.gds]
    set log [file join $workdir magic.log]
    file delete -force $gds $log

    # Run Magic once, stopped after five minutes
    set failed [catch {
        exec sh -c {cd "$1" && exec timeout 300 magic -dnull -noconsole -rcfile "$2" layout.tcl \
            </dev/null >magic.log 2>&1} sh $workdir $rcfile
    } message]
    set tail {}
    if {[file exists $log]} {
        set f [open $log]
        set lines [split [string trim [read $f]] \n]
        set tail [join [lsearch -all -inline -regexp $lines {^layout.tcl:|rror}] \n]
        if {$tail eq ""} {set tail [join [lrange $lines end-5 end] \n]}
        close $f
    }
    if {$failed} {
        iss::fail "Magic failed to draw $paramsfile ($message):\n$tail"
    }
    if {![file isfile $gds] || [file size $gds] == 0} {
        iss::fail "Magic wrote no GDS for $paramsfile:\n$tail"
    }

    lassign [gds_box $gds] x0 y0 x1 y1
    set area [expr {($x1 - $x0) * ($y1 - $y0)}]
    if {$area <= 0} {
        iss::fail "the GDS box of $gds is empty"
    }
    return $area
}

# Return the box of a GDS file's top cell in um: x0 y0 x1 y1
proc iss::area::gds_box {gds} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set code {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit("%d top cells" % len(tops))
box = tops[0].dbbox()
print(box.left, box.bottom, box.right, box.top)
}
    if {[catch {exec $python -c $code $gds 2>@1} output]} {
        iss::fail "klayout could not read $gds: $output"
    }
    set box [lindex [split [string trim $output] \n] end]
    if {[llength $box] != 4 || ![string is double -strict [lindex $box 0]]} {
        iss::fail "klayout gave no box for $gds: $output"
    }
    return $box
}
