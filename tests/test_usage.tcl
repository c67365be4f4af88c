# README usage tests

set usageLines {
    {iss characterise -dev pfet_g5v0d10v5 -L {0.5 1 2 4} -corners {tt ss ff}}
    {iss fit ekv -dev pfet_g5v0d10v5}
    {iss enc -cd 100f -tp 50n -id 8u -L 1 -W {5 10 20 40}}
    {iss size csa -cd 100f -tp 50n -spec specs/csa.yaml -minimise area}
    {iss check csa}
}

# Run one line through bash in a scratch folder, with bin/ on the PATH
proc usage_run {folder line} {
    puts "  bash -c '$line'"
    set path [file join $::root bin]:$::env(PATH)
    cd $folder
    try {
        return [run_command env PATH=$path bash -c $line]
    } finally {
        cd $::root
    }
}

case readme_usage_runs_as_typed {
    global usageLines
    set readme [split [read_text README.md] \n]
    foreach line $usageLines {
        expect {"    $line" in $readme} "README has no line '    $line'"
    }

    set folder [file normalize build/tests/usage]
    file delete -force $folder
    file mkdir $folder
    foreach line [lrange $usageLines 0 2] {
        set run [usage_run $folder $line]
        puts [join [lrange [split [dict get $run output] \n] 0 5] \n]
        expect {[dict get $run status] == 0} "'$line' failed: [dict get $run output]"
    }

    # the iss enc line ran last
    set rows [enc_rows [dict get $run output]]
    foreach corner {tt ss ff} {
        set table [iss::table::read [file join $folder build tables pfet_g5v0d10v5 ${corner}_27.csv]]
        expect {[iss::table::lengths $table] eq {0.5 1 2 4}} "lengths [iss::table::lengths $table] at $corner"
    }
    expect {[lmap row $rows {dict get $row w_um}] eq {5.00 10.00 20.00 40.00}} "widths of iss enc: [lmap row $rows {dict get $row w_um}]"

    # the size line is the committed command at the default count and
    # rounds, whose search size_reproduces_params runs
    set committed [size_written_command]
    set typed [concat [lrange [lindex $usageLines 3] 3 end] -evals $iss::size::evalsDefault \
        -rounds $iss::size::roundsDefault -extract $iss::size::extractDefault]
    puts "    params.tcl was written by: iss size csa $committed"
    expect {$committed eq $typed} "README's size line is not the command of params.tcl ($committed)"

    # the check line runs in the project, here on one row and without the benches
    set line "[lindex $usageLines 4] -rows supply_current -agree no"
    set run [usage_run $::root $line]
    puts [join [lrange [split [dict get $run output] \n] 0 5] \n]
    expect {[dict get $run status] == 0} "'$line' failed: [dict get $run output]"
    expect {[regexp -line {^supply_current\s+[0-9.]+\s+\w+\s+at most 10\s+uA\s+pass$} [dict get $run output]]} "'$line' printed no verdict of supply_current"
}

case list_options_in_every_form {
    # as one Tcl word, and as a shell splits a brace list
    foreach {arguments expected} {
        {-L {0.5 1 2}} {-L {0.5 1 2}}
        {-L \{0.5 1 2\}} {-L {0.5 1 2}}
        {-L \{0.5\} -W 3} {-L 0.5 -W 3}
        {-L 1 -sink \{10 4 5u\}} {-L 1 -sink {10 4 5u}}
    } {
        set grouped [iss::regroup $arguments]
        puts "    [list $arguments] -> [list $grouped]"
        expect {$grouped eq $expected} "[list $arguments] regrouped to [list $grouped], expected [list $expected]"
    }
    expect_error "unclosed brace" {iss::regroup {-L \{0.5 1 2}} "*unclosed brace*"

    # every command reads a shell-split list
    foreach {arguments pattern} {
        {characterise -dev nokit -L \{0.5 1\} -corners tt} {unknown device 'nokit'}
        {fit ekv -dev \{pfet_g5v0d10v5\} -tables \{none\}} {no tables of pfet_g5v0d10v5}
        {plot tables -dev \{pfet_g5v0d10v5\} -tables \{none\}} {no table at none}
        {enc -cd 100f -tp 50n -id 4u -L 1 -W \{5 10\} -fits \{none\}} {no fit at none}
    } {
        expect_failure [iss_run $arguments] $pattern
    }
}
