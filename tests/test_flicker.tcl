# iss enc flicker term against a kit device deck

# Read the .param lines of a deck into a dict
proc deck_params {deck} {
    set values {}
    foreach line [split [read_text $deck] \n] {
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} continue
        foreach {-> name value} [regexp -all -inline {(\w+)=(\S+)} $assignments] {
            dict set values $name $value
        }
    }
    return $values
}

case flicker_term_against_one_nfet {
    set source [file join tests cases flicker_nfet.spice]
    set sizes [deck_params $source]
    set width [dict get $sizes width]
    set length [dict get $sizes length]
    set pad 100f
    set cd [iss::enc::number $pad -cd]
    set q 1.602176634e-19
    puts "  [file tail $source]: W = $width um, L = $length um, I_D = [dict get $sizes current],\
        T_p = [dict get $sizes tp], C_D = $pad"

    # predict the terms with the device's own noise only
    set output [enc_run [list -dev nfet_g5v0d10v5 -cd $pad -tp [dict get $sizes tp] \
        -id [dict get $sizes current] -L $length -W $width -excess 1 -ifb 0]]
    set predicted [lindex [enc_rows $output] 0]
    set white [dict get $predicted white]
    set flicker [dict get $predicted flicker]
    expect {$flicker >= 2 * $white} "1/f term $flicker e- is not twice the white term $white e- at this point"

    # run the deck in a folder with the kit's compatibility mode
    set folder [file normalize [file join build tests flicker]]
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\n"
    set deck [file join $folder [file tail $source]]
    file copy -force $source $deck
    set run [run_deck $deck {}]
    figure $run vgs
    figure $run id
    set gm [figure $run gm]
    set noise [figure $run noise_v2]
    set peak [figure $run peak]
    set peakTime [expr {[figure $run tpeak] - [iss::enc::number [dict get $sizes tstart] tstart]}]

    # take C_G from the operating point, adding the model's overlaps over W
    expect {[regexp {cgso\s+(\S+)} [dict get $run output] -> cgso]
        && [regexp {cgdo\s+(\S+)} [dict get $run output] -> cgdo]} "no overlap capacitance in the deck's output"
    set cg [expr {[figure $run cgg] + ($cgso + $cgdo) * $width * 1e-6}]
    set total [expr {$cd + $cg}]

    # compare the shaped step with gm from the operating point
    set step [iss::enc::number [dict get $sizes step] step]
    set perVolt [expr {$peak / $step}]
    puts [format "    shaped peak %.4g V/V at %.3g us after the step, gm x 1 Meg / e is %.4g V/V" \
        $perVolt [expr {$peakTime * 1e6}] [expr {$gm * 1e6 / exp(1)}]]

    # split the deck's total by the device's own noise sources
    set shares {}
    foreach line [split [dict get $run output] \n] {
        if {[regexp {^onoise_total\.m\.xm\.\S+\.(\S+)\s*=\s*(\S+)\s*$} $line -> kind value]} {
            dict set shares $kind $value
        }
    }
    set deckEnc [expr {$total * sqrt($noise) / $perVolt / $q}]
    expect {$deckEnc > $white} "the deck's total $deckEnc e- is under the white term $white e- of iss"
    set deckFlicker [expr {sqrt($deckEnc ** 2 - $white ** 2)}]
    if {[dict exists $shares 1overf]} {
        puts [format "    deck's own split: 1/f %.2f e-, rest %.2f e-" \
            [expr {$total * sqrt([dict get $shares 1overf]) / $perVolt / $q}] \
            [expr {$total * sqrt($noise - [dict get $shares 1overf]) / $perVolt / $q}]]
    }
    puts [format "    C_G %.2f fF from iss, %.2f fF from the deck" [dict get $predicted cg] [expr {$cg * 1e15}]]
    puts [format "    total: iss %.2f e-, deck %.2f e-; white from iss %.2f e-" \
        [dict get $predicted enc] $deckEnc $white]
    expect_within "1/f term of iss against the deck" $flicker $deckFlicker 0.10
}
