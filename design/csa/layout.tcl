# CSA layout
#
# Draws the floor plan of floorplan.tcl with Magic's device generators.
# Coordinates are in Magic's internal units of 5 nm.

set here [file dirname [file normalize [info script]]]
source [file join $here floorplan.tcl]

proc paint_box {layer x0 y0 x1 y1} {
    box values ${x0}i ${y0}i ${x1}i ${y1}i
    paint $layer
}

# Read the sizes
proc read_sizes {file} {
    set sizes [interp create]
    if {[catch {$sizes eval [list source $file]} err]} {
        error "params.tcl: $err"
    }
    set values {}
    foreach name [$sizes eval {info vars}] {
        if {[$sizes eval [list array exists $name]]} continue
        dict set values $name [$sizes eval [list set $name]]
    }
    interp delete $sizes
    return $values
}

# Measure a cell's box and the box of each of its layers
proc measure {cell types} {
    global top
    load $cell
    select top cell
    set cellbox [box values]
    set measured [list $cellbox]
    foreach type $types {
        select clear
        box values {*}$cellbox
        select area $type
        lappend measured [select bbox]
    }
    select clear
    load $top
    return $measured
}

# Generate a device and check its outline against the floor plan's formula
proc device_cell {model w l nf gateside} {
    global cellinfo
    set key [list $model $w $l $nf $gateside]
    if {[info exists cellinfo($key)]} {return $cellinfo($key)}
    set params [list w $w l $l nf $nf m 1 guard 0 \
        topc [expr {$gateside eq "up"}] botc [expr {$gateside eq "down"}] \
        diffcov 100 polycov 100 viasrc 100 viadrn 100 viagate 100]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${model}_g5v0d10v5 {*}$params]
    set gatetype [expr {$model eq "nfet" ? "mvnfet" : "mvpfet"}]
    set conttype [expr {$model eq "nfet" ? "mvndc" : "mvpdc"}]
    lassign [measure $cell [list $gatetype pc $conttype]] cellbox gate pad cont
    lassign $gate gx0 gy0 gx1 gy1
    set cx [expr {($gx0 + $gx1) / 2}]
    set cy [expr {($gy0 + $gy1) / 2}]
    set pitch [expr {([lindex $cont 2] - [lindex $cont 0] - 34) / $nf}]
    set drawn [dict create pitch $pitch \
        outline_w [expr {max($cx - [lindex $cellbox 0], [lindex $cellbox 2] - $cx)}] \
        half_diff [expr {($gy1 - $gy0) / 2}] \
        pad_y [expr {([lindex $pad 1] + [lindex $pad 3]) / 2 - $cy}] \
        top [expr {[lindex $cellbox 3] - $cy}] \
        bottom [expr {$cy - [lindex $cellbox 1]}]]
    set planned [floorplan::cell $model $w $l $nf $gateside]
    foreach name {pitch outline_w half_diff pad_y top bottom} {
        if {[dict get $drawn $name] != [dict get $planned $name]} {
            error "$model $w/$l nf=$nf $gateside: Magic draws $name [dict get $drawn $name], the floor plan takes [dict get $planned $name]"
        }
    }
    set cellinfo($key) [list $cell $cx $cy]
    return $cellinfo($key)
}

# Generate CF and check its outline against the floor plan's formula
proc cap_cell {side} {
    # A narrow top plate contact on the west side keeps little metal 4 over
    # the bottom plate, which Magic extracts as in-to-out coupling.
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $side l $side ccov +1]
    lassign [measure $cell {mimcap mimcc}] cellbox mim plate
    set planned [floorplan::cap $side]
    foreach name {box mim plate} drawn [list $cellbox $mim $plate] {
        if {$drawn ne [dict get $planned $name]} {
            error "CF $side: Magic draws its $name at $drawn, the floor plan takes [dict get $planned $name]"
        }
    }
    return $cell
}

# Draw the floor plan
proc draw {plan} {
    global top
    set top csa
    load $top

    # place the devices and CF
    foreach device [dict get $plan devices] {
        lassign [device_cell {*}[lmap key {model w l nf gateside} {dict get $device $key}]] cell cx cy
        set x [dict get $device x]
        set y [dict get $device y]
        box values 0 0 0 0
        getcell $cell child ${cx}i ${cy}i parent ${x}i ${y}i
        identify [dict get $device name]
    }
    lassign [dict get $plan cap] side x y
    set cell [cap_cell $side]
    box values 0 0 0 0
    getcell $cell child 0i 0i parent ${x}i ${y}i
    identify CF

    # paint the wires, vias, rings and well
    foreach shape [dict get $plan shapes] {
        paint_box {*}$shape
    }

    # label the ports
    set index 1
    foreach label [dict get $plan labels] {
        lassign $label name layer x0 y0 x1 y1
        box values ${x0}i ${y0}i ${x1}i ${y1}i
        label $name c $layer
        port make $index
        incr index
    }
}

# Build, write the GDS and report the size
if {[catch {
    set plan [floorplan::plan [read_sizes [file join $here params.tcl]]]
    foreach note [dict get $plan notes] {puts "layout: $note"}
    foreach group [dict get $plan groups] {
        lassign $group name member units dx dy centred
        puts [format "layout: centroid %-5s %-4s %2d units, offset %7.3f %7.3f um%s" \
            $name $member $units $dx $dy [expr {$centred ? "" : ", not common-centroid"}]]
    }
    draw $plan
    select top cell
    set box [box values]
    if {$box ne [dict get $plan box]} {
        error "Magic's box $box is not the floor plan's [dict get $plan box]"
    }
    gds write csa

    # set the port directions and uses
    foreach {name class use} {in input signal ibias input signal out output signal
            vdd inout power vss inout ground} {
        port $name class $class
        port $name use $use
    }

    # write the abstract on the GDS box
    # FIXED_BBOX must follow gds write, because the GDS writer would draw it
    # as a prBoundary shape. Its values take the i suffix, since bare numbers
    # are read in the snap units of the moment.
    property FIXED_BBOX [join [lmap value [dict get $plan gds_box] {string cat $value i}]]
    file delete -force csa.lef
    lef write csa.lef -hide
    if {![file isfile csa.lef] || [file size csa.lef] == 0} {
        error "Magic wrote no csa.lef"
    }

    lassign $box x0 y0 x1 y1
    puts [format "csa bbox_um = %.3f %.3f %.3f %.3f" [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] \
        [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
    lassign [dict get $plan gds_box] x0 y0 x1 y1
    set w [expr {($x1 - $x0) / 200.0}]
    set h [expr {($y1 - $y0) / 200.0}]
    puts [format "csa gds_bbox_um = %.3f %.3f %.3f %.3f" [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] \
        [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
    puts [format "csa size_um = %.3f x %.3f" $w $h]
    puts [format "csa area_um2 = %.1f" [expr {$w * $h}]]
} err]} {
    puts stderr "layout.tcl: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
