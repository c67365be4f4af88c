* Ideal CSA stand-in with the white input noise of 513k and no closed-loop pole, Cf = 20 fF
.subckt csa in out ibias vdd vss
Rbias ibias vss 100k noisy=0
Vref ref0 vss 1.0

* no current flows in Rn, so its 4kT Rn is the only noise
Rn ref0 ref 513k
Eamp out vss ref in 1e4
Cf in out 20f
Rf in out 1g noisy=0
.ends csa
