* Ideal CSA stand-in, Cf = 20 fF and no reset path
.subckt csa in out ibias vdd vss
Rbias ibias vss 100k
Vref ref vss 1.0
Eamp out vss ref in 1e4
Cf in out 20f
Rf in out 1e16
.ends csa
