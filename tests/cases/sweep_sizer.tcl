# Stand-in for iss size csa in the sweep tests

set arguments [lrange $argv 2 end]
set options [dict create {*}$arguments]
set target [dict get $options -enc]
set pad [dict get $options -enc-at]
set work [dict get $options -work]
file mkdir $work

# keep the options for the tests to read
set channel [open [file join $work arguments.txt] w]
puts $channel $arguments
close $channel

puts "coarse grid: 20 points"

# no candidate below 50 e-, an internal error at 77 e-, no record at 88 e-
if {$target < 50} {
    puts "iss: no candidate meets the spec in 10 evaluations; the closest (M1_L=1) misses enc_$pad at ss_hot by 3.0% (52.1)"
    exit 1
}
if {$target == 77} {
    puts "iss: internal error: can't read \"area\": no such variable"
    exit 1
}
if {$target == 88} {
    exit 0
}

# The area falls as the target loosens, except at 150 e- at 100 fF,
# where it lies above the area at 120 e-. At 99 e- the pick misses its
# target.
set scale [expr {$pad eq "100f" ? 200000.0 : 500000.0}]
set area [expr {$scale / $target}]
if {$pad eq "100f" && $target == 150} {
    set area [expr {$scale / 120.0 + 500.0}]
}
set enc [expr {$target == 99 ? 1.05 * $target : 0.85 * $target}]

# worst ENC at ss_hot, listed second at 100 fF and first at 400 fF
set lines [list "# Predictions of iss size csa: stand-in" "count 10" \
    [format "point M1_L=1 M1_NF=%d CF_SIDE=3.00" [expr {int($target)}]] \
    [format "row area all %.1f 0.5" $area] \
    [format "row enc_100f tt %.2f 0.2" [expr {$pad eq "100f" ? 0.9 * $enc : 90.0}]] \
    [format "row enc_100f ss_hot %.2f 0.1" [expr {$pad eq "100f" ? $enc : 95.0}]]]
if {$pad eq "400f"} {
    lappend lines [format "row enc_400f ss_hot %.2f 0.1" $enc] [format "row enc_400f tt %.2f 0.2" [expr {0.9 * $enc}]]
}
set channel [open [file join $work pick.txt] w]
puts $channel [join $lines \n]
close $channel
puts "wrote [dict get $options -out]"
