# Derived CSA sizes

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
# unequal widths is only approximate. M4 is therefore built from units of
# MB3, whose single 2 um device carried a fifth less than twice MB3's current.
set MB1_WL [expr {$MB1_W / $MB1_L}]
set I3 [expr {$IREF * $M3_M * ($M3_W / $M3_L) / $MB1_WL}]
set IB2 [expr {$IREF * ($MB2_W / $MB2_L) / $MB1_WL}]
set I4 [expr {$IB2 * $M4_M * ($M4_W / $M4_L) / ($MB3_W / $MB3_L)}]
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

# MIM stacked on each MC unit, within its gate
# It stays 0.28 um inside each end of the gate length, so that the MIMs of
# two units that share a contact keep 0.84 um apart, and 0.05 um inside the
# edges of the diffusion. MCM_W runs along the gate length, as Magic
# extracts it.
set MCM_W [expr {round(100.0 * ($MC_L - 0.56)) / 100.0}]
set MCM_L [expr {round(100.0 * ($MC_W - 0.10)) / 100.0}]
