# iss fit ekv

package require json
package require json::write

namespace eval iss::fit {
    # deviations from the table beyond this fraction are reported
    variable limit 0.10

    # The fit runs from the noise floor of the table up to the point where
    # gm/ID has fallen to this fraction of its largest value, about IC = 100.
    # Above it mobility reduction bends gm/ID away from the form, and the
    # many strong-inversion points would pull n off the weak-inversion value.
    variable window 0.1

    # search range of the specific current per square, as log10 of amperes
    variable searchLow -13.0
    variable searchHigh -2.0
    variable searchStep 0.05

    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

proc iss::fit::command {arguments} {
    set arguments [lassign $arguments what]
    if {$what ne "ekv"} {
        iss::fail "unknown fit '$what' (known: ekv)"
    }
    set options [iss::options $arguments {-dev {} -tables build/tables -out build/fits}]
    set device [iss::kit::device [dict get $options -dev]]
    set folder [file join [dict get $options -tables] $device]
    set files [lsort [glob -nocomplain -directory $folder *.csv]]
    if {![llength $files]} {
        iss::fail "no tables of $device in $folder (make them with iss characterise -dev $device)"
    }
    puts "iss fit ekv: $device, [llength $files] tables from $folder"

    set fits {}
    foreach file $files {
        set table [iss::table::read $file]
        set named [dict get $table header device]
        if {$named ne $device} {
            iss::fail "$file holds device '$named', not $device"
        }
        if {[catch {ekv $table} fit]} {
            iss::fail "$file: $fit"
        }
        lappend fits $fit
    }

    print $fits
    set out [file join [dict get $options -out] $device.json]
    write $out $device $folder $fits
    puts "  wrote $out"
}

# Thermal voltage at a temperature in C
proc iss::fit::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($celsius + 273.15) / $charge}]
}

# gm/ID times n UT, the all-region form of the transconductance
proc iss::fit::efficiency {ic} {
    return [expr {1.0 / sqrt($ic + 0.5 * sqrt($ic) + 1.0)}]
}

# Intrinsic gate capacitance over Cox W L, C(x(IC))
proc iss::fit::capacitance_factor {ic n} {
    set q [expr {sqrt($ic + 0.25) + 0.5}]
    set x [expr {($q + 1.0) / ($q * $q)}]
    return [expr {($n - (1.0 + $x) / 3.0) / $n}]
}

# Return the bias points of one length above the noise floor as dicts of
# density, gm/ID, Cgg/W and the three noise columns, in sweep order
proc iss::fit::points {table length} {
    set density [iss::table::index id_per_w]
    set efficiency [iss::table::index gm_over_id]
    set capacitance [iss::table::index cgg_per_w]
    set flicker [iss::table::index sv_1hz]
    set white [iss::table::index sv_white]
    set alpha [iss::table::index flicker_alpha]
    set points {}
    set previous 0
    foreach row [iss::table::rows_at $table $length] {
        set d [lindex $row $density]
        if {$d < $iss::characterise::noiseFloor} continue
        if {$d <= $previous} {
            iss::fail "current does not rise with the gate at L = $length um, vgs = [lindex $row 1] V"
        }
        set previous $d
        set g [lindex $row $efficiency]
        set c [lindex $row $capacitance]
        if {$g <= 0 || $c <= 0} {
            iss::fail "gm/ID $g or Cgg/W $c at L = $length um, vgs = [lindex $row 1] V is not positive"
        }
        set a [lindex $row $alpha]
        if {[lindex $row $flicker] ne "" && [lindex $row $white] ne ""} {
            lassign $iss::characterise::slopeRange least most
            if {$a eq ""} {
                iss::fail "noise point at L = $length um, vgs = [lindex $row 1] V has no flicker_alpha"
            }
            if {$a < $least || $a > $most} {
                iss::fail "flicker_alpha $a at L = $length um, vgs = [lindex $row 1] V is outside $least to $most"
            }
        }
        lappend points [dict create density $d gm_over_id $g cgg_per_w $c \
            sv_1hz [lindex $row $flicker] sv_white [lindex $row $white] alpha $a]
    }
    if {[llength $points] < 10} {
        iss::fail "only [llength $points] points above $iss::characterise::noiseFloor A/um at L = $length um"
    }
    return $points
}

# Return the points of the fit window, each with its weight: half the
# decades of density to its neighbours, so that every decade counts alike
proc iss::fit::window_points {points} {
    variable window
    set largest 0
    foreach point $points {
        set largest [expr {max($largest, [dict get $point gm_over_id])}]
    }
    set kept {}
    foreach point $points {
        if {[dict get $point gm_over_id] < $window * $largest} break
        lappend kept $point
    }
    set count [llength $kept]
    if {$count < 10} {
        iss::fail "only $count points in the fit window"
    }
    set weighted {}
    for {set i 0} {$i < $count} {incr i} {
        set low [dict get [lindex $kept [expr {max($i - 1, 0)}]] density]
        set high [dict get [lindex $kept [expr {min($i + 1, $count - 1)}]] density]
        lappend weighted [dict replace [lindex $kept $i] weight [expr {log10($high / $low) / 2.0}]]
    }
    return $weighted
}

# Weighted error of log(gm/ID) for one specific current; n follows in
# closed form. Returns the error and n.
proc iss::fit::gm_error {points length ut logSpecific} {
    set specific [expr {10.0 ** $logSpecific}]
    set sum 0.0
    set total 0.0
    set residuals {}
    foreach point $points {
        set ic [expr {[dict get $point density] * $length / $specific}]
        set residual [expr {log([efficiency $ic] / $ut) - log([dict get $point gm_over_id])}]
        set weight [dict get $point weight]
        lappend residuals $weight $residual
        set sum [expr {$sum + $weight * $residual}]
        set total [expr {$total + $weight}]
    }
    set logN [expr {$sum / $total}]
    set error 0.0
    foreach {weight residual} $residuals {
        set error [expr {$error + $weight * ($residual - $logN) ** 2}]
    }
    return [list $error [expr {exp($logN)}]]
}

# Fit n and the specific current per square of one length: a coarse scan
# in log I_spec, then a golden-section search around the best step
proc iss::fit::gm_fit {points length ut} {
    variable searchLow
    variable searchHigh
    variable searchStep
    set best {}
    set count [expr {round(($searchHigh - $searchLow) / $searchStep)}]
    for {set i 0} {$i <= $count} {incr i} {
        set s [expr {$searchLow + $i * $searchStep}]
        set error [lindex [gm_error $points $length $ut $s] 0]
        if {![llength $best] || $error < [lindex $best 1]} {
            set best [list $i $error]
        }
    }
    set i [lindex $best 0]
    if {$i == 0 || $i == $count} {
        iss::fail "the specific current runs to the edge of the search at L = $length um"
    }

    # golden section
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$searchLow + ($i - 1) * $searchStep}]
    set b [expr {$searchLow + ($i + 1) * $searchStep}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [lindex [gm_error $points $length $ut $c] 0]
    set fd [lindex [gm_error $points $length $ut $d] 0]
    while {$b - $a > 1e-7} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [lindex [gm_error $points $length $ut $c] 0]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [lindex [gm_error $points $length $ut $d] 0]
        }
    }
    set s [expr {($a + $b) / 2.0}]
    set n [lindex [gm_error $points $length $ut $s] 1]
    if {$n < 1.0 || $n > 5.0} {
        iss::fail "fitted n = [format %.3f $n] at L = $length um is not a slope factor"
    }
    return [dict create n $n i_spec [expr {10.0 ** $s}]]
}

# Fit C_ox and C_ov over every length at once by weighted least squares of
# the relative error, which is linear in both
proc iss::fit::gate_fit {lengths} {
    set aa 0.0
    set ab 0.0
    set bb 0.0
    set ra 0.0
    set rb 0.0
    foreach entry $lengths {
        set length [dict get $entry l_um]
        set n [dict get $entry n]
        set specific [dict get $entry i_spec]
        foreach point [dict get $entry window] {
            set c [dict get $point cgg_per_w]
            set ic [expr {[dict get $point density] * $length / $specific}]
            set a [expr {[capacitance_factor $ic $n] * $length / $c}]
            set b [expr {2.0 / $c}]
            set w [dict get $point weight]
            set aa [expr {$aa + $w * $a * $a}]
            set ab [expr {$ab + $w * $a * $b}]
            set bb [expr {$bb + $w * $b * $b}]
            set ra [expr {$ra + $w * $a}]
            set rb [expr {$rb + $w * $b}]
        }
    }
    set determinant [expr {$aa * $bb - $ab * $ab}]
    if {$determinant <= 1e-12 * $aa * $bb} {
        iss::fail "the gate capacitance does not separate C_ox from C_ov"
    }
    set cox [expr {($ra * $bb - $rb * $ab) / $determinant}]
    set cov [expr {($aa * $rb - $ab * $ra) / $determinant}]
    if {$cox <= 0 || $cov < 0} {
        iss::fail "fitted C_ox [format %.3g $cox] F/um2 and C_ov [format %.3g $cov] F/um are not physical"
    }
    return [dict create c_ox $cox c_ov $cov]
}

# Predicted gm/ID and Cgg/W of one length of a fit at a current density
proc iss::fit::predict {fit length density} {
    set entry {}
    foreach candidate [dict get $fit lengths] {
        if {abs([dict get $candidate l_um] - $length) < 1e-9} {
            set entry $candidate
        }
    }
    if {![llength $entry]} {
        iss::fail "the fit holds no length $length um"
    }
    set n [dict get $entry n]
    set ic [expr {$density * $length / [dict get $entry i_spec]}]
    set efficiency [expr {[efficiency $ic] / ($n * [dict get $fit u_t])}]
    set capacitance [expr {[capacitance_factor $ic $n] * [dict get $fit c_ox] * $length
        + 2.0 * [dict get $fit c_ov]}]
    return [dict create ic $ic gm_over_id $efficiency cgg_per_w $capacitance]
}

# Return the ranges of consecutive points where the fit differs from the
# table by more than the limit. Each point is a list of IC and the
# deviation fit/table - 1; each range a dict of from, to, worst and at.
proc iss::fit::ranges {deviations} {
    variable limit
    set ranges {}
    set open {}
    foreach point $deviations {
        lassign $point ic deviation
        if {abs($deviation) > $limit} {
            if {![llength $open]} {
                set open [dict create from $ic to $ic worst $deviation at $ic]
            }
            dict set open to $ic
            if {abs($deviation) > abs([dict get $open worst])} {
                dict set open worst $deviation
                dict set open at $ic
            }
        } elseif {[llength $open]} {
            lappend ranges $open
            set open {}
        }
    }
    if {[llength $open]} {
        lappend ranges $open
    }
    return $ranges
}

# Return the deviation of largest magnitude in a list of IC and deviation pairs
proc iss::fit::worst {deviations} {
    set worst 0.0
    foreach point $deviations {
        set deviation [lindex $point 1]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
        }
    }
    return $worst
}

# Fit one table: n and I_spec per length, C_ox and C_ov over all lengths,
# K_f and the white-noise factor at each noise point
proc iss::fit::ekv {table} {
    variable boltzmann
    set header [dict get $table header]
    set celsius [dict get $header temp_c]
    set width [dict get $header w_um]
    set ut [thermal_voltage $celsius]

    set lengths {}
    foreach length [iss::table::lengths $table] {
        set points [points $table $length]
        set window [window_points $points]
        set entry [gm_fit $window $length $ut]
        dict set entry l_um $length
        dict set entry points $points
        dict set entry window $window
        lappend lengths $entry
    }
    set gate [gate_fit $lengths]
    set fit [dict create corner [dict get $header corner] temp_c $celsius w_um $width \
        u_t $ut c_ox [dict get $gate c_ox] c_ov [dict get $gate c_ov] lengths $lengths]

    # deviations, and the noise against IC
    set done {}
    foreach entry $lengths {
        set length [dict get $entry l_um]
        set gm {}
        set cgg {}
        set noise {}
        foreach point [dict get $entry points] {
            set density [dict get $point density]
            set predicted [predict $fit $length $density]
            set ic [dict get $predicted ic]
            lappend gm [list $ic [expr {[dict get $predicted gm_over_id] / [dict get $point gm_over_id] - 1.0}]]
            lappend cgg [list $ic [expr {[dict get $predicted cgg_per_w] / [dict get $point cgg_per_w] - 1.0}]]
            if {[dict get $point sv_1hz] ne "" && [dict get $point sv_white] ne ""} {
                # K_f = S(1 Hz) C_ox W L with S(f) = S(1 Hz) / f^alpha,
                # and S_white gm / 4kT = n gamma
                set kf [expr {[dict get $point sv_1hz] * [dict get $fit c_ox] * $width * $length}]
                set transconductance [expr {[dict get $point gm_over_id] * $density * $width}]
                set factor [expr {[dict get $point sv_white] * $transconductance
                    / (4.0 * $boltzmann * ($celsius + 273.15))}]
                lappend noise [dict create ic $ic kf $kf white_factor $factor alpha [dict get $point alpha]]
            }
        }
        if {![llength $noise]} {
            iss::fail "no noise points at L = $length um"
        }
        set first [dict get [lindex [dict get $entry window] 0] density]
        set last [dict get [lindex [dict get $entry window] end] density]
        lappend done [dict create l_um $length n [dict get $entry n] i_spec [dict get $entry i_spec] \
            fit_ic [list [expr {$first * $length / [dict get $entry i_spec]}] \
                [expr {$last * $length / [dict get $entry i_spec]}]] \
            gm_ranges [ranges $gm] cgg_ranges [ranges $cgg] \
            gm_worst [worst $gm] cgg_worst [worst $cgg] noise $noise]
    }
    dict set fit lengths $done
    return $fit
}

# Print the fitted parameters, then every range beyond the limit
proc iss::fit::print {fits} {
    variable limit
    puts [format "%-6s %5s %6s %7s %10s %12s %11s %9s %9s" \
        corner temp_c L_um n I_spec_nA C_ox_fF/um2 C_ov_fF/um worst_gm worst_cgg]
    foreach fit $fits {
        foreach entry [dict get $fit lengths] {
            puts [format "%-6s %5s %6s %7.3f %10.2f %12.3f %11.3f %+8.1f%% %+8.1f%%" \
                [dict get $fit corner] [dict get $fit temp_c] [dict get $entry l_um] \
                [dict get $entry n] [expr {[dict get $entry i_spec] * 1e9}] \
                [expr {[dict get $fit c_ox] * 1e15}] [expr {[dict get $fit c_ov] * 1e15}] \
                [expr {100 * [dict get $entry gm_worst]}] [expr {100 * [dict get $entry cgg_worst]}]]
        }
    }

    set lines {}
    foreach fit $fits {
        foreach entry [dict get $fit lengths] {
            foreach quantity {gm cgg} label {gm Cgg} {
                foreach range [dict get $entry ${quantity}_ranges] {
                    lappend lines [format "  %s %s C, L = %s um: %s off by more than %g%% for IC %.3g to %.3g (worst %+.1f%% at IC %.3g)" \
                        [dict get $fit corner] [dict get $fit temp_c] [dict get $entry l_um] $label \
                        [expr {100 * $limit}] [dict get $range from] [dict get $range to] \
                        [expr {100 * [dict get $range worst]}] [dict get $range at]]
                }
            }
        }
    }
    if {[llength $lines]} {
        puts "IC ranges where the fit differs from the table by more than [expr {round(100 * $limit)}]%:"
        puts [join $lines \n]
    } else {
        puts "no IC range where the fit differs from the table by more than [expr {round(100 * $limit)}]%"
    }
}

proc iss::fit::number {value} {
    return [format %.6g $value]
}

# Write the fits of one device as JSON
proc iss::fit::write {file device tables fits} {
    set entries {}
    foreach fit $fits {
        set lengths {}
        foreach entry [dict get $fit lengths] {
            set noise {}
            foreach point [dict get $entry noise] {
                lappend noise [json::write object ic [number [dict get $point ic]] \
                    kf_j [number [dict get $point kf]] \
                    white_factor [number [dict get $point white_factor]] \
                    alpha [number [dict get $point alpha]]]
            }
            set ranges {}
            foreach quantity {gm cgg} {
                foreach range [dict get $entry ${quantity}_ranges] {
                    lappend ranges [json::write object quantity [json::write string $quantity] \
                        ic_from [number [dict get $range from]] ic_to [number [dict get $range to]] \
                        worst [number [dict get $range worst]] ic_worst [number [dict get $range at]]]
                }
            }
            lappend lengths [json::write object \
                l_um [number [dict get $entry l_um]] \
                n [number [dict get $entry n]] \
                i_spec_a [number [dict get $entry i_spec]] \
                fit_ic [json::write array {*}[lmap value [dict get $entry fit_ic] {number $value}]] \
                gm_worst [number [dict get $entry gm_worst]] \
                cgg_worst [number [dict get $entry cgg_worst]] \
                misses [json::write array {*}$ranges] \
                noise [json::write array {*}$noise]]
        }
        lappend entries [json::write object \
            corner [json::write string [dict get $fit corner]] \
            temp_c [number [dict get $fit temp_c]] \
            w_um [number [dict get $fit w_um]] \
            u_t_v [number [dict get $fit u_t]] \
            c_ox_f_per_um2 [number [dict get $fit c_ox]] \
            c_ov_f_per_um [number [dict get $fit c_ov]] \
            lengths [json::write array {*}$lengths]]
    }
    set text [json::write object \
        generator [json::write string "iss fit ekv"] \
        device [json::write string $device] \
        model [json::write string [iss::kit::model $device]] \
        tables [json::write string $tables] \
        miss_limit [number $iss::fit::limit] \
        fits [json::write array {*}$entries]]

    file mkdir [file dirname $file]
    set channel [open $file.tmp w]
    puts $channel $text
    close $channel
    file rename -force $file.tmp $file
}

# Read the fits of one device back, as a list of fit dicts in the form
# that predict takes
proc iss::fit::read {file} {
    if {![file readable $file]} {
        iss::fail "no fit at $file (make it with iss fit ekv)"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel
    if {[catch {json::json2dict $text} data]} {
        iss::fail "$file is not JSON: $data"
    }
    set fits {}
    set old 0
    if {[catch {
        foreach entry [dict get $data fits] {
            set lengths {}
            foreach length [dict get $entry lengths] {
                set noise {}
                foreach point [dict get $length noise] {
                    if {![dict exists $point alpha]} {
                        set old 1
                        continue
                    }
                    lappend noise [dict create ic [dict get $point ic] kf [dict get $point kf_j] \
                        white_factor [dict get $point white_factor] alpha [dict get $point alpha]]
                }
                lappend lengths [dict create l_um [dict get $length l_um] n [dict get $length n] \
                    i_spec [dict get $length i_spec_a] noise $noise]
            }
            lappend fits [dict create corner [dict get $entry corner] temp_c [dict get $entry temp_c] \
                w_um [dict get $entry w_um] u_t [dict get $entry u_t_v] \
                c_ox [dict get $entry c_ox_f_per_um2] c_ov [dict get $entry c_ov_f_per_um] lengths $lengths]
        }
    } message]} {
        iss::fail "$file is not a fit of iss fit ekv: $message"
    }
    if {$old} {
        iss::fail "$file holds no flicker exponent, so it was written by an older iss fit ekv: run iss fit ekv again"
    }
    foreach fit $fits {
        if {![string is double -strict [dict get $fit temp_c]]} {
            iss::fail "$file: temp_c '[dict get $fit temp_c]' is not a number"
        }
        foreach key {w_um u_t c_ox c_ov} {
            if {![string is double -strict [dict get $fit $key]] || [dict get $fit $key] <= 0} {
                iss::fail "$file: $key '[dict get $fit $key]' is not a positive number"
            }
        }
        foreach length [dict get $fit lengths] {
            foreach key {l_um n i_spec} {
                if {![string is double -strict [dict get $length $key]] || [dict get $length $key] <= 0} {
                    iss::fail "$file: $key '[dict get $length $key]' is not a positive number"
                }
            }
            lassign $iss::characterise::slopeRange least most
            foreach point [dict get $length noise] {
                set alpha [dict get $point alpha]
                if {![string is double -strict $alpha] || $alpha < $least || $alpha > $most} {
                    iss::fail "$file: flicker exponent '$alpha' at L = [dict get $length l_um] um is not a number of $least to $most"
                }
            }
        }
    }
    if {![llength $fits]} {
        iss::fail "$file holds no fits"
    }
    return [dict create device [dict get $data device] fits $fits]
}

# Return the fit of one corner and temperature
proc iss::fit::pick {fits corner celsius} {
    foreach fit [dict get $fits fits] {
        if {[dict get $fit corner] eq $corner && abs([dict get $fit temp_c] - $celsius) < 1e-9} {
            return $fit
        }
    }
    iss::fail "no fit of [dict get $fits device] at $corner $celsius C"
}
