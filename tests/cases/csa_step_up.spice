* Ideal CSA stand-in, Cf = 20 fF, with an inverting output stage
.subckt csa in out ibias vdd vss
Rbias ibias vss 100k
Vref ref vss 1.0
Eamp core vss ref in 1e4
Cf in core 20f
Rf in core 1g

* out = 1 V + (ref - core), so out steps up
Vlevel level vss 1.0
Einv out level ref core 1
.ends csa
