# iss enc

namespace eval iss::enc {
    # Steps of the weighting integrals in ln(omega tau). The integrands are
    # analytic within pi/2 of the real axis, so the trapezoid rule is exact
    # to rounding at this step.
    variable step 0.25
    variable span 40.0

    # The plan's fold sink adds about 15% of the input device's white
    # noise power. -sink replaces this by the sink's own fit.
    variable excessDefault 1.15

    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

proc iss::enc::command {arguments} {
    set options [iss::options $arguments {
        -cd {} -tp {} -id {} -L {} -W {} -dev pfet_g5v0d10v5 -corner tt -temp 27
        -cf 0 -ifb 0.1n -ileak 0 -excess none -sink none -tau 0 -fits build/fits
    }]
    lassign [setup $options] device fit design
    dict set design l_um [micrometres [dict get $options -L] -L]
    set widths {}
    foreach width [dict get $options -W] {
        lappend widths [micrometres $width -W]
    }
    if {![llength $widths]} {
        iss::fail "-W needs at least one width"
    }

    set rows {}
    foreach width $widths {
        lappend rows [evaluate $fit $design $width]
    }
    print $device $fit $design $rows [optima $fit $design]
}

# Read the options that iss enc and iss plot enc share: the device, its
# fit, and a design dict of everything but the length
proc iss::enc::setup {options} {
    set device [iss::kit::device [dict get $options -dev]]
    set corner [iss::kit::corner [dict get $options -corner]]
    set celsius [format %g [iss::kit::temperature [number [dict get $options -temp] -temp]]]
    set fit [iss::fit::pick [iss::fit::read [file join [dict get $options -fits] $device.json]] \
        $corner $celsius]

    set design [dict create \
        cd [positive [dict get $options -cd] -cd] \
        tp [positive [dict get $options -tp] -tp] \
        id [positive [dict get $options -id] -id] \
        cf [number [dict get $options -cf] -cf] \
        ifb [number [dict get $options -ifb] -ifb] \
        ileak [number [dict get $options -ileak] -ileak] \
        tau [number [dict get $options -tau] -tau]]
    foreach key {cf ifb ileak tau} {
        if {[dict get $design $key] < 0} {
            iss::fail "-$key must not be negative"
        }
    }

    # fold sink: a fit of the other device, or a fixed excess factor
    set sink [dict get $options -sink]
    set excess [dict get $options -excess]
    if {$sink ne "none" && $excess ne "none"} {
        iss::fail "give -sink or -excess, not both"
    }
    if {$sink ne "none"} {
        dict set design sink [sink_design $sink $device $corner $celsius [dict get $options -fits]]
    } elseif {$excess ne "none"} {
        dict set design excess [number $excess -excess]
        dict set design excess_from "-excess"
        if {[dict get $design excess] < 1} {
            iss::fail "-excess must be at least 1"
        }
    } else {
        variable excessDefault
        dict set design excess $excessDefault
        dict set design excess_from "the plan's, give -sink {W L ID} to compute it"
    }
    return [list $device $fit $design]
}

# Read a number with an optional SPICE scale suffix (100f, 8u, 1meg), and
# any unit letters after it (100fF, 50ns)
proc iss::enc::number {text option} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*\s*$} \
            $text -> mantissa suffix]} {
        iss::fail "$option '$text' is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

proc iss::enc::positive {text option} {
    set value [number $text $option]
    if {$value <= 0} {
        iss::fail "$option '$text' must be positive"
    }
    return $value
}

# Lengths and widths are in um, or in metres with a suffix (20u, 500n)
proc iss::enc::micrometres {text option} {
    set value [positive $text $option]
    if {[regexp -nocase {[0-9.](meg|[fpnumkgt])} $text]} {
        set value [expr {$value * 1e6}]
    }
    return $value
}

# Read -sink {W L ID} and the fit of the sink's device
proc iss::enc::sink_design {words device corner celsius folder} {
    if {[llength $words] != 3} {
        iss::fail "-sink wants {W L ID} of the fold sink, not '$words'"
    }
    lassign $words width length current
    if {[iss::kit::polarity $device] eq "p"} {
        set other nfet_g5v0d10v5
    } else {
        set other pfet_g5v0d10v5
    }
    set fit [iss::fit::pick [iss::fit::read [file join $folder $other.json]] $corner $celsius]
    set sink [dict create device $other \
        w_um [micrometres $width -sink] l_um [micrometres $length -sink] id [positive $current -sink]]

    # the sink's drain noise does not change with the input width
    set noise [device $fit [dict get $sink w_um] [dict get $sink l_um] [dict get $sink id] "fold sink"]
    dict set sink white_current [dict get $noise white_current]
    return $sink
}

# Interpolate K_f, the white-noise factor and the flicker exponent of one
# length at an IC, in log IC. An IC outside the noise points is outside
# the tables.
proc iss::enc::noise_at {entry ic what} {
    set points [lsort -real -index 1 [lmap point [dict get $entry noise] {
        list $point [dict get $point ic]
    }]]
    set low [lindex $points 0 1]
    set high [lindex $points end 1]
    if {$ic < $low * (1 - 1e-9) || $ic > $high * (1 + 1e-9)} {
        iss::fail [format "%s at L = %g um: IC %.3g is outside the tables (IC %.3g to %.3g)" \
            $what [dict get $entry l_um] $ic $low $high]
    }
    set previous [lindex $points 0 0]
    foreach pair $points {
        set point [lindex $pair 0]
        if {[dict get $point ic] >= $ic} break
        set previous $point
    }
    set icLow [dict get $previous ic]
    set icHigh [dict get $point ic]
    set share 0.0
    if {$icHigh > $icLow} {
        set share [expr {log($ic / $icLow) / log($icHigh / $icLow)}]
    }
    foreach key {kf white_factor alpha} {
        set a [dict get $previous $key]
        set b [dict get $point $key]
        if {![string is double -strict $a] || ![string is double -strict $b] || $a <= 0 || $b <= 0} {
            iss::fail "the fit's noise point near IC $ic at L = [dict get $entry l_um] um holds no positive $key"
        }
        if {$key eq "alpha"} {
            dict set values $key [expr {$a + $share * ($b - $a)}]
        } else {
            dict set values $key [expr {exp(log($a) + $share * (log($b) - log($a)))}]
        }
    }
    return $values
}

# Find the fit of one length
proc iss::enc::length_entry {fit length} {
    foreach entry [dict get $fit lengths] {
        if {abs([dict get $entry l_um] - $length) < 1e-9} {
            return $entry
        }
    }
    set known [lmap entry [dict get $fit lengths] {dict get $entry l_um}]
    iss::fail "L = [format %g $length] um is not a characterised length ([join $known {, }] um)"
}

# gm, C_G and the noise of one device at its width, length and current
proc iss::enc::device {fit width length current what} {
    variable boltzmann
    if {$width < $iss::kit::widthMin} {
        iss::fail "W = [format %g $width] um of the $what is under the kit's $iss::kit::widthMin um"
    }
    set entry [length_entry $fit $length]
    set predicted [iss::fit::predict $fit $length [expr {$current / $width}]]
    set ic [dict get $predicted ic]
    set noise [noise_at $entry $ic $what]
    set gm [expr {[dict get $predicted gm_over_id] * $current}]
    set kelvin [expr {[dict get $fit temp_c] + 273.15}]
    return [dict create ic $ic gm $gm cg [expr {[dict get $predicted cgg_per_w] * $width}] \
        kf [dict get $noise kf] white_factor [dict get $noise white_factor] alpha [dict get $noise alpha] \
        white_current [expr {4.0 * $boltzmann * $kelvin * [dict get $noise white_factor] * $gm}]]
}

# ENC of the input device at one width: dict of the terms in e- rms
proc iss::enc::evaluate {fit design width} {
    variable charge
    set length [dict get $design l_um]
    set input [device $fit $width $length [dict get $design id] "input device"]

    # excess factor of the fold sink's white noise
    if {[dict exists $design sink]} {
        set excess [expr {1.0 + [dict get $design sink white_current] / [dict get $input white_current]}]
    } else {
        set excess [dict get $design excess]
    }

    set tp [dict get $design tp]
    set ratio [expr {[dict get $design tau] / $tp}]
    set alpha [dict get $input alpha]
    set total [expr {[dict get $design cd] + [dict get $design cf] + [dict get $input cg]}]
    set whiteDensity [expr {$excess * [dict get $input white_current] / pow([dict get $input gm], 2)}]
    set white [expr {$total * sqrt($whiteDensity * [white_index $ratio] / $tp) / $charge}]
    set flicker [expr {$total * sqrt([dict get $input kf] / ([dict get $fit c_ox] * $width * $length)
        * [flicker_index $alpha $ratio $tp]) / $charge}]
    set current [expr {[dict get $design ifb] + [dict get $design ileak]}]
    set parallel [expr {sqrt(2.0 * $charge * $current * [parallel_index $ratio] * $tp) / $charge}]
    return [dict create w_um $width ic [dict get $input ic] cg [dict get $input cg] \
        gm [dict get $input gm] excess $excess alpha $alpha white $white flicker $flicker \
        parallel $parallel enc [expr {sqrt($white ** 2 + $flicker ** 2 + $parallel ** 2)}]]
}

# Integral over x = omega tau_s from 0 to infinity of x^(2 - alpha) /
# ((1 + x^2)^2 (1 + r^2 x^2)): the CR-RC weighting of a spectrum 1/f^alpha
# behind one more real pole of r times the shaping time tau_s
proc iss::enc::weighting {alpha ratio} {
    variable step
    variable span
    variable weightings
    set key $alpha,$ratio
    if {[info exists weightings($key)]} {
        return $weightings($key)
    }
    set square [expr {$ratio * $ratio}]
    set sum 0.0
    set count [expr {round(2.0 * $span / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {exp(-$span + $i * $step)}]
        set x2 [expr {$x * $x}]
        set sum [expr {$sum + pow($x, 3.0 - $alpha) / ((1.0 + $x2) ** 2 * (1.0 + $square * $x2))}]
    }
    return [set weightings($key) [expr {$sum * $step}]]
}

# Step response of the CR-RC behind the pole at time t, both in shaping
# times (the inverse transform of 1 / ((1 + s)^2 (1 + r s))), and its slope
proc iss::enc::step_response {ratio time} {
    if {$ratio == 0} {
        return [expr {$time * exp(-$time)}]
    }
    set b [expr {1.0 / $ratio}]
    if {abs($b - 1.0) < 1e-4} {
        return [expr {$time * $time * exp(-$time) / 2.0}]
    }
    set a [expr {1.0 / ($b - 1.0) ** 2}]
    return [expr {$b * ($a * (exp(-$b * $time) - exp(-$time)) + $time * exp(-$time) / ($b - 1.0))}]
}

proc iss::enc::step_slope {ratio time} {
    set b [expr {1.0 / $ratio}]
    if {abs($b - 1.0) < 1e-4} {
        return [expr {$time * (2.0 - $time) * exp(-$time) / 2.0}]
    }
    set a [expr {1.0 / ($b - 1.0) ** 2}]
    return [expr {$b * ($a * (exp(-$time) - $b * exp(-$b * $time)) + (1.0 - $time) * exp(-$time) / ($b - 1.0))}]
}

# Peak of the step response, 1/e without the pole. A pole only delays
# the peak, so it lies after one shaping time.
proc iss::enc::peak {ratio} {
    variable peaks
    if {$ratio == 0} {
        return [expr {exp(-1.0)}]
    }
    if {[info exists peaks($ratio)]} {
        return $peaks($ratio)
    }
    set low 1.0
    set high [expr {20.0 * (1.0 + $ratio)}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[step_slope $ratio $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [set peaks($ratio) [step_response $ratio [expr {($low + $high) / 2.0}]]]
}

# Noise indices with the amplifier's pole at r times the peaking time.
# ENC^2 is C_T^2 S_w index / T_p for white series noise of S_w, S_i
# index T_p for parallel noise of S_i, and C_T^2 A_f index for series
# noise of A_f / f^alpha. Without the pole they are e^2/8, e^2/8 and
# e^2/2 at alpha = 1.
proc iss::enc::white_index {ratio} {
    return [expr {[weighting 0.0 $ratio] / (2.0 * acos(-1.0) * [peak $ratio] ** 2)}]
}

proc iss::enc::parallel_index {ratio} {
    return [expr {[weighting 2.0 $ratio] / (2.0 * acos(-1.0) * [peak $ratio] ** 2)}]
}

proc iss::enc::flicker_index {alpha ratio tp} {
    set angular [expr {2.0 * acos(-1.0) * $tp}]
    return [expr {$angular ** ($alpha - 1.0) * [weighting $alpha $ratio] / [peak $ratio] ** 2}]
}

# Index of the row of least ENC; the first of equal ones
proc iss::enc::least {rows} {
    set best 0
    for {set index 1} {$index < [llength $rows]} {incr index} {
        if {[dict get [lindex $rows $index] enc] < [dict get [lindex $rows $best] enc]} {
            set best $index
        }
    }
    return $best
}

# Widths that the tables cover at this length and current, in um
proc iss::enc::width_range {fit design} {
    set length [dict get $design l_um]
    set entry [length_entry $fit $length]
    set ics [lmap point [dict get $entry noise] {dict get $point ic}]
    set ics [lsort -real $ics]
    set perWidth [expr {[dict get $design id] * $length / [dict get $entry i_spec]}]
    set narrow [expr {max($iss::kit::widthMin, $perWidth / [lindex $ics end])}]
    set wide [expr {$perWidth / [lindex $ics 0]}]
    return [list $narrow $wide]
}

# Widths where C_G is C_D/3 (white optimum) and C_D (1/f optimum). C_D
# here is every fixed capacitance at the input, the feedback included.
# Each is a row of evaluate, or a dict with only the target when the
# width lies outside the tables.
proc iss::enc::optima {fit design} {
    lassign [width_range $fit $design] narrow wide
    set fixed [expr {[dict get $design cd] + [dict get $design cf]}]
    set optima {}
    set length [dict get $design l_um]
    set current [dict get $design id]
    foreach {name target} [list white [expr {$fixed / 3.0}] flicker $fixed] {
        set gate [list apply {{fit length current width} {
            expr {[dict get [iss::fit::predict $fit $length [expr {$current / $width}]] cgg_per_w] * $width}
        }} $fit $length $current]
        if {[{*}$gate $narrow] > $target || [{*}$gate $wide] < $target} {
            dict set optima $name [dict create target $target]
            continue
        }

        # C_G grows with W at a fixed current, so bisect in log W
        set low $narrow
        set high $wide
        for {set step 0} {$step < 60} {incr step} {
            set middle [expr {sqrt($low * $high)}]
            if {[{*}$gate $middle] < $target} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set row [evaluate $fit $design [expr {sqrt($low * $high)}]]
        dict set row target $target
        dict set optima $name $row
    }
    return $optima
}

proc iss::enc::print {device fit design rows optima} {
    puts [format "iss enc: %s at %s, %g C, L = %g um, I_D = %g uA, C_D = %g fF, T_p = %g ns" \
        $device [dict get $fit corner] [dict get $fit temp_c] [dict get $design l_um] \
        [expr {[dict get $design id] * 1e6}] [expr {[dict get $design cd] * 1e15}] \
        [expr {[dict get $design tp] * 1e9}]]
    if {[dict exists $design sink]} {
        set sink [dict get $design sink]
        puts [format "  fold sink %s W = %g um, L = %g um, I_D = %g uA, from its fit" \
            [dict get $sink device] [dict get $sink w_um] [dict get $sink l_um] \
            [expr {[dict get $sink id] * 1e6}]]
    } else {
        puts [format "  excess factor of the fold sink %g (%s)" [dict get $design excess] \
            [dict get $design excess_from]]
    }
    puts [format "  other input capacitance %g fF, parallel current %g nA (feedback %g nA, leakage %g nA)" \
        [expr {[dict get $design cf] * 1e15}] \
        [expr {([dict get $design ifb] + [dict get $design ileak]) * 1e9}] \
        [expr {[dict get $design ifb] * 1e9}] [expr {[dict get $design ileak] * 1e9}]]
    if {[dict get $design tau] > 0} {
        puts [format "  closed-loop time constant of the amplifier %g ns, in the white, 1/f and parallel terms" \
            [expr {[dict get $design tau] * 1e9}]]
    } else {
        puts "  amplifier taken as ideal, with no closed-loop pole (give -tau to add it)"
    }
    puts [format "%9s %8s %8s %8s %7s %6s %8s %8s %9s %8s" \
        W_um IC C_G_fF gm_uS excess alpha white_e 1/f_e parallel_e ENC_e]
    set best [least $rows]
    set index 0
    foreach row $rows {
        set mark [expr {$index == $best ? "  least" : ""}]
        puts "[line $row]$mark"
        incr index
    }
    foreach {name label} {white "C_G = C_D/3 (white)" flicker "C_G = C_D (1/f)"} {
        set row [dict get $optima $name]
        if {![dict exists $row enc]} {
            puts [format "  optimum %s at %.1f fF: outside the tables" $label \
                [expr {[dict get $row target] * 1e15}]]
        } else {
            puts [format "  optimum %s at %.1f fF: W = %.2f um, ENC = %.1f e-" $label \
                [expr {[dict get $row target] * 1e15}] [dict get $row w_um] [dict get $row enc]]
        }
    }
}

proc iss::enc::line {row} {
    return [format "%9.2f %8.3g %8.2f %8.2f %7.3f %6.3f %8.2f %8.2f %9.2f %8.2f" \
        [dict get $row w_um] [dict get $row ic] [expr {[dict get $row cg] * 1e15}] \
        [expr {[dict get $row gm] * 1e6}] [dict get $row excess] [dict get $row alpha] [dict get $row white] \
        [dict get $row flicker] [dict get $row parallel] [dict get $row enc]]
}
