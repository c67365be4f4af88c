# CSA sizes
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
set M5_W 2.0
set M5_L 1.0

# reference diode and the PMOS reference branch
set MB1_W 2.0
set MB1_L 4.0
set MB2_W 1.0
set MB2_L 4.0
set MB3_W 1.0
set MB3_L 4.0

# decoupling MOS capacitor on ibias
set MC_W 10.0
set MC_L 20.0
set MC_M 2

# cascode bias generators
set MB4_W 1.0
set MB4_L 4.0
set MB5_W 0.5
set MB5_L 8.0
set MB6_W 1.0
set MB6_L 4.0
set MB7_W 0.5
set MB7_L 8.0

# feedback reset and its replica
set MF_W 1.0
set MF_L 2.0
set MFR_W $MF_W
set MFR_L $MF_L

# feedback capacitor, a square MIM
# The side is re-centred between the gain limits at the cap corners with the
# 0.53 fF of in-to-out coupling that the extraction of the 3.04 um side gave.
set CF_SIDE 3.00

# replica divider units (10 in series or 10 in parallel per stage)
set DN1_W 2.0
set DN1_L 4.0
set DP_W 1.0
set DP_L 2.0
set DN_W 1.0
set DN_L 2.0

# replica of M1, scaled by one ratio in width and current
# MIR is one finger of M1, so both sit in the same model bin and the
# replica copies the level of `in` to within a few mV.
set MIR_RATIO $M1_NF
set MIR_L $M1_L
set MIR_W [expr {$M1_W / $MIR_RATIO}]

# branch currents that follow from the mirror ratios
set I3 [expr {$IREF * $M3_M * $M3_W / $MB1_W}]
set I4 [expr {$IREF * $MB2_W / $MB1_W * $M4_W / $MB3_W}]
set I1 [expr {$I3 - $I4}]
set IMIR [expr {$I1 / $MIR_RATIO}]

# sink of the replica branch, sized to carry IMIR
# It takes MB1's length. A current that would need a width under the kit's
# least of 0.42 um keeps 0.42 um and takes a longer L of the same W/L.
set MB8_L $MB1_L
set MB8_W [expr {$MB1_W * $IMIR / $IREF}]
if {$MB8_W < 0.42} {
    set MB8_L [expr {round(100.0 * $MB8_L * 0.42 / $MB8_W) / 100.0}]
    set MB8_W 0.42
}
