v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Charge pulse into the input of csa: return of the output to its baseline through MF} 0 -720 0 0 0.4 0.4 {}
T {The output decays at the replica current of MF, a time constant of several us. Sensor leakage ileak flows into in too.} 0 -670 0 0 0.3 0.3 {}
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
C {isource.sym} 1100 -300 2 1 {name=Iq value="pulse(0 \{qin / tq\} \{tpulse\} 10p 10p \{tq - 10p\} 1)"}
C {gnd.sym} 1100 -270 0 0 {name=l14 lab=0}
C {lab_pin.sym} 1100 -330 0 1 {name=l15 sig_type=std_logic lab=q}
C {isource.sym} 1280 -300 2 1 {name=Ileak value=\{ileak\}}
C {gnd.sym} 1280 -270 0 0 {name=l18 lab=0}
C {lab_pin.sym} 1280 -330 0 1 {name=l19 sig_type=std_logic lab=in}
C {ammeter.sym} 1440 -300 0 0 {name=Vq savecurrent=false}
C {lab_pin.sym} 1440 -330 0 1 {name=l16 sig_type=std_logic lab=q}
C {lab_pin.sym} 1440 -270 0 1 {name=l17 sig_type=std_logic lab=in}
C {code_shown.sym} 1600 -720 0 0 {name=defaults only_toplevel=true value="
.param cd=100f ileak=0
"}
C {code_shown.sym} 1600 -600 0 0 {name=measure only_toplevel=true value="tcleval([read_data_nonewline [xschem get current_dirname]/measure/reset.spice])"}
