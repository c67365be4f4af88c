v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Sensor leakage into the input of csa: shift of the output baseline from the operating point without it} 0 -720 0 0 0.4 0.4 {}
T {The leakage flows into in as the signal charge does, so out falls by about ileak times the resistance of the reset.} 0 -670 0 0 0.3 0.3 {}
N 400 -320 360 -320 {lab=in}
N 400 -260 360 -260 {lab=ibias}
N 480 -360 480 -400 {lab=vdd}
N 480 -240 480 -200 {lab=0}
N 560 -300 600 -300 {lab=out}
C {design/csa/csa.sym} 480 -300 0 0 {name=xdut}
C {lab_pin.sym} 360 -320 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 360 -260 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 -400 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {gnd.sym} 480 -200 0 0 {name=l4 lab=0}
C {lab_pin.sym} 600 -300 0 1 {name=l5 sig_type=std_logic lab=out}
C {vsource.sym} 40 -300 0 0 {name=Vsup value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 40 -330 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {gnd.sym} 40 -270 0 0 {name=l7 lab=0}
C {isource.sym} 200 -300 0 0 {name=Iref value=1u}
C {lab_pin.sym} 200 -330 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -270 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {capa.sym} 760 -300 0 0 {name=Cd value=\{cd\} m=1}
C {lab_pin.sym} 760 -330 0 1 {name=l10 sig_type=std_logic lab=in}
C {gnd.sym} 760 -270 0 0 {name=l11 lab=0}
C {capa.sym} 920 -300 0 0 {name=Cl value=50f m=1}
C {lab_pin.sym} 920 -330 0 1 {name=l12 sig_type=std_logic lab=out}
C {gnd.sym} 920 -270 0 0 {name=l13 lab=0}
C {isource.sym} 1100 -300 2 1 {name=Ileak value=\{ileak\}}
C {gnd.sym} 1100 -270 0 0 {name=l14 lab=0}
C {lab_pin.sym} 1100 -330 0 1 {name=l15 sig_type=std_logic lab=in}
C {code_shown.sym} 1600 -720 0 0 {name=defaults only_toplevel=true value="
.param cd=100f ileak=0
"}
C {code_shown.sym} 1600 -600 0 0 {name=measure only_toplevel=true value="tcleval([read_data_nonewline [xschem get current_dirname]/measure/leak.spice])"}
