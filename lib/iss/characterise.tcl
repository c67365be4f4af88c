# iss characterise

namespace eval iss::characterise {
    # The kit's gds per width changes between its narrow width bins, so
    # the default width is one that behaves as a wide device.
    variable width 12
    variable step 0.01
    variable noiseStep 0.05

    # noise points below this density are left out, as their drain noise
    # is lost in the leakage floor
    variable noiseFloor 1e-10

    # The drain noise is taken by decades from 10 mHz to 100 MHz. The
    # flicker exponent is measured over the two decades below the highest
    # frequency of 100 Hz or less whose 1/f part is at least ten times the
    # white floor, and must lie in the range below.
    variable frequencies {0.01 0.1 1 10 100 1e3 1e4 1e5 1e6 1e7 1e8}
    variable cornerMargin 10.0
    variable slopeRange {0.5 1.5}
}

proc iss::characterise::command {arguments} {
    variable width
    set options [iss::options $arguments [list \
        -dev {} -L {} -corners {} -temps 27 -w $width -out build/tables -jobs auto]]
    set device [iss::kit::device [dict get $options -dev]]
    set library [iss::kit::library]

    set lengths {}
    foreach length [dict get $options -L] {
        lappend lengths [iss::kit::length $length]
    }
    set corners {}
    foreach corner [dict get $options -corners] {
        lappend corners [iss::kit::corner $corner]
    }
    set temperatures {}
    foreach temperature [dict get $options -temps] {
        lappend temperatures [iss::kit::temperature $temperature]
    }
    foreach {name list} [list -L $lengths -corners $corners -temps $temperatures] {
        if {![llength $list]} {
            iss::fail "option $name needs at least one value"
        }
    }
    set width [dict get $options -w]
    if {![string is double -strict $width] || $width < $iss::kit::widthMin} {
        iss::fail "width '$width' is not a number of at least $iss::kit::widthMin um"
    }
    set jobs [dict get $options -jobs]
    if {$jobs eq "auto"} {
        set jobs [iss::cores]
    }
    set out [file normalize [dict get $options -out]]

    puts "iss characterise: $device, L = [join $lengths {, }] um,\
        [llength $corners] corners, [llength $temperatures] temperatures"
    run $device $library $lengths $corners $temperatures $width $jobs $out
}

# Characterise every corner and temperature, one ngspice run each
proc iss::characterise::run {device library lengths corners temperatures width jobs out} {
    set runs {}
    set plans {}
    foreach corner $corners {
        foreach temperature $temperatures {
            set name ${corner}_$temperature
            set folder [file join $out .work $device $name]
            file delete -force $folder
            file mkdir $folder
            set deck [file join $folder characterise.spice]
            set channel [open $deck w]
            puts -nonewline $channel [deck $device $library $corner $temperature $lengths $width $folder]
            close $channel
            lappend runs $name $deck
            dict set plans $name [list $corner $temperature $folder]
        }
    }

    set results [iss::ngspice::run_all $runs $jobs]

    # read every run before writing, so that no table is left half done
    set failures {}
    set tables {}
    dict for {name plan} $plans {
        lassign $plan corner temperature folder
        set result [dict get $results $name]
        if {[catch {collect $device $lengths $width $folder $result} rows]} {
            lappend failures "$name: $rows (log in [file join $folder ngspice.log])"
            continue
        }
        dict set tables $name [list $corner $temperature $rows]
    }
    if {[llength $failures]} {
        iss::fail "characterisation failed, no table written:\n  [join $failures "\n  "]"
    }

    dict for {name entry} $tables {
        lassign $entry corner temperature rows
        set file [file join $out $device $name.csv]
        set header [dict create device $device model [iss::kit::model $device] \
            corner $corner temp_c $temperature w_um $width nf 1 \
            vds_v [expr {$iss::kit::supply / 2}] \
            generator "iss characterise, ngspice with [file tail $library] section $corner"]
        iss::table::write $file $header $rows
        puts "  wrote $file ([llength $rows] points)"
    }
    return [dict keys $tables]
}

# Return the ngspice deck of one corner and temperature
proc iss::characterise::deck {device library corner temperature lengths width folder} {
    variable step
    variable noiseStep
    set model [iss::kit::model $device]
    set sign [expr {[iss::kit::polarity $device] eq "p" ? -1 : 1}]
    set vds [expr {$sign * $iss::kit::supply / 2}]
    set vgsEnd [expr {$sign * $iss::kit::supply}]
    set noisePoints {}
    set count [expr {round($iss::kit::supply / $noiseStep)}]
    for {set i 1} {$i <= $count} {incr i} {
        lappend noisePoints [format %.2f [expr {$sign * $i * $noiseStep}]]
    }
    set instance "@m.xm.m$model"
    set spectrum {}
    set echo {}
    for {set i 0} {$i < [llength $iss::characterise::frequencies]} {incr i} {
        lappend spectrum "let s$i = onoise_spectrum\[$i\]"
        lappend echo "\$&s$i"
    }

    return [string map [list \
        @DEVICE@ $device @CORNER@ $corner @TEMP@ $temperature @LIBRARY@ $library \
        @LENGTH@ [lindex $lengths 0] @VDS@ $vds @MODEL@ $model @WIDTH@ $width \
        @LENGTHS@ [join $lengths] @INSTANCE@ $instance @VGSEND@ $vgsEnd \
        @STEP@ [expr {$sign * $step}] @FOLDER@ $folder @POINTS@ [join $noisePoints] \
        @SPECTRUM@ [join $spectrum "\n      "] @ECHO@ [join $echo]] {* iss characterise @DEVICE@ @CORNER@ @TEMP@ C
.lib "@LIBRARY@" @CORNER@
.temp @TEMP@
.param lch=@LENGTH@

* device under test, drain current sensed by a 1 ohm transresistance
vd d 0 dc @VDS@
vg g 0 dc 0 ac 1
xm d g 0 0 @MODEL@ w=@WIDTH@ l=lch nf=1
hsense n 0 vd 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach lum @LENGTHS@
  alterparam lch = $lum
  reset

  * save after reset, which clears the list
  save i(vd) @INSTANCE@[gm] @INSTANCE@[gds] @INSTANCE@[cgg] @INSTANCE@[cgso] @INSTANCE@[cgdo] @INSTANCE@[cgbo] v(n)

  * sweep the gate
  dc vg 0 @VGSEND@ @STEP@
  let id = i(vd)
  let gm = @INSTANCE@[gm]
  let gds = @INSTANCE@[gds]
  let cgg = @INSTANCE@[cgg] + @INSTANCE@[cgso] + @INSTANCE@[cgdo] + @INSTANCE@[cgbo]
  wrdata @FOLDER@/dc_{$lum}.txt id gm gds cgg

  * drop the save list, which would hide the noise vectors
  delete all

  * drain noise at every noise point
  foreach vgs @POINTS@
    alter vg dc = $vgs
    noise v(n) vg dec 1 0.01 1e8
    setplot previous
    @SPECTRUM@
    echo "noise $lum $vgs @ECHO@"
  end
  destroy all
end
echo "characterise done"
.endc
.end
}]
}

# Read the output of one run into table rows
proc iss::characterise::collect {device lengths width folder result} {
    variable step
    variable noiseFloor
    set status [dict get $result status]
    set output [dict get $result output]
    if {$status ne "0"} {
        iss::fail "ngspice exited with status $status"
    }
    set errors [iss::ngspice::errors $output]
    if {[llength $errors]} {
        iss::fail "ngspice reported: [lindex $errors 0]"
    }
    if {![regexp -line {^characterise done$} $output]} {
        iss::fail "ngspice did not reach the end of the deck"
    }
    set sign [expr {[iss::kit::polarity $device] eq "p" ? 1 : -1}]
    set vds [expr {$iss::kit::supply / 2}]
    set expected [expr {round($iss::kit::supply / $step) + 1}]

    # noise lines: length, gate voltage, drain noise from 10 mHz to 100 MHz
    variable frequencies
    set noise {}
    foreach line [split $output \n] {
        if {![regexp {^noise\s} $line]} continue
        set fields [lrange $line 1 end]
        if {[llength $fields] != [llength $frequencies] + 2} {
            iss::fail "garbled noise line '$line'"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                iss::fail "garbled noise line '$line'"
            }
        }
        set spectrum [lrange $fields 2 end]
        dict set noise [format %g [lindex $fields 0]] [format %.2f [expr {abs([lindex $fields 1])}]] $spectrum
    }

    set rows {}
    foreach length $lengths {
        set key [format %g $length]
        if {![dict exists $noise $key]} {
            iss::fail "no noise points at L = $length um"
        }
        set file [file join $folder dc_$length.txt]
        if {![file readable $file]} {
            iss::fail "no sweep output $file"
        }
        set channel [open $file]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        set names [lindex $lines 0]
        if {[lrange $names 1 end] ne {id gm gds cgg}} {
            iss::fail "unexpected columns '$names' in $file"
        }
        if {[llength $lines] - 1 != $expected} {
            iss::fail "$file holds [expr {[llength $lines] - 1}] points where $expected were expected"
        }
        set used 0
        foreach line [lrange $lines 1 end] {
            if {[llength $line] != 5} {
                iss::fail "garbled line '$line' in $file"
            }
            foreach value $line {
                if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                    iss::fail "garbled line '$line' in $file"
                }
            }
            lassign $line vgs id gm gds cgg
            set id [expr {$sign * $id}]
            set vgs [format %.2f [expr {abs($vgs)}]]
            if {$id <= 0} {
                iss::fail "drain current $id A at L = $length um, vgs = $vgs V is not positive"
            }
            set row [list $length $vgs [format %g $vds] \
                [format %.6e [expr {$id / $width}]] \
                [format %.6e [expr {$gm / $id}]] \
                [format %.6e [expr {$gds / $id}]] \
                [format %.6e [expr {$cgg / $width}]]]

            # input-referred noise at the noise points
            set sv1 ""
            set svWhite ""
            set alpha ""
            if {[dict exists $noise $key $vgs] && $id / $width >= $noiseFloor} {
                set spectrum [dict get $noise $key $vgs]
                set white Inf
                foreach value [lrange $spectrum end-2 end] {
                    set white [expr {min($white, $value * $value)}]
                }
                set low [expr {[lindex $spectrum [lsearch -exact $frequencies 1]] ** 2}]
                if {$low <= $white} {
                    iss::fail "no 1/f noise above the white floor at L = $length um, vgs = $vgs V"
                }
                set alpha [exponent $spectrum $white "L = $length um, vgs = $vgs V"]
                set sv1 [format %.6e [expr {($low - $white) / ($gm * $gm)}]]
                set svWhite [format %.6e [expr {$white / ($gm * $gm)}]]
                incr used
            }
            lappend row $sv1 $svWhite $alpha
            lappend rows $row
        }
        if {!$used} {
            iss::fail "no noise point above $noiseFloor A/um at L = $length um"
        }
    }
    return $rows
}

# Flicker exponent of one noise point from its drain noise spectrum in
# A/sqrt(Hz) and its white floor in A^2/Hz
proc iss::characterise::exponent {spectrum white where} {
    variable frequencies
    variable cornerMargin
    variable slopeRange
    set top [lsearch -exact $frequencies 100]
    for {} {$top > 0} {incr top -1} {
        set high [expr {[lindex $spectrum $top] ** 2 - $white}]
        if {$high > 0 && $high >= $cornerMargin * $white} break
    }
    if {$top == 0} {
        iss::fail "the 1/f noise at $where is under [format %g $cornerMargin] times the white floor\
            at [lindex $frequencies 1] Hz, so its exponent cannot be measured"
    }
    set bottom [expr {max(0, $top - 2)}]
    set low [expr {[lindex $spectrum $bottom] ** 2 - $white}]
    set decades [expr {log10([lindex $frequencies $top] / [lindex $frequencies $bottom])}]
    set alpha [expr {log10($low / $high) / $decades}]
    lassign $slopeRange least most
    if {$alpha < $least || $alpha > $most} {
        iss::fail [format "the 1/f noise at %s falls with a slope of %.3f from %g Hz to %g Hz,\
            outside %g to %g" $where $alpha [lindex $frequencies $bottom] [lindex $frequencies $top] \
            $least $most]
    }
    return [format %.4f $alpha]
}
