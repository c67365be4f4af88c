* Ideal CSA stand-in, Cf = 25 fF
.subckt csa in out ibias vdd vss
Rbias ibias vss 100k
Vref ref vss 1.0
Eamp out vss ref in 1e4
Cf in out 25f
Rf in out 1g
.ends csa
