* Ideal CSA stand-in, Cf = 20 fF, whose output compresses as s - 0.12 s^2
* The step s of the ideal integrator reaches the output as s (1 - 0.12 s),
* so the smallest charge lies furthest above the proportional line.
.subckt csa in out ibias vdd vss
Rbias ibias vss 100k
Vref ref vss 1.0
Eamp core vss ref in 1e4
Cf in core 20f
Rf in core 1g

* out = 1 V - (s - 0.12 s^2) with s = 1 V - v(core)
Bout out vss V = 1.0 - ((1.0 - v(core)) - 0.12 * (1.0 - v(core)) * (1.0 - v(core)))
.ends csa
