* Stand-in whose output does not move
.subckt csa in out ibias vdd vss
Rbias ibias vss 100k
Rin in vss 1meg
Vout out vss 1.25
.ends csa
