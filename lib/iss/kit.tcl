# Kit models

namespace eval iss::kit {
    variable devices {
        nfet_g5v0d10v5 {model sky130_fd_pr__nfet_g5v0d10v5 polarity n}
        pfet_g5v0d10v5 {model sky130_fd_pr__pfet_g5v0d10v5 polarity p}
    }
    variable corners {tt ss ff sf fs}

    # model bins of the thick-oxide devices, in um
    variable lengthMin 0.5
    variable lengthMax 20.0
    variable widthMin 0.42

    variable supply 3.3
}

# Return the short name of a device given by its short or full kit name
proc iss::kit::device {name} {
    variable devices
    set short [regsub {^sky130_fd_pr__} $name {}]
    if {![dict exists $devices $short]} {
        iss::fail "unknown device '$name' (known: [join [dict keys $devices] {, }])"
    }
    return $short
}

proc iss::kit::model {device} {
    variable devices
    return [dict get $devices [device $device] model]
}

proc iss::kit::polarity {device} {
    variable devices
    return [dict get $devices [device $device] polarity]
}

# Set PDK_ROOT and PDK to the machine's kit where the caller left them unset
proc iss::kit::environment {} {
    foreach {name value} {PDK_ROOT /opt/pdk PDK sky130A} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            set ::env($name) $value
        }
    }
}

# Return the combined model library of the kit
proc iss::kit::library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        iss::fail "PDK_ROOT is not set"
    }
    set pdk sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        set pdk $::env(PDK)
    }
    set library [file join $::env(PDK_ROOT) $pdk libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        iss::fail "no model library at $library (check PDK_ROOT and PDK)"
    }
    return $library
}

proc iss::kit::corner {name} {
    variable corners
    if {$name ni $corners} {
        iss::fail "unknown corner '$name' (known: [join $corners {, }])"
    }
    return $name
}

# Check a gate length in um against the model bins
proc iss::kit::length {value} {
    variable lengthMin
    variable lengthMax
    if {![string is double -strict $value]} {
        iss::fail "length '$value' is not a number"
    }
    if {$value < $lengthMin || $value > $lengthMax} {
        iss::fail "length $value um is outside the model bins ($lengthMin um to $lengthMax um)"
    }
    return $value
}

proc iss::kit::temperature {value} {
    if {![string is double -strict $value] || $value < -55 || $value > 150} {
        iss::fail "temperature '$value' is not a number of degrees C in -55 to 150"
    }
    return $value
}

# Return {ca dw} of the MIM capacitor at a cap corner: C = ca (w + dw)(l + dw)
# with ca in F/um^2, w and l in um and dw in m
proc iss::kit::mim {cap} {
    set names {nominal nom nom nom high high low low}
    if {![dict exists $names $cap]} {
        iss::fail "unknown cap corner '$cap' (known: nominal, high, low)"
    }
    set file [file join [file dirname [library]] continuous parameters_cap_[dict get $names $cap].spice]
    if {![file readable $file]} {
        iss::fail "no MIM parameters at $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set values {}
    foreach name {ca dw} {
        if {![regexp "sw_cap_mim_$name = \\{(\[-+0-9.e\]+)\\+corner_factor\\*(\[-+0-9.e\]+)\\}" \
                $text -> nominal shift]} {
            iss::fail "no sw_cap_mim_$name in $file"
        }
        lappend values [expr {$nominal + $shift}]
    }
    return $values
}
