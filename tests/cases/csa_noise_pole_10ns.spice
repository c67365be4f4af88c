* Ideal CSA stand-in with the white input noise of 513k and a closed-loop pole of 10 ns, Cf = 20 fF
.subckt csa in out ibias vdd vss
Rbias ibias vss 100k noisy=0
Vref ref0 vss 1.0

* no current flows in Rn, so its 4kT Rn is the only noise
Rn ref0 ref 513k

* Open-loop gain of 1e4 with one pole of Rp Cp. With the bench's 100 fF
* sensor the feedback factor is 20/120, so the loop closes at
* Rp Cp / (1 + 1e4 / 6) = 10 ns.
Eamp a vss ref in 1e4
Rp a b 16.6767k noisy=0
Cp b vss 1n
Ebuf out vss b vss 1
Cf in out 20f
Rf in out 1g noisy=0
.ends csa
