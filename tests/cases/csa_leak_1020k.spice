* Ideal CSA stand-in, Cf = 20 fF, with a reset resistance of 1020k
* Leakage into in flows through the reset resistance, so the output
* baseline moves by ileak times 1020k.
.subckt csa in out ibias vdd vss
Rbias ibias vss 100k
Vref ref vss 1.0
Eamp out vss ref in 1e4
Cf in out 20f
Rf in out 1020k
.ends csa
