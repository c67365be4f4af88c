v {xschem version=3.4.7 file_version=1.2
* Written by design/csa/csa_sch.tcl.
* Edit the script and run it again rather than this file.
}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} 40 -1100 0 0 {name=sizes only_toplevel=false place=header value="tcleval([source [xschem get current_dirname]/params.tcl; list]* sizes from params.tcl)"}
T {Sizes are read from params.tcl, next to this file, when the netlist is written.} 40 -1180 0 0 0.35 0.35 {}
P 4 5 0 -1000 280 -1000 280 -560 0 -560 0 -1000 {dash=5}
T {ports} 10 -990 0 0 0.5 0.5 {}
C {ipin.sym} 80 -900 0 0 {name=p1 lab=in}
C {opin.sym} 160 -820 0 0 {name=p2 lab=out}
C {ipin.sym} 80 -740 0 0 {name=p3 lab=ibias}
C {iopin.sym} 120 -660 0 0 {name=p4 lab=vdd}
C {iopin.sym} 120 -600 0 0 {name=p5 lab=vss}
P 4 5 320 -1000 1400 -1000 1400 -560 320 -560 320 -1000 {dash=5}
T {input and fold} 330 -990 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 -780 0 0 {name=M1 W="tcleval($M1_W)" L="tcleval($M1_L)" nf="tcleval($M1_NF)" model=pfet_g5v0d10v5 spiceprefix=X}
N 440 -780 400 -780 {}
C {lab_pin.sym} 400 -780 0 0 {name=l1 sig_type=std_logic lab=in}
N 480 -810 480 -840 {}
C {lab_pin.sym} 480 -840 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 480 -750 480 -720 {}
C {lab_pin.sym} 480 -720 0 1 {name=l3 sig_type=std_logic lab=x}
N 480 -780 520 -780 {}
C {lab_pin.sym} 520 -780 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -780 0 0 {name=M2 W="tcleval($M2_W)" L="tcleval($M2_L)" nf="tcleval($M2_NF)" model=nfet_g5v0d10v5 spiceprefix=X}
N 740 -780 700 -780 {}
C {lab_pin.sym} 700 -780 0 0 {name=l5 sig_type=std_logic lab=vcn}
N 780 -810 780 -840 {}
C {lab_pin.sym} 780 -840 0 1 {name=l6 sig_type=std_logic lab=out}
N 780 -750 780 -720 {}
C {lab_pin.sym} 780 -720 0 1 {name=l7 sig_type=std_logic lab=x}
N 780 -780 820 -780 {}
C {lab_pin.sym} 820 -780 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 -780 0 0 {name=M3 W="tcleval($M3_W)" L="tcleval($M3_L)" mult="tcleval($M3_M)" model=nfet_g5v0d10v5 spiceprefix=X}
N 1040 -780 1000 -780 {}
C {lab_pin.sym} 1000 -780 0 0 {name=l9 sig_type=std_logic lab=ibias}
N 1080 -810 1080 -840 {}
C {lab_pin.sym} 1080 -840 0 1 {name=l10 sig_type=std_logic lab=x}
N 1080 -750 1080 -720 {}
C {lab_pin.sym} 1080 -720 0 1 {name=l11 sig_type=std_logic lab=vss}
N 1080 -780 1120 -780 {}
C {lab_pin.sym} 1120 -780 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -780 0 0 {name=CF W="tcleval($CF_SIDE)" L="tcleval($CF_SIDE)" model=cap_mim_m3_1 spiceprefix=X}
N 1300 -810 1300 -840 {}
C {lab_pin.sym} 1300 -840 0 1 {name=l13 sig_type=std_logic lab=in}
N 1300 -750 1300 -720 {}
C {lab_pin.sym} 1300 -720 0 1 {name=l14 sig_type=std_logic lab=out}
P 4 5 1440 -1000 2080 -1000 2080 -560 1440 -560 1440 -1000 {dash=5}
T {output branch} 1450 -990 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 -780 0 0 {name=M4 W="tcleval($M4_W)" L="tcleval($M4_L)" mult="tcleval($M4_M)" model=pfet_g5v0d10v5 spiceprefix=X}
N 1560 -780 1520 -780 {}
C {lab_pin.sym} 1520 -780 0 0 {name=l15 sig_type=std_logic lab=vbp}
N 1600 -810 1600 -840 {}
C {lab_pin.sym} 1600 -840 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 1600 -750 1600 -720 {}
C {lab_pin.sym} 1600 -720 0 1 {name=l17 sig_type=std_logic lab=y}
N 1600 -780 1640 -780 {}
C {lab_pin.sym} 1640 -780 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 -780 0 0 {name=M5 W="tcleval($M5_W)" L="tcleval($M5_L)" model=pfet_g5v0d10v5 spiceprefix=X}
N 1860 -780 1820 -780 {}
C {lab_pin.sym} 1820 -780 0 0 {name=l19 sig_type=std_logic lab=vcp}
N 1900 -810 1900 -840 {}
C {lab_pin.sym} 1900 -840 0 1 {name=l20 sig_type=std_logic lab=y}
N 1900 -750 1900 -720 {}
C {lab_pin.sym} 1900 -720 0 1 {name=l21 sig_type=std_logic lab=out}
N 1900 -780 1940 -780 {}
C {lab_pin.sym} 1940 -780 0 1 {name=l22 sig_type=std_logic lab=vdd}
P 4 5 0 -500 2200 -500 2200 140 0 140 0 -500 {dash=5}
T {bias} 10 -490 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -280 0 0 {name=MB1 W="tcleval($MB1_W)" L="tcleval($MB1_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 120 -280 80 -280 {}
C {lab_pin.sym} 80 -280 0 0 {name=l23 sig_type=std_logic lab=ibias}
N 160 -310 160 -340 {}
C {lab_pin.sym} 160 -340 0 1 {name=l24 sig_type=std_logic lab=ibias}
N 160 -250 160 -220 {}
C {lab_pin.sym} 160 -220 0 1 {name=l25 sig_type=std_logic lab=vss}
N 160 -280 200 -280 {}
C {lab_pin.sym} 200 -280 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 -280 0 0 {name=MB2 W="tcleval($MB2_W)" L="tcleval($MB2_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 420 -280 380 -280 {}
C {lab_pin.sym} 380 -280 0 0 {name=l27 sig_type=std_logic lab=ibias}
N 460 -310 460 -340 {}
C {lab_pin.sym} 460 -340 0 1 {name=l28 sig_type=std_logic lab=vbp}
N 460 -250 460 -220 {}
C {lab_pin.sym} 460 -220 0 1 {name=l29 sig_type=std_logic lab=vss}
N 460 -280 500 -280 {}
C {lab_pin.sym} 500 -280 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -280 0 0 {name=MB3 W="tcleval($MB3_W)" L="tcleval($MB3_L)" model=pfet_g5v0d10v5 spiceprefix=X}
N 720 -280 680 -280 {}
C {lab_pin.sym} 680 -280 0 0 {name=l31 sig_type=std_logic lab=vbp}
N 760 -310 760 -340 {}
C {lab_pin.sym} 760 -340 0 1 {name=l32 sig_type=std_logic lab=vdd}
N 760 -250 760 -220 {}
C {lab_pin.sym} 760 -220 0 1 {name=l33 sig_type=std_logic lab=vbp}
N 760 -280 800 -280 {}
C {lab_pin.sym} 800 -280 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -280 0 0 {name=MB4 W="tcleval($MB4_W)" L="tcleval($MB4_L)" model=pfet_g5v0d10v5 spiceprefix=X}
N 1020 -280 980 -280 {}
C {lab_pin.sym} 980 -280 0 0 {name=l35 sig_type=std_logic lab=vbp}
N 1060 -310 1060 -340 {}
C {lab_pin.sym} 1060 -340 0 1 {name=l36 sig_type=std_logic lab=vdd}
N 1060 -250 1060 -220 {}
C {lab_pin.sym} 1060 -220 0 1 {name=l37 sig_type=std_logic lab=vcn}
N 1060 -280 1100 -280 {}
C {lab_pin.sym} 1100 -280 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 -280 0 0 {name=MB5 W="tcleval($MB5_W)" L="tcleval($MB5_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 1320 -280 1280 -280 {}
C {lab_pin.sym} 1280 -280 0 0 {name=l39 sig_type=std_logic lab=vcn}
N 1360 -310 1360 -340 {}
C {lab_pin.sym} 1360 -340 0 1 {name=l40 sig_type=std_logic lab=vcn}
N 1360 -250 1360 -220 {}
C {lab_pin.sym} 1360 -220 0 1 {name=l41 sig_type=std_logic lab=vss}
N 1360 -280 1400 -280 {}
C {lab_pin.sym} 1400 -280 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 -280 0 0 {name=MB6 W="tcleval($MB6_W)" L="tcleval($MB6_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 1620 -280 1580 -280 {}
C {lab_pin.sym} 1580 -280 0 0 {name=l43 sig_type=std_logic lab=ibias}
N 1660 -310 1660 -340 {}
C {lab_pin.sym} 1660 -340 0 1 {name=l44 sig_type=std_logic lab=vcp}
N 1660 -250 1660 -220 {}
C {lab_pin.sym} 1660 -220 0 1 {name=l45 sig_type=std_logic lab=vss}
N 1660 -280 1700 -280 {}
C {lab_pin.sym} 1700 -280 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1940 -280 0 0 {name=MB7 W="tcleval($MB7_W)" L="tcleval($MB7_L)" model=pfet_g5v0d10v5 spiceprefix=X}
N 1920 -280 1880 -280 {}
C {lab_pin.sym} 1880 -280 0 0 {name=l47 sig_type=std_logic lab=vcp}
N 1960 -310 1960 -340 {}
C {lab_pin.sym} 1960 -340 0 1 {name=l48 sig_type=std_logic lab=vdd}
N 1960 -250 1960 -220 {}
C {lab_pin.sym} 1960 -220 0 1 {name=l49 sig_type=std_logic lab=vcp}
N 1960 -280 2000 -280 {}
C {lab_pin.sym} 2000 -280 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 0 0 0 {name=MC W="tcleval($MC_W)" L="tcleval($MC_L)" mult="tcleval($MC_M)" spice_ignore="tcleval([expr !$MC_M])" model=nfet_g5v0d10v5 spiceprefix=X}
N 120 0 80 0 {}
C {lab_pin.sym} 80 0 0 0 {name=l51 sig_type=std_logic lab=ibias}
N 160 -30 160 -60 {}
C {lab_pin.sym} 160 -60 0 1 {name=l52 sig_type=std_logic lab=vss}
N 160 30 160 60 {}
C {lab_pin.sym} 160 60 0 1 {name=l53 sig_type=std_logic lab=vss}
N 160 0 200 0 {}
C {lab_pin.sym} 200 0 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 0 0 0 {name=CM W="tcleval($MCM_W)" L="tcleval($MCM_L)" MF="tcleval($MC_M)" model=cap_mim_m3_1 spiceprefix=X spice_ignore="tcleval([expr !$MC_M||![string equal $MC_MIM yes]])"}
N 440 -30 440 -60 {}
C {lab_pin.sym} 440 -60 0 1 {name=l55 sig_type=std_logic lab=vss}
N 440 30 440 60 {}
C {lab_pin.sym} 440 60 0 1 {name=l56 sig_type=std_logic lab=ibias}
P 4 5 2120 -1000 3360 -1000 3360 -560 2120 -560 2120 -1000 {dash=5}
T {replica and reset} 2130 -990 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2260 -780 0 0 {name=MIR W="tcleval($MIR_W)" L="tcleval($MIR_L)" model=pfet_g5v0d10v5 spiceprefix=X}
N 2240 -780 2200 -780 {}
C {lab_pin.sym} 2200 -780 0 0 {name=l57 sig_type=std_logic lab=vrep}
N 2280 -810 2280 -840 {}
C {lab_pin.sym} 2280 -840 0 1 {name=l58 sig_type=std_logic lab=vdd}
N 2280 -750 2280 -720 {}
C {lab_pin.sym} 2280 -720 0 1 {name=l59 sig_type=std_logic lab=vrep}
N 2280 -780 2320 -780 {}
C {lab_pin.sym} 2320 -780 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2560 -780 0 0 {name=MB8 W="tcleval($MB8_W)" L="tcleval($MB8_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 2540 -780 2500 -780 {}
C {lab_pin.sym} 2500 -780 0 0 {name=l61 sig_type=std_logic lab=ibias}
N 2580 -810 2580 -840 {}
C {lab_pin.sym} 2580 -840 0 1 {name=l62 sig_type=std_logic lab=vrep}
N 2580 -750 2580 -720 {}
C {lab_pin.sym} 2580 -720 0 1 {name=l63 sig_type=std_logic lab=vss}
N 2580 -780 2620 -780 {}
C {lab_pin.sym} 2620 -780 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 -780 0 0 {name=MFR W="tcleval($MFR_W)" L="tcleval($MFR_L)" model=pfet_g5v0d10v5 spiceprefix=X}
N 2840 -780 2800 -780 {}
C {lab_pin.sym} 2800 -780 0 0 {name=l65 sig_type=std_logic lab=vgf}
N 2880 -810 2880 -840 {}
C {lab_pin.sym} 2880 -840 0 1 {name=l66 sig_type=std_logic lab=vrep}
N 2880 -750 2880 -720 {}
C {lab_pin.sym} 2880 -720 0 1 {name=l67 sig_type=std_logic lab=vgf}
N 2880 -780 2920 -780 {}
C {lab_pin.sym} 2920 -780 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3160 -780 0 0 {name=MF W="tcleval($MF_W)" L="tcleval($MF_L)" model=pfet_g5v0d10v5 spiceprefix=X}
N 3140 -780 3100 -780 {}
C {lab_pin.sym} 3100 -780 0 0 {name=l69 sig_type=std_logic lab=vgf}
N 3180 -810 3180 -840 {}
C {lab_pin.sym} 3180 -840 0 1 {name=l70 sig_type=std_logic lab=in}
N 3180 -750 3180 -720 {}
C {lab_pin.sym} 3180 -720 0 1 {name=l71 sig_type=std_logic lab=out}
N 3180 -780 3220 -780 {}
C {lab_pin.sym} 3220 -780 0 1 {name=l72 sig_type=std_logic lab=vdd}
P 4 5 2240 -500 3360 -500 3360 740 2240 740 2240 -500 {dash=5}
T {divider} 2250 -490 0 0 0.5 0.5 {}
N 2380 -350 2380 -380 {}
C {lab_pin.sym} 2380 -380 0 1 {name=l73 sig_type=std_logic lab=vd1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 -320 0 0 {name=MD1A W="tcleval($DN1_W)" L="tcleval($DN1_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 2340 -320 2320 -320 {}
N 2380 -320 2410 -320 {}
N 2380 -290 2380 -270 {}
N 2380 -270 2380 -250 {}
C {lab_wire.sym} 2380 -270 0 0 {name=l74 sig_type=std_logic lab=d1a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 -220 0 0 {name=MD1B W="tcleval($DN1_W)" L="tcleval($DN1_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 2340 -220 2320 -220 {}
N 2380 -220 2410 -220 {}
N 2320 -320 2320 -220 {}
N 2410 -320 2410 -220 {}
N 2380 -190 2380 -170 {}
N 2380 -170 2380 -150 {}
C {lab_wire.sym} 2380 -170 0 0 {name=l75 sig_type=std_logic lab=d1b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 -120 0 0 {name=MD1C W="tcleval($DN1_W)" L="tcleval($DN1_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 2340 -120 2320 -120 {}
N 2380 -120 2410 -120 {}
N 2320 -220 2320 -120 {}
N 2410 -220 2410 -120 {}
N 2380 -90 2380 -70 {}
N 2380 -70 2380 -50 {}
C {lab_wire.sym} 2380 -70 0 0 {name=l76 sig_type=std_logic lab=d1c}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 -20 0 0 {name=MD1D W="tcleval($DN1_W)" L="tcleval($DN1_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 2340 -20 2320 -20 {}
N 2380 -20 2410 -20 {}
N 2320 -120 2320 -20 {}
N 2410 -120 2410 -20 {}
N 2380 10 2380 30 {}
N 2380 30 2380 50 {}
C {lab_wire.sym} 2380 30 0 0 {name=l77 sig_type=std_logic lab=d1d}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 80 0 0 {name=MD1E W="tcleval($DN1_W)" L="tcleval($DN1_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 2340 80 2320 80 {}
N 2380 80 2410 80 {}
N 2320 -20 2320 80 {}
N 2410 -20 2410 80 {}
N 2380 110 2380 130 {}
N 2380 130 2380 150 {}
C {lab_wire.sym} 2380 130 0 0 {name=l78 sig_type=std_logic lab=d1e}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 180 0 0 {name=MD1F W="tcleval($DN1_W)" L="tcleval($DN1_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 2340 180 2320 180 {}
N 2380 180 2410 180 {}
N 2320 80 2320 180 {}
N 2410 80 2410 180 {}
N 2380 210 2380 230 {}
N 2380 230 2380 250 {}
C {lab_wire.sym} 2380 230 0 0 {name=l79 sig_type=std_logic lab=d1f}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 280 0 0 {name=MD1G W="tcleval($DN1_W)" L="tcleval($DN1_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 2340 280 2320 280 {}
N 2380 280 2410 280 {}
N 2320 180 2320 280 {}
N 2410 180 2410 280 {}
N 2380 310 2380 330 {}
N 2380 330 2380 350 {}
C {lab_wire.sym} 2380 330 0 0 {name=l80 sig_type=std_logic lab=d1g}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 380 0 0 {name=MD1H W="tcleval($DN1_W)" L="tcleval($DN1_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 2340 380 2320 380 {}
N 2380 380 2410 380 {}
N 2320 280 2320 380 {}
N 2410 280 2410 380 {}
N 2380 410 2380 430 {}
N 2380 430 2380 450 {}
C {lab_wire.sym} 2380 430 0 0 {name=l81 sig_type=std_logic lab=d1h}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 480 0 0 {name=MD1I W="tcleval($DN1_W)" L="tcleval($DN1_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 2340 480 2320 480 {}
N 2380 480 2410 480 {}
N 2320 380 2320 480 {}
N 2410 380 2410 480 {}
N 2380 510 2380 530 {}
N 2380 530 2380 550 {}
C {lab_wire.sym} 2380 530 0 0 {name=l82 sig_type=std_logic lab=d1i}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 580 0 0 {name=MD1J W="tcleval($DN1_W)" L="tcleval($DN1_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 2340 580 2320 580 {}
N 2380 580 2410 580 {}
N 2320 480 2320 580 {}
N 2410 480 2410 580 {}
N 2380 610 2380 640 {}
C {lab_pin.sym} 2380 640 0 1 {name=l83 sig_type=std_logic lab=vss}
N 2320 -320 2300 -320 {}
C {lab_pin.sym} 2300 -320 0 0 {name=l84 sig_type=std_logic lab=ibias}
N 2410 -320 2430 -320 {}
C {lab_pin.sym} 2430 -320 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2640 -320 0 0 {name=MD2 W="tcleval($DP_W)" L="tcleval($DP_L)" mult=10 model=pfet_g5v0d10v5 spiceprefix=X}
N 2620 -320 2580 -320 {}
C {lab_pin.sym} 2580 -320 0 0 {name=l86 sig_type=std_logic lab=vd1}
N 2660 -350 2660 -380 {}
C {lab_pin.sym} 2660 -380 0 1 {name=l87 sig_type=std_logic lab=vdd}
N 2660 -290 2660 -260 {}
C {lab_pin.sym} 2660 -260 0 1 {name=l88 sig_type=std_logic lab=vd1}
N 2660 -320 2700 -320 {}
C {lab_pin.sym} 2700 -320 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2640 -80 0 0 {name=MD4 W="tcleval($DN_W)" L="tcleval($DN_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 2620 -80 2580 -80 {}
C {lab_pin.sym} 2580 -80 0 0 {name=l90 sig_type=std_logic lab=vd3}
N 2660 -110 2660 -140 {}
C {lab_pin.sym} 2660 -140 0 1 {name=l91 sig_type=std_logic lab=vd3}
N 2660 -50 2660 -20 {}
C {lab_pin.sym} 2660 -20 0 1 {name=l92 sig_type=std_logic lab=vss}
N 2660 -80 2700 -80 {}
C {lab_pin.sym} 2700 -80 0 1 {name=l93 sig_type=std_logic lab=vss}
N 2940 -350 2940 -380 {}
C {lab_pin.sym} 2940 -380 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2920 -320 0 0 {name=MD3A W="tcleval($DP_W)" L="tcleval($DP_L)" model=pfet_g5v0d10v5 spiceprefix=X}
N 2900 -320 2880 -320 {}
N 2940 -320 2970 -320 {}
N 2940 -290 2940 -270 {}
N 2940 -270 2940 -250 {}
C {lab_wire.sym} 2940 -270 0 0 {name=l95 sig_type=std_logic lab=d3a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2920 -220 0 0 {name=MD3B W="tcleval($DP_W)" L="tcleval($DP_L)" model=pfet_g5v0d10v5 spiceprefix=X}
N 2900 -220 2880 -220 {}
N 2940 -220 2970 -220 {}
N 2880 -320 2880 -220 {}
N 2970 -320 2970 -220 {}
N 2940 -190 2940 -170 {}
N 2940 -170 2940 -150 {}
C {lab_wire.sym} 2940 -170 0 0 {name=l96 sig_type=std_logic lab=d3b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2920 -120 0 0 {name=MD3C W="tcleval($DP_W)" L="tcleval($DP_L)" model=pfet_g5v0d10v5 spiceprefix=X}
N 2900 -120 2880 -120 {}
N 2940 -120 2970 -120 {}
N 2880 -220 2880 -120 {}
N 2970 -220 2970 -120 {}
N 2940 -90 2940 -70 {}
N 2940 -70 2940 -50 {}
C {lab_wire.sym} 2940 -70 0 0 {name=l97 sig_type=std_logic lab=d3c}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2920 -20 0 0 {name=MD3D W="tcleval($DP_W)" L="tcleval($DP_L)" model=pfet_g5v0d10v5 spiceprefix=X}
N 2900 -20 2880 -20 {}
N 2940 -20 2970 -20 {}
N 2880 -120 2880 -20 {}
N 2970 -120 2970 -20 {}
N 2940 10 2940 30 {}
N 2940 30 2940 50 {}
C {lab_wire.sym} 2940 30 0 0 {name=l98 sig_type=std_logic lab=d3d}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2920 80 0 0 {name=MD3E W="tcleval($DP_W)" L="tcleval($DP_L)" model=pfet_g5v0d10v5 spiceprefix=X}
N 2900 80 2880 80 {}
N 2940 80 2970 80 {}
N 2880 -20 2880 80 {}
N 2970 -20 2970 80 {}
N 2940 110 2940 130 {}
N 2940 130 2940 150 {}
C {lab_wire.sym} 2940 130 0 0 {name=l99 sig_type=std_logic lab=d3e}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2920 180 0 0 {name=MD3F W="tcleval($DP_W)" L="tcleval($DP_L)" model=pfet_g5v0d10v5 spiceprefix=X}
N 2900 180 2880 180 {}
N 2940 180 2970 180 {}
N 2880 80 2880 180 {}
N 2970 80 2970 180 {}
N 2940 210 2940 230 {}
N 2940 230 2940 250 {}
C {lab_wire.sym} 2940 230 0 0 {name=l100 sig_type=std_logic lab=d3f}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2920 280 0 0 {name=MD3G W="tcleval($DP_W)" L="tcleval($DP_L)" model=pfet_g5v0d10v5 spiceprefix=X}
N 2900 280 2880 280 {}
N 2940 280 2970 280 {}
N 2880 180 2880 280 {}
N 2970 180 2970 280 {}
N 2940 310 2940 330 {}
N 2940 330 2940 350 {}
C {lab_wire.sym} 2940 330 0 0 {name=l101 sig_type=std_logic lab=d3g}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2920 380 0 0 {name=MD3H W="tcleval($DP_W)" L="tcleval($DP_L)" model=pfet_g5v0d10v5 spiceprefix=X}
N 2900 380 2880 380 {}
N 2940 380 2970 380 {}
N 2880 280 2880 380 {}
N 2970 280 2970 380 {}
N 2940 410 2940 430 {}
N 2940 430 2940 450 {}
C {lab_wire.sym} 2940 430 0 0 {name=l102 sig_type=std_logic lab=d3h}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2920 480 0 0 {name=MD3I W="tcleval($DP_W)" L="tcleval($DP_L)" model=pfet_g5v0d10v5 spiceprefix=X}
N 2900 480 2880 480 {}
N 2940 480 2970 480 {}
N 2880 380 2880 480 {}
N 2970 380 2970 480 {}
N 2940 510 2940 530 {}
N 2940 530 2940 550 {}
C {lab_wire.sym} 2940 530 0 0 {name=l103 sig_type=std_logic lab=d3i}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2920 580 0 0 {name=MD3J W="tcleval($DP_W)" L="tcleval($DP_L)" model=pfet_g5v0d10v5 spiceprefix=X}
N 2900 580 2880 580 {}
N 2940 580 2970 580 {}
N 2880 480 2880 580 {}
N 2970 480 2970 580 {}
N 2940 610 2940 640 {}
C {lab_pin.sym} 2940 640 0 1 {name=l104 sig_type=std_logic lab=vd3}
N 2880 -320 2860 -320 {}
C {lab_pin.sym} 2860 -320 0 0 {name=l105 sig_type=std_logic lab=vd1}
N 2970 -320 2990 -320 {}
C {lab_pin.sym} 2990 -320 0 1 {name=l106 sig_type=std_logic lab=vdd}
N 3220 -350 3220 -380 {}
C {lab_pin.sym} 3220 -380 0 1 {name=l107 sig_type=std_logic lab=vgf}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -320 0 0 {name=MD5A W="tcleval($DN_W)" L="tcleval($DN_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 3180 -320 3160 -320 {}
N 3220 -320 3250 -320 {}
N 3220 -290 3220 -270 {}
N 3220 -270 3220 -250 {}
C {lab_wire.sym} 3220 -270 0 0 {name=l108 sig_type=std_logic lab=d5a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -220 0 0 {name=MD5B W="tcleval($DN_W)" L="tcleval($DN_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 3180 -220 3160 -220 {}
N 3220 -220 3250 -220 {}
N 3160 -320 3160 -220 {}
N 3250 -320 3250 -220 {}
N 3220 -190 3220 -170 {}
N 3220 -170 3220 -150 {}
C {lab_wire.sym} 3220 -170 0 0 {name=l109 sig_type=std_logic lab=d5b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -120 0 0 {name=MD5C W="tcleval($DN_W)" L="tcleval($DN_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 3180 -120 3160 -120 {}
N 3220 -120 3250 -120 {}
N 3160 -220 3160 -120 {}
N 3250 -220 3250 -120 {}
N 3220 -90 3220 -70 {}
N 3220 -70 3220 -50 {}
C {lab_wire.sym} 3220 -70 0 0 {name=l110 sig_type=std_logic lab=d5c}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -20 0 0 {name=MD5D W="tcleval($DN_W)" L="tcleval($DN_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 3180 -20 3160 -20 {}
N 3220 -20 3250 -20 {}
N 3160 -120 3160 -20 {}
N 3250 -120 3250 -20 {}
N 3220 10 3220 30 {}
N 3220 30 3220 50 {}
C {lab_wire.sym} 3220 30 0 0 {name=l111 sig_type=std_logic lab=d5d}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 80 0 0 {name=MD5E W="tcleval($DN_W)" L="tcleval($DN_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 3180 80 3160 80 {}
N 3220 80 3250 80 {}
N 3160 -20 3160 80 {}
N 3250 -20 3250 80 {}
N 3220 110 3220 130 {}
N 3220 130 3220 150 {}
C {lab_wire.sym} 3220 130 0 0 {name=l112 sig_type=std_logic lab=d5e}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 180 0 0 {name=MD5F W="tcleval($DN_W)" L="tcleval($DN_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 3180 180 3160 180 {}
N 3220 180 3250 180 {}
N 3160 80 3160 180 {}
N 3250 80 3250 180 {}
N 3220 210 3220 230 {}
N 3220 230 3220 250 {}
C {lab_wire.sym} 3220 230 0 0 {name=l113 sig_type=std_logic lab=d5f}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 280 0 0 {name=MD5G W="tcleval($DN_W)" L="tcleval($DN_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 3180 280 3160 280 {}
N 3220 280 3250 280 {}
N 3160 180 3160 280 {}
N 3250 180 3250 280 {}
N 3220 310 3220 330 {}
N 3220 330 3220 350 {}
C {lab_wire.sym} 3220 330 0 0 {name=l114 sig_type=std_logic lab=d5g}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 380 0 0 {name=MD5H W="tcleval($DN_W)" L="tcleval($DN_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 3180 380 3160 380 {}
N 3220 380 3250 380 {}
N 3160 280 3160 380 {}
N 3250 280 3250 380 {}
N 3220 410 3220 430 {}
N 3220 430 3220 450 {}
C {lab_wire.sym} 3220 430 0 0 {name=l115 sig_type=std_logic lab=d5h}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 480 0 0 {name=MD5I W="tcleval($DN_W)" L="tcleval($DN_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 3180 480 3160 480 {}
N 3220 480 3250 480 {}
N 3160 380 3160 480 {}
N 3250 380 3250 480 {}
N 3220 510 3220 530 {}
N 3220 530 3220 550 {}
C {lab_wire.sym} 3220 530 0 0 {name=l116 sig_type=std_logic lab=d5i}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 580 0 0 {name=MD5J W="tcleval($DN_W)" L="tcleval($DN_L)" model=nfet_g5v0d10v5 spiceprefix=X}
N 3180 580 3160 580 {}
N 3220 580 3250 580 {}
N 3160 480 3160 580 {}
N 3250 480 3250 580 {}
N 3220 610 3220 640 {}
C {lab_pin.sym} 3220 640 0 1 {name=l117 sig_type=std_logic lab=vss}
N 3160 -320 3140 -320 {}
C {lab_pin.sym} 3140 -320 0 0 {name=l118 sig_type=std_logic lab=vd3}
N 3250 -320 3270 -320 {}
C {lab_pin.sym} 3270 -320 0 1 {name=l119 sig_type=std_logic lab=vss}
