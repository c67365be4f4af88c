v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -20 -60 -20 {}
L 4 60 0 80 0 {}
L 4 -80 40 -60 40 {}
L 4 0 -60 0 -30 {}
L 4 0 30 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {in} -55 -27.5 0 0 0.2 0.2 {}
T {out} 35 -7.5 0 0 0.2 0.2 {}
T {ibias} -55 32.5 0 0 0.2 0.2 {}
T {vdd} 5 -45 0 0 0.2 0.2 {}
T {vss} 5 32.5 0 0 0.2 0.2 {}
T {@symname} -30 -7.5 0 0 0.25 0.25 {}
T {@name} -60 -80 0 0 0.25 0.25 {}
