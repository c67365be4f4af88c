# iss plot

namespace eval iss::plot {}

proc iss::plot::command {arguments} {
    set arguments [lassign $arguments what]
    if {$what ne "tables"} {
        iss::fail "unknown plot '$what' (known: tables)"
    }
    set options [iss::options $arguments {
        -dev {} -corner tt -temp 27 -tables build/tables -out build/plots
    }]
    set device [iss::kit::device [dict get $options -dev]]
    set name [iss::kit::corner [dict get $options -corner]]_[dict get $options -temp]
    set file [file join [dict get $options -tables] $device $name.csv]
    tables [iss::table::read $file] [file join [dict get $options -out] ${device}_$name]
}

# Plot gm/ID against ID/W and Cgg/W against gm/ID, one curve per length.
# Points below the characterisation noise floor are left out, because
# leakage bends gm/ID there and folds the Cgg curve back on itself.
proc iss::plot::tables {table prefix} {
    if {[auto_execok gnuplot] eq ""} {
        iss::fail "gnuplot is not on the PATH"
    }
    set header [dict get $table header]
    set title "[dict get $header device] [dict get $header corner] [dict get $header temp_c] C"
    file mkdir [file dirname $prefix]

    # one data block per length
    set data $prefix.dat
    set channel [open $data w]
    set lengths [iss::table::lengths $table]
    set density [iss::table::index id_per_w]
    set efficiency [iss::table::index gm_over_id]
    set capacitance [iss::table::index cgg_per_w]
    foreach length $lengths {
        puts $channel "# L = $length um"
        foreach row [iss::table::rows_at $table $length] {
            if {[lindex $row $density] < $iss::characterise::noiseFloor} continue
            puts $channel "[lindex $row $density] [lindex $row $efficiency] [expr {[lindex $row $capacitance] * 1e15}]"
        }
        puts $channel "\n"
    }
    close $channel

    set curves1 {}
    set curves2 {}
    set index 0
    foreach length $lengths {
        lappend curves1 "'$data' index $index using 1:2 with lines title 'L = $length um'"
        lappend curves2 "'$data' index $index using 2:3 with lines title 'L = $length um'"
        incr index
    }
    set script [join [list \
        "set terminal pngcairo size 800,600 noenhanced" \
        "set grid" \
        "set key outside right" \
        "set output '$prefix\_gm_over_id.png'" \
        "set title '$title: gm/ID against ID/W'" \
        "set logscale x" \
        "set format x '%.0e'" \
        "set xlabel 'ID/W (A/um)'" \
        "set ylabel 'gm/ID (1/V)'" \
        "plot [join $curves1 {, }]" \
        "set output '$prefix\_cgg.png'" \
        "set title '$title: Cgg/W against gm/ID'" \
        "unset logscale x" \
        "set format x '%g'" \
        "set xlabel 'gm/ID (1/V)'" \
        "set ylabel 'Cgg/W (fF/um)'" \
        "plot [join $curves2 {, }]" \
        "unset output"] \n]
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        iss::fail "gnuplot failed: $message"
    }
    file delete $data
    foreach suffix {_gm_over_id.png _cgg.png} {
        if {![file size $prefix$suffix]} {
            iss::fail "gnuplot wrote no $prefix$suffix"
        }
        puts "  wrote $prefix$suffix"
    }
}
