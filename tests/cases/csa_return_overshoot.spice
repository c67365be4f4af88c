* Ideal CSA stand-in, Cf = 20 fF and Rf = 100M, whose output subtracts half
* of its own step delayed by a 5 us pole, so it returns past its baseline
.subckt csa in out ibias vdd vss
Rbias ibias vss 100k
Vref ref vss 1.0
Eamp core vss ref in 1e4
Cf in core 20f
Rf in core 100meg

* lag = step of core through 5 us
Estep step vss core ref 1
Rlag step lag 5meg
Clag lag vss 1p

* out = core - lag / 2
Bout out vss v=v(core) - 0.5 * v(lag)
.ends csa
