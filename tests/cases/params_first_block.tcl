# CSA sizes of the first, hand-sized block
#
# A copy of design/csa/params.tcl as the first block was signed off, with M4
# a single 2/4 um device, kept so that the area tests can repeat the review
# figures after the sizer has rewritten params.tcl.
#
# Widths and lengths are in um, currents in uA. The schematic, the layout
# script and the sizing tool all read this file, and no size is kept anywhere
# else. A kit device with m > 1 is drawn as m separate devices.

# reference current into ibias
set IREF 1.0

# input device
set M1_W 20.0
set M1_L 1.0
set M1_NF 8

# fold cascode
set M2_W 8.0
set M2_L 0.5
set M2_NF 2

# fold current sink, in units of the reference diode
set M3_W 2.0
set M3_L 4.0
set M3_M 5

# output current source and its cascode
set M4_W 2.0
set M4_L 4.0
set M4_M 1
set M5_W 2.0
set M5_L 1.0

# reference diode and the PMOS reference branch
set MB1_W 2.0
set MB1_L 4.0
set MB2_W 1.0
set MB3_W 1.0
set MB3_L 4.0

# decoupling MOS capacitor on ibias
set MC_W 10.0
set MC_L 20.0
set MC_M 2
set MC_PLACE row ;# row: rows of its own, fill: the leftover of the rows
set MC_MIM no

# cascode bias generators
set MB4_W 1.0
set MB4_L 4.0
set MB5_W 0.5
set MB5_L 8.0
set MB6_W 1.0
set MB7_W 0.5
set MB7_L 8.0

# feedback reset
set MF_W 1.0
set MF_L 2.0

# feedback capacitor, a square MIM
# The side is re-centred between the gain limits at the cap corners with the
# 0.53 fF of in-to-out coupling that the extraction of the 3.04 um side gave.
set CF_SIDE 3.00

# floor plan of the first block: one row for each group of devices
set FP_WIDTH 40
set FP_FOLD no
set FP_ORDER flow

# replica divider units (10 in series or 10 in parallel per stage)
set DN1_W 2.0
set DP_W 1.0
set DP_L 2.0
set DN_W 1.0
set DN_L 2.0

# ---- derived sizes below; fault patches add their overrides on the line after this one ----

# mirrors on ibias take the reference length
# M3_L is a size of its own, kept equal to MB1_L by the sizer, because each
# unit of M3 is a copy of the reference diode.
set MB2_L $MB1_L
set MB6_L $MB1_L
set DN1_L $MB1_L

# replica of the feedback reset
set MFR_W $MF_W
set MFR_L $MF_L

# replica of M1, scaled by one ratio in width and current
# MIR is one finger of M1, so both sit in the same model bin and the
# replica copies the level of `in` to within a few mV.
set MIR_RATIO $M1_NF
set MIR_L $M1_L
set MIR_W [expr {$M1_W / $MIR_RATIO}]

# branch currents from the W/L ratios
# The kit's current per um changes with width below a few um, so a ratio of
# unequal widths is only approximate. At tt, M4 (2 um) carries about a fifth
# less than twice the current of MB3 (1 um) at the same gate voltage.
set MB1_WL [expr {$MB1_W / $MB1_L}]
set I3 [expr {$IREF * $M3_M * ($M3_W / $M3_L) / $MB1_WL}]
set IB2 [expr {$IREF * ($MB2_W / $MB2_L) / $MB1_WL}]
set I4 [expr {$IB2 * ($M4_W / $M4_L) / ($MB3_W / $MB3_L)}]
set IB4 [expr {$IB2 * ($MB4_W / $MB4_L) / ($MB3_W / $MB3_L)}]
set IB6 [expr {$IREF * ($MB6_W / $MB6_L) / $MB1_WL}]
set I1 [expr {$I3 - $I4}]
set IMIR [expr {$I1 / $MIR_RATIO}]

# sink of the replica branch, sized to carry IMIR
# A current that would need a width under the kit's least of 0.42 um keeps
# 0.42 um and takes a longer L of the same W/L.
set MB8_L $MB1_L
set MB8_W [expr {$MB8_L * $MB1_WL * $IMIR / $IREF}]
if {$MB8_W < 0.42} {
    set MB8_L [expr {round(100.0 * $MB8_L * 0.42 / $MB8_W) / 100.0}]
    set MB8_W 0.42
}

# divider currents
# A chain of ten units in series is taken as one unit ten times longer, and
# MD2 is ten units in parallel. The ten is fixed by the schematic. Body effect
# in the upper units, whose bulk stays on vss, makes the MD1 chain carry about
# a fifth less than this at tt.
set DIVIDER_UNITS 10
set ID1 [expr {$IREF * ($DN1_W / ($DIVIDER_UNITS * $DN1_L)) / $MB1_WL}]
set ID3 [expr {$ID1 * ($DP_W / ($DIVIDER_UNITS * $DP_L)) / ($DIVIDER_UNITS * $DP_W / $DP_L)}]
set ID5 [expr {$ID3 * ($DN_W / ($DIVIDER_UNITS * $DN_L)) / ($DN_W / $DN_L)}]

# supply current
# ID5 flows from vdd through MIR and MFR into the MD5 chain, beside IMIR.
set IDD [expr {$IREF + $I1 + $I4 + $IB2 + $IB4 + $IB6 + $IMIR + $ID5 + $ID1 + $ID3}]
