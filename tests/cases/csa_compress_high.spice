* Ideal CSA stand-in, Cf = 20 fF, whose output compresses above a knee at 180 mV
* The step s of the ideal integrator reaches the output unchanged up to
* 180 mV and with a slope of 0.63 above it, so only the largest charge
* (200 mV) is compressed and lies furthest from the proportional line.
.subckt csa in out ibias vdd vss
Rbias ibias vss 100k
Vref ref vss 1.0
Eamp core vss ref in 1e4
Cf in core 20f
Rf in core 1g

* out = 1 V - min(s, 0.18 + 0.63 (s - 0.18)) with s = 1 V - v(core)
Bout out vss V = 1.0 - min(1.0 - v(core), 0.18 + 0.63 * (1.0 - v(core) - 0.18))
.ends csa
