* Ideal CSA stand-in, Cf = 20 fF, with one 1 us pole before a buffered output
* The output is still rising when the bench's transient ends, so its step
* has not settled.
.subckt csa in out ibias vdd vss
Rbias ibias vss 100k
Vref ref vss 1.0
Eamp core vss ref in 1e4
Cf in core 20f
Rf in core 1g

* tau = 1meg * 1p = 1 us; the buffer keeps the bench load off the pole
Rpole core pole 1meg
Cpole pole vss 1p
Ebuf out vss pole vss 1
.ends csa
