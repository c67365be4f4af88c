* Ideal CSA stand-in whose reference returns through a fully-on nfet_g5v0d10v5
.subckt csa in out ibias vdd vss
Rbias ibias vss 100k noisy=0
Vref ref swn 1.0

* gate on vdd and no current: the switch sits at vgs = vdd, vds = 0
Xsw swn vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Eamp out vss ref in 1e4
Cf in out 20f
Rf in out 1g
.ends csa
