# CSA corner models

namespace eval iss::csa {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

    # benches: 50 fF on out, 25000 e- at full scale
    variable load 50e-15
    variable fullCharge [expr {25000 * 1.602176634e-19}]

    # drain junction and overlap capacitance per um of drain width, for the
    # fold node and out, which the gate tables do not hold
    variable junction 0.3e-15

    # least drain-source voltage above saturation on every stack device
    variable headroomMin 0.0

    # rise of a single pole, 10% to 90%
    variable riseFactor [expr {log(9.0)}]

    # fold pole over the loop bandwidth, at least
    variable foldRatioMin 5.0

    variable cache
    array set cache {}
}

# Load what the models need at one corner of the spec
proc iss::csa::corner_context {corner fits tables} {
    set process [dict get $corner process]
    set celsius [format %g [dict get $corner temp]]
    set context [dict create name [dict get $corner name] process $process \
        temp $celsius vdd [dict get $corner vdd] cap [dict get $corner cap]]
    foreach device {pfet_g5v0d10v5 nfet_g5v0d10v5} key {pfet nfet} {
        set fit [iss::fit::pick [iss::fit::read [file join $fits $device.json]] $process $celsius]
        set table [iss::table::read [file join $tables $device ${process}_$celsius.csv]]
        dict set context $key [dict create fit $fit table [index_table $table] device $device]
    }
    lassign [iss::kit::mim [dict get $corner cap]] ca dw
    dict set context mim [dict create ca $ca dw $dw]
    return $context
}

# Sort a table's rows by length and density for fast lookups
proc iss::csa::index_table {table} {
    set density [iss::table::index id_per_w]
    set indexed {}
    foreach length [iss::table::lengths $table] {
        set rows {}
        foreach row [iss::table::rows_at $table $length] {
            if {[lindex $row $density] > 0} {lappend rows $row}
        }
        dict set indexed [format %g $length] [lsort -real -index $density $rows]
    }
    return $indexed
}

# gm/ID, Cgg/W, |vgs| of one device from its corner table, at a density
# in A/um, interpolated in log density
proc iss::csa::lookup {side length density} {
    variable cache
    set table [dict get $side table]
    set key [list [dict get $side device] [format %g $length] [format %.5g $density]]
    set tag [join [list [dict get [dict get $side fit] corner] [dict get [dict get $side fit] temp_c] {*}$key] ,]
    if {[info exists cache($tag)]} {return $cache($tag)}
    set name [format %g $length]
    if {![dict exists $table $name]} {
        iss::fail "L = $name um of [dict get $side device] is not a characterised length"
    }
    set rows [dict get $table $name]
    set column [iss::table::index id_per_w]
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$density < [lindex $rows $low $column] || $density > [lindex $rows $high $column]} {
        iss::fail [format "%s at L = %s um: density %.3g A/um is outside the table" \
            [dict get $side device] $name $density]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle $column] <= $density} {set low $middle} else {set high $middle}
    }
    set a [lindex $rows $low]
    set b [lindex $rows $high]
    set da [lindex $a $column]
    set db [lindex $b $column]
    set share [expr {$db > $da ? log($density / $da) / log($db / $da) : 0.0}]
    set values {}
    foreach field {gm_over_id gds_over_id cgg_per_w vgs} {
        set i [iss::table::index $field]
        set va [lindex $a $i]
        set vb [lindex $b $i]
        dict set values $field [expr {$va + $share * ($vb - $va)}]
    }
    dict set values vgs [expr {abs([dict get $values vgs])}]
    return [set cache($tag) $values]
}

# One device at its width, length and current: gm, C_G, |vgs|, IC, the
# saturation voltage and its noise. White is the drain current noise
# density, flicker the drain current noise at 1 Hz, which falls as
# 1/f^alpha.
proc iss::csa::device {side width length current} {
    variable boltzmann
    set fit [dict get $side fit]
    set values [lookup $side $length [expr {$current / $width}]]
    set gm [expr {[dict get $values gm_over_id] * $current}]
    set ic [dict get [iss::fit::predict $fit $length [expr {$current / $width}]] ic]
    set noise [noise_point $fit $length $ic]
    set kelvin [expr {[dict get $fit temp_c] + 273.15}]
    set ut [dict get $fit u_t]
    return [dict create gm $gm cg [expr {[dict get $values cgg_per_w] * $width}] \
        vgs [dict get $values vgs] ic $ic \
        gds [expr {abs([dict get $values gds_over_id]) * $current}] \
        vdsat [expr {2.0 * $ut * sqrt($ic + 0.25) + 3.0 * $ut}] \
        white [expr {4.0 * $boltzmann * $kelvin * [dict get $noise white_factor] * $gm}] \
        flicker [expr {$gm * $gm * [dict get $noise kf] / ([dict get $fit c_ox] * $width * $length)}] \
        alpha [dict get $noise alpha]]
}

# Noise coefficients at an IC, held at the end points outside them
proc iss::csa::noise_point {fit length ic} {
    set entry [iss::enc::length_entry $fit $length]
    set points [lsort -real -index 1 [lmap point [dict get $entry noise] {list $point [dict get $point ic]}]]
    set low [lindex $points 0 1]
    set high [lindex $points end 1]
    if {$ic < $low} {set ic $low}
    if {$ic > $high} {set ic $high}
    return [iss::enc::noise_at $entry $ic "noise"]
}

# Feedback capacitance at the corner's MIM parameters, in F
proc iss::csa::cf {context side} {
    set ca [dict get $context mim ca]
    set dw [expr {[dict get $context mim dw] * 1e6}]
    return [expr {$ca * ($side + $dw) ** 2}]
}

# Closed-loop time constant: load plus CF in series with the rest of the
# input, over the feedback factor times gm
proc iss::csa::loop_tau {gm total cf load} {
    return [expr {($load + $cf * ($total - $cf) / $total) * $total / ($cf * $gm)}]
}

# Peak of a step through one rise pole tau and the reset decay
proc iss::csa::deficit {tau decay} {
    if {$decay <= $tau} {
        iss::fail "reset decay [format %.3g $decay] s is not above the rise [format %.3g $tau] s"
    }
    set peak [expr {log($decay / $tau) * $tau * $decay / ($decay - $tau)}]
    set value [expr {$decay / ($decay - $tau) * (exp(-$peak / $decay) - exp(-$peak / $tau))}]
    return [expr {1.0 - $value}]
}

# Threshold mismatch coefficients of the kit in V um
proc iss::csa::pelgrom {} {
    variable pelgromCache
    if {[info exists pelgromCache]} {return $pelgromCache}
    set file [file join [file dirname [iss::kit::library]] continuous models_global.spice]
    if {![file readable $file]} {
        iss::fail "no $file for the kit's mismatch coefficients"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set found {}
    foreach device {nfet pfet} {
        if {![regexp "sw_mm_vth0_sky130_fd_pr__${device}_g5v0d10v5 = (\[-+0-9.e\]+)" $text -> value]} {
            iss::fail "$file holds no threshold mismatch of the ${device}_g5v0d10v5"
        }
        dict set found $device $value
    }
    return [set pelgromCache $found]
}

# Predict every row of one candidate at one corner, on the schematic.
# sizes holds every variable of an evaluated params.tcl.
proc iss::csa::predict {context sizes cd tp} {
    variable fullCharge
    variable junction
    variable riseFactor
    foreach name {IREF I1 I3 I4 IB2 IB4 IB6 IDD ID5 M1_W M1_L M2_W M2_L M3_W M3_L M3_M M4_W M4_L M4_M
                  M5_W M5_L MB1_W MB1_L MB2_W MB2_L MB3_W MB3_L MB4_W MB4_L MB5_W MB5_L MB6_W MB6_L
                  MB7_W MB7_L MB8_W MB8_L DN1_W DN1_L MC_W MC_L MC_M MF_L CF_SIDE} {
        if {![dict exists $sizes $name]} {iss::fail "params.tcl sets no $name"}
        set $name [dict get $sizes $name]
    }
    set pfet [dict get $context pfet]
    set nfet [dict get $context nfet]
    set vdd [dict get $context vdd]
    set micro 1e-6

    # loop and rise at 1 fC
    lassign [loop $context $sizes $cd] m1 cf total out tau
    set gm1 [dict get $m1 gm]
    set rise [expr {$riseFactor * $tau}]

    # devices at their currents
    set m2 [device $nfet $M2_W $M2_L [expr {$I4 * $micro}]]
    set m3 [device $nfet [expr {$M3_W * $M3_M}] $M3_L [expr {$I3 * $micro}]]
    set m4 [device $pfet [expr {$M4_W * $M4_M}] $M4_L [expr {$I4 * $micro}]]
    set m5 [device $pfet $M5_W $M5_L [expr {$I4 * $micro}]]
    set b1 [device $nfet $MB1_W $MB1_L [expr {$IREF * $micro}]]
    set b2 [device $nfet $MB2_W $MB2_L [expr {$IB2 * $micro}]]
    set b3 [device $pfet $MB3_W $MB3_L [expr {$IB2 * $micro}]]
    set b5 [device $nfet $MB5_W $MB5_L [expr {$IB4 * $micro}]]
    set b7 [device $pfet $MB7_W $MB7_L [expr {$IB6 * $micro}]]
    set b6 [device $nfet $MB6_W $MB6_L [expr {$IB6 * $micro}]]


    # fold pole against the loop bandwidth
    set fold [expr {[dict get $m2 cg] + $junction * ($M1_W + $M3_W * $M3_M + $M2_W)}]
    set foldRatio [expr {[dict get $m2 gm] / $fold * $tau}]

    # rise at full scale with M1's current falling over the step
    set swing [expr {$fullCharge / $cf}]
    set effective [expr {$out + $cf * ($total - $cf) / $total}]
    set demand [expr {$effective * $swing / $tau}]
    set current [expr {$I1 * $micro}]
    if {$demand >= $current} {
        set riseFull [expr {0.8 * $swing * $effective / $current + $rise}]
        set slewing 1
    } else {
        set low [device $pfet $M1_W $M1_L [expr {$current - $demand / 4.0}]]
        set riseFull [expr {$riseFactor * [loop_tau [dict get $low gm] $total $cf $out]}]
        set slewing 0
    }

    # supply current
    set idd $IDD

    # headroom of both stacks, out at its baseline and at full scale
    set baseline [expr {$vdd - [dict get $m1 vgs]}]
    set low [expr {$baseline - $swing}]
    set vcn [dict get $b5 vgs]
    set x [expr {$vcn - [dict get $m2 vgs]}]
    set vcp [expr {$vdd - [dict get $b7 vgs]}]
    set y [expr {$vcp + [dict get $m5 vgs]}]

    # The tables hold no body effect and one width, so M2, M5 and the narrow
    # MB5 and MB7 are taken as changes from a simulated operating point.
    if {[dict exists $context anchor]} {
        set anchor [dict get $context anchor]
        set ref4 [expr {[dict get $anchor I4] * $micro}]
        set refB4 [expr {[dict get $anchor IB4] * $micro}]
        set refB6 [expr {[dict get $anchor IB6] * $micro}]
        set x [expr {[dict get $anchor x]
            + [dict get $b5 vgs] - [dict get [device $nfet $MB5_W [dict get $anchor MB5_L] $refB4] vgs]
            - [dict get $m2 vgs] + [dict get [device $nfet $M2_W $M2_L $ref4] vgs]}]
        set y [expr {[dict get $anchor y]
            - [dict get $b7 vgs] + [dict get [device $pfet $MB7_W [dict get $anchor MB7_L] $refB6] vgs]
            + [dict get $m5 vgs] - [dict get [device $pfet $M5_W $M5_L $ref4] vgs]}]
    }
    set margins [dict create \
        M3 [expr {$x - [dict get $m3 vdsat]}] \
        M2 [expr {$low - $x - [dict get $m2 vdsat]}] \
        M1 [expr {$vdd - $x - [dict get $m1 vdsat]}] \
        M5 [expr {$y - $baseline - [dict get $m5 vdsat]}] \
        M4 [expr {$vdd - $y - [dict get $m4 vdsat]}]]
    set headroom [tcl::mathfunc::min {*}[dict values $margins]]

    # reset decay of MF at the replica current. MIR is a diode while M1's
    # drain sits at the fold node, so at M1's current the replica's source
    # vrep lies below in by gds/gm times the difference of their drain
    # voltages, and MF conducts more than MFR by that offset.
    set offset [expr {[dict get $m1 gds] / $gm1 * ($vdd - $x - [dict get $m1 vgs])}]
    set entry [iss::enc::length_entry [dict get $pfet fit] $MF_L]
    set ut [dict get [dict get $pfet fit] u_t]
    set slope [expr {[dict get $entry n] * $ut}]
    set ifb [expr {$ID5 * $micro * exp($offset / $slope)}]
    set decay [expr {$slope * $cf / $ifb}]

    # charge gain with the ballistic deficit
    set gain [expr {(1.0 - [deficit $tau $decay]) / $cf * 1e-12}]

    # reference filter at ibias
    # MB8 and the MD1 chain (as one long device) share MB1's gate voltage and
    # saturate, so they take MB1's gate capacitance per area, not the full
    # oxide. MC has no drain-source voltage, and its whole channel sits at the
    # inversion of MB1's source end, where C/Cox = 1 - 1/(n (1 + 2q)) by EKV.
    set nfetFit [dict get $nfet fit]
    set overlap [expr {2.0 * [dict get $nfetFit c_ov]}]
    set perArea [expr {([dict get $b1 cg] - $overlap * $MB1_W) / ($MB1_W * $MB1_L)}]
    set inversionCharge [expr {sqrt([dict get $b1 ic] + 0.25) - 0.5}]
    set slopeFactor [dict get [iss::enc::length_entry $nfetFit $MB1_L] n]
    set channelPerArea [expr {(1.0 - 1.0 / ($slopeFactor * (1.0 + 2.0 * $inversionCharge))) * [dict get $nfetFit c_ox]}]
    set ibias [expr {[dict get $m3 cg] + [dict get $b1 cg] + [dict get $b2 cg] + [dict get $b6 cg]
        + 10 * $DN1_W * ($perArea * $DN1_L + $overlap)
        + $MB8_W * ($perArea * $MB8_L + $overlap)
        + $MC_M * $MC_W * ($channelPerArea * $MC_L + $overlap)
        + [stacked $context $sizes]}]
    if {[dict exists $context ibias_wiring]} {
        set ibias [expr {$ibias + [dict get $context ibias_wiring]}]
    }
    set filter [expr {$ibias / [dict get $b1 gm]}]

    # ENC with every device that reaches in, through the shaper and the pole
    set enc [enc [dict create m1 $m1 m3 $m3 m4 $m4 b1 $b1 b2 $b2 b3 $b3] \
        $total $tp $tau $filter $ifb]

    # baseline sigma from the threshold mismatch of M1 and the mirrors
    set sigma [baseline_sigma [dict create m1 $m1 m3 $m3 m4 $m4 b1 $b1 b2 $b2 b3 $b3] $sizes]

    return [dict create \
        enc_e [dict get $enc enc] enc_terms $enc \
        gain_mv_fc $gain rise_ns [expr {$rise * 1e9}] rise_fs_ns [expr {$riseFull * 1e9}] \
        idd_ua $idd decay_us [expr {$decay * 1e6}] baseline_sigma_v $sigma \
        headroom_v $headroom margins $margins baseline_v $baseline x_v $x y_v $y \
        fold_ratio $foldRatio slewing $slewing cf_f $cf total_f $total tau_s $tau \
        filter_s $filter gm1 $gm1 cg1 [dict get $m1 cg] replica_offset_v $offset]
}

# Capacitance of the MIMs stacked on MC at the corner, in F
proc iss::csa::stacked {context sizes} {
    foreach name {MC_M MC_MIM} {
        if {![dict exists $sizes $name]} {iss::fail "params.tcl sets no $name"}
    }
    if {[dict get $sizes MC_MIM] ne "yes" || [dict get $sizes MC_M] == 0} {
        return 0.0
    }
    foreach name {MCM_W MCM_L} {
        if {![dict exists $sizes $name]} {iss::fail "params.tcl sets no $name"}
    }
    set ca [dict get $context mim ca]
    set dw [expr {[dict get $context mim dw] * 1e6}]
    return [expr {[dict get $sizes MC_M] * $ca * ([dict get $sizes MCM_W] + $dw) * ([dict get $sizes MCM_L] + $dw)}]
}

# M1, CF, the capacitance at in and at out, and the closed-loop time
# constant of one candidate at one corner
proc iss::csa::loop {context sizes cd} {
    variable load
    variable junction
    foreach name {I1 M1_W M1_L M2_W M5_W CF_SIDE} {
        if {![dict exists $sizes $name]} {iss::fail "params.tcl sets no $name"}
        set $name [dict get $sizes $name]
    }
    set m1 [device [dict get $context pfet] $M1_W $M1_L [expr {$I1 * 1e-6}]]
    set cf [cf $context $CF_SIDE]
    set total [expr {$cd + $cf + [dict get $m1 cg]}]
    set out [expr {$load + $junction * ($M2_W + $M5_W)}]
    return [list $m1 $cf $total $out [loop_tau [dict get $m1 gm] $total $cf $out]]
}

# Charge gain alone, for centring CF: the loop as in predict, and the reset
# decay without the replica's offset, which moves the deficit by a small
# fraction of a percent
proc iss::csa::gain {context sizes cd} {
    foreach name {ID5 MF_L} {
        if {![dict exists $sizes $name]} {iss::fail "params.tcl sets no $name"}
        set $name [dict get $sizes $name]
    }
    set pfet [dict get $context pfet]
    lassign [loop $context $sizes $cd] m1 cf total out tau
    set entry [iss::enc::length_entry [dict get $pfet fit] $MF_L]
    set decay [expr {[dict get $entry n] * [dict get [dict get $pfet fit] u_t] * $cf / ($ID5 * 1e-6)}]
    return [expr {(1.0 - [deficit $tau $decay]) / $cf * 1e-12}]
}

# ENC in e- rms and its terms. Noise currents at the fold node and at out
# refer to in through gm1. The reference's noise reaches out through M3
# and, with the opposite sign, through MB2, MB3 and M4.
proc iss::csa::enc {devices total tp tau filter parallel} {
    variable charge
    dict with devices {}
    set gm1 [dict get $m1 gm]
    set r [expr {[format %.3g [expr {$tau / $tp}]]}]
    set rf [expr {[format %.3g [expr {$filter / $tp}]]}]
    set ratio4 [expr {[dict get $m4 gm] / [dict get $b3 gm]}]
    set reference [expr {([dict get $m3 gm] - $ratio4 * [dict get $b2 gm]) / [dict get $b1 gm]}]

    # white series noise, unfiltered
    set white [expr {[dict get $m1 white] + [dict get $m3 white] + [dict get $m4 white]
        + $ratio4 ** 2 * ([dict get $b2 white] + [dict get $b3 white])}]
    set terms [dict create white [expr {$white / $gm1 ** 2 * [index 0.0 [list $r]] / $tp}]]

    # reference white noise through the filter
    dict set terms reference [expr {$reference ** 2 * [dict get $b1 white] / $gm1 ** 2
        * [index 0.0 [list $r $rf]] / $tp}]

    # flicker of each device
    set flicker 0.0
    foreach {device gain filtered} [list $m1 1.0 0 $m3 1.0 0 $m4 1.0 0 $b2 $ratio4 0 $b3 $ratio4 0 \
                                        $b1 $reference 1] {
        set poles [expr {$filtered ? [list $r $rf] : [list $r]}]
        set alpha [dict get $device alpha]
        set density [expr {$gain ** 2 * [dict get $device flicker] / $gm1 ** 2}]
        set flicker [expr {$flicker + $density * (2.0 * acos(-1.0) * $tp) ** ($alpha - 1.0)
            * 2.0 * acos(-1.0) * [index $alpha $poles]}]
    }
    dict set terms flicker $flicker

    # parallel noise of the reset current
    set parallelIndex [expr {[iss::enc::weighting 2.0 $r] / (2.0 * acos(-1.0) * [iss::enc::peak $r] ** 2)}]
    set parallelTerm [expr {2.0 * $charge * $parallel * $parallelIndex * $tp}]

    set result {}
    set sum 0.0
    dict for {name value} $terms {
        set e [expr {$total * sqrt($value) / $charge}]
        dict set result $name $e
        set sum [expr {$sum + $e * $e}]
    }
    dict set result parallel [expr {sqrt($parallelTerm) / $charge}]
    set sum [expr {$sum + $parallelTerm / $charge ** 2}]
    dict set result enc [expr {sqrt($sum)}]
    return $result
}

# Noise index of a spectrum 1/f^alpha, with x = omega tau_s, behind the
# CR-RC and real poles at each ratio of the shaping time, over 2 pi and
# the squared peak of the signal, which sees the first pole only
proc iss::csa::index {alpha poles} {
    variable indices
    set key $alpha,$poles
    if {[info exists indices($key)]} {return $indices($key)}
    set step $iss::enc::step
    set span $iss::enc::span
    set squares [lmap pole $poles {expr {$pole * $pole}}]
    set sum 0.0
    set count [expr {round(2.0 * $span / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {exp(-$span + $i * $step)}]
        set x2 [expr {$x * $x}]
        set term [expr {pow($x, 3.0 - $alpha) / (1.0 + $x2) ** 2}]
        foreach square $squares {
            set term [expr {$term / (1.0 + $square * $x2)}]
        }
        set sum [expr {$sum + $term}]
    }
    set peak [iss::enc::peak [lindex $poles 0]]
    return [set indices($key) [expr {$sum * $step / (2.0 * acos(-1.0) * $peak ** 2)}]]
}

# Sigma of the baseline: M1's threshold and the input current's error
# through gm1, from the kit's Pelgrom coefficients
proc iss::csa::baseline_sigma {devices sizes} {
    dict with devices {}
    set pelgrom [pelgrom]
    set an [expr {[dict get $pelgrom nfet] * 1.0}]
    set ap [expr {[dict get $pelgrom pfet] * 1.0}]
    set area {{w l {m 1}} {expr {$w * $l * $m}}}
    set s1 [expr {$ap / sqrt([apply $area [dict get $sizes M1_W] [dict get $sizes M1_L]])}]
    set s3 [expr {$an / sqrt([apply $area [dict get $sizes M3_W] [dict get $sizes M3_L] [dict get $sizes M3_M]])}]
    set sb1 [expr {$an / sqrt([apply $area [dict get $sizes MB1_W] [dict get $sizes MB1_L]])}]
    set sb2 [expr {$an / sqrt([apply $area [dict get $sizes MB2_W] [dict get $sizes MB2_L]])}]
    set sb3 [expr {$ap / sqrt([apply $area [dict get $sizes MB3_W] [dict get $sizes MB3_L]])}]
    set s4 [expr {$ap / sqrt([apply $area [dict get $sizes M4_W] [dict get $sizes M4_L] [dict get $sizes M4_M]])}]
    set ratio4 [expr {[dict get $m4 gm] / [dict get $b3 gm]}]
    set g3 [dict get $m3 gm]
    set g4 [dict get $m4 gm]
    set current [expr {sqrt(($g3 * $s3) ** 2
        + (($g3 - $ratio4 * [dict get $b2 gm]) * $sb1) ** 2
        + ($ratio4 * [dict get $b2 gm] * $sb2) ** 2
        + ($g4 * $sb3) ** 2 + ($g4 * $s4) ** 2)}]
    return [expr {sqrt($s1 ** 2 + ($current / [dict get $m1 gm]) ** 2)}]
}
