* Stand-in that draws 5 uA from vdd and holds out at 1.25 V
.subckt csa in out ibias vdd vss
Rbias ibias vss 100k
Rin in vss 1meg
Iload vdd vss 5u
Vout out vss 1.25
.ends csa
