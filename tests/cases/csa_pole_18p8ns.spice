* Ideal CSA stand-in, Cf = 20 fF, with one 18.8 ns pole before a buffered output
* With the 20 us decay of Rf Cf the step peaks a little below its final value,
* so its 10% to 90% rise is a little under ln(9) tau.
.subckt csa in out ibias vdd vss
Rbias ibias vss 100k
Vref ref vss 1.0
Eamp core vss ref in 1e4
Cf in core 20f
Rf in core 1g

* tau = 18800 ohm * 1p = 18.8 ns; the buffer keeps the bench load off the pole
Rpole core pole 18800
Cpole pole vss 1p
Ebuf out vss pole vss 1
.ends csa
