* Ideal CSA stand-in, Cf = 20 fF, with one 10 ns pole before a buffered output
.subckt csa in out ibias vdd vss
Rbias ibias vss 100k
Vref ref vss 1.0
Eamp core vss ref in 1e4
Cf in core 20f
Rf in core 1g

* tau = 10k * 1p = 10 ns; the buffer keeps the bench load off the pole
Rpole core pole 10k
Cpole pole vss 1p
Ebuf out vss pole vss 1
.ends csa
