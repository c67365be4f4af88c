# Width of CF's top plate contact at every side on the 5 nm grid
#
# Usage, from the project root:
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/mim_contact_grid.tcl < /dev/null
# Draws the kit's MIM cell as design/csa/layout.tcl does, at every side from
# 2 um to 7 um in 5 nm steps, and prints each side whose top plate contact
# is narrower than the 0.32 um that one cut needs. The last line gives the
# count of such sides.

set narrow {}
for {set k 400} {$k <= 1400} {incr k} {
    set side [format %.3f [expr {$k * 0.005}]]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side ccov +1]
    load $cell
    select top cell
    set cellbox [box values]
    select clear
    box values {*}$cellbox
    select area mimcc
    lassign [select bbox] x0 y0 x1 y1
    # check the width in internal units of 5 nm
    if {$x1 - $x0 < 64} {
        lappend narrow $side
        puts "mim_contact_grid: side $side um, contact [expr {($x1 - $x0) * 0.005}] um"
    }
    if {$k % 100 == 0} {puts "mim_contact_grid: side $side um done"}
}
puts "mim_contact_grid: [llength $narrow] of 1001 sides have a contact narrower than 0.32 um"
quit -noprompt
