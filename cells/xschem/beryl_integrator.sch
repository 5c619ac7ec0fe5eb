v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schematic.py from beryl_integrator.txt; edit that file, not this one.} 0 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p0 lab=IOUT}
C {devices/iopin.sym} 160 -100 0 0 {name=p1 lab=V_INT}
C {devices/iopin.sym} 320 -100 0 0 {name=p2 lab=DUMP}
C {devices/iopin.sym} 480 -100 0 0 {name=p3 lab=SENSE}
C {devices/iopin.sym} 640 -100 0 0 {name=p4 lab=TOP}
C {devices/iopin.sym} 800 -100 0 0 {name=p5 lab=BOTTOM}
C {devices/iopin.sym} 960 -100 0 0 {name=p6 lab=VREF}
C {devices/iopin.sym} 1120 -100 0 0 {name=p7 lab=V_RST}
C {devices/iopin.sym} 1280 -100 0 0 {name=p8 lab=NBIAS}
C {devices/iopin.sym} 1440 -100 0 0 {name=p9 lab=INTG}
C {devices/iopin.sym} 1600 -100 0 0 {name=p10 lab=INTGB}
C {devices/iopin.sym} 1760 -100 0 0 {name=p11 lab=DMPS}
C {devices/iopin.sym} 1920 -100 0 0 {name=p12 lab=DMPSB}
C {devices/iopin.sym} 2080 -100 0 0 {name=p13 lab=RSTS}
C {devices/iopin.sym} 2240 -100 0 0 {name=p14 lab=RSTSB}
C {devices/iopin.sym} 2400 -100 0 0 {name=p15 lab=TOPI}
C {devices/iopin.sym} 2560 -100 0 0 {name=p16 lab=TOPIB}
C {devices/iopin.sym} 2720 -100 0 0 {name=p17 lab=TOPV}
C {devices/iopin.sym} 2880 -100 0 0 {name=p18 lab=BOTV}
C {devices/iopin.sym} 3040 -100 0 0 {name=p19 lab=BOTRB}
C {devices/iopin.sym} 3200 -100 0 0 {name=p20 lab=VDD}
C {devices/iopin.sym} 3360 -100 0 0 {name=p21 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CINT0 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l0 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 0 130 0 0 {name=l1 sig_type=std_logic lab=VSS}
T {20 units of 4.08 pF, 81.6 pF holds the packet growth under 3 %} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=CINT1 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=l2 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 400 130 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {unit} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=CINT2 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 800 70 0 0 {name=l4 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 800 130 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {unit} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=CINT3 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l6 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {unit} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 100 0 0 {name=CINT4 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l8 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {unit} 1660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 100 0 0 {name=CINT5 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 2000 70 0 0 {name=l10 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 2000 130 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {unit} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CINT6 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l12 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 0 330 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {unit} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CINT7 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l14 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 400 330 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {unit} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CINT8 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l16 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 800 330 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {unit} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CINT9 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l18 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {unit} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CINT10 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l20 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {unit} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CINT11 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l22 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {unit} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CINT12 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l24 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 0 530 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {unit} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=CINT13 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 400 470 0 0 {name=l26 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 400 530 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {unit} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 500 0 0 {name=CINT14 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 800 470 0 0 {name=l28 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 800 530 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {unit} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=CINT15 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l30 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {unit} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 500 0 0 {name=CINT16 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l32 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {unit} 1660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 500 0 0 {name=CINT17 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 2000 470 0 0 {name=l34 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 2000 530 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {unit} 2060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CINT18 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l36 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 0 730 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {unit} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 700 0 0 {name=CINT19 model=cap_mim_m3_1 spiceprefix=X W=45 L=45 MF=1}
C {devices/lab_pin.sym} 400 670 0 0 {name=l38 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 400 730 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {unit} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 700 0 0 {name=MIN model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 W=8 L=0.15 nf=2}
C {devices/lab_pin.sym} 820 670 0 1 {name=l40 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 780 700 0 0 {name=l41 sig_type=std_logic lab=INTG}
C {devices/lab_pin.sym} 820 730 0 1 {name=l42 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 820 700 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {conducts below 0.5 V at ss_cold} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 700 0 0 {name=MIP model=pfet_01v8_lvt spiceprefix=X ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 W=16 L=0.35 nf=4}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l44 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l45 sig_type=std_logic lab=INTGB}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l46 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {conducts above 0.5 V at ss_cold, 80 uA} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 700 0 0 {name=MDN model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 W=8 L=0.15 nf=2}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l48 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l49 sig_type=std_logic lab=DMPS}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l50 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {same as the integrate path} 1660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 700 0 0 {name=MDP model=pfet_01v8_lvt spiceprefix=X ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 W=16 L=0.35 nf=4}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l52 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l53 sig_type=std_logic lab=DMPSB}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l54 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {same as the integrate path} 2060 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MRN model=nfet_01v8_lvt spiceprefix=X ad=23.2 as=24.65 pd=169.3 ps=179.9 nrd=0.001812 nrs=0.001812 W=160 L=0.15 nf=32}
C {devices/lab_pin.sym} 20 870 0 1 {name=l56 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} -20 900 0 0 {name=l57 sig_type=std_logic lab=RSTS}
C {devices/lab_pin.sym} 20 930 0 1 {name=l58 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 20 900 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {little overdrive at ss_cold with DUMP near 0.47 V, so wide for C_INT to follow DUMP within SETTLE} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=MRP model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 W=8 L=0.35 nf=2}
C {devices/lab_pin.sym} 420 930 0 1 {name=l60 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 380 900 0 0 {name=l61 sig_type=std_logic lab=RSTSB}
C {devices/lab_pin.sym} 420 870 0 1 {name=l62 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 420 900 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {helps from 0.6 V up} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MB1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=4 nf=1}
C {devices/lab_pin.sym} 820 870 0 1 {name=l64 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 780 900 0 0 {name=l65 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 820 930 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 900 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {about 1 uA from NBIAS} 860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=MB2 model=pfet_01v8_lvt spiceprefix=X ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 W=16 L=1 nf=4}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l68 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l69 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {bias diode} 1260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 900 0 0 {name=MT model=pfet_01v8_lvt spiceprefix=X ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.006042 nrs=0.006042 W=48 L=1 nf=12}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l72 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l73 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {3 uA tail, weak inversion for 0.1 V headroom at sf_cold} 1660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=MU model=pfet_01v8_lvt spiceprefix=X ad=18.56 as=19.72 pd=137.3 ps=145.9 nrd=0.002266 nrs=0.002266 W=128 L=1 nf=32}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l76 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l77 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {8 uA keeps the sink on and its gate swing small when the output collapses} 2060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=M1 model=pfet_01v8_lvt spiceprefix=X ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009062 nrs=0.009062 W=32 L=1 nf=8}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l80 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l81 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l82 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {TAIL within 0.14 V of VDD at sf_cold} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1100 0 0 {name=M2 model=pfet_01v8_lvt spiceprefix=X ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009062 nrs=0.009062 W=32 L=1 nf=8}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l84 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l85 sig_type=std_logic lab=V_RST}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l86 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {bulk on VDD lifts TAIL at fs_hot} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1100 0 0 {name=M3 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 W=8 L=2 nf=2}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l88 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l89 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {mirror load, low DA keeps M1 saturated} 860 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1100 0 0 {name=M4 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 W=8 L=2 nf=2}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l92 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l93 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {mirror load} 1260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1100 0 0 {name=MS model=nfet_01v8_lvt spiceprefix=X ad=13.92 as=15.08 pd=103 ps=111.5 nrd=0.003021 nrs=0.003021 W=96 L=1 nf=24}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l96 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l97 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {sinks 2 to 100 uA with A below TAIL, second pole with C_INT} 1660 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1100 0 0 {name=RZ model=res_high_po spiceprefix=X W=0.35 L=76}
C {devices/lab_pin.sym} 2000 1070 0 0 {name=l100 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2000 1130 0 0 {name=l101 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {about 80 kOhm, lead zero below the crossover with C_INT at 92 pF} 2060 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=CC model=cap_mim_m3_1 spiceprefix=X W=42.5 L=42.5 MF=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l103 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l104 sig_type=std_logic lab=DUMP}
T {3.6 pF Miller capacitor, bottom plate on the low side} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1300 0 0 {name=CPK model=cap_mim_m3_1 spiceprefix=X W=30.15 L=30.15 MF=1}
C {devices/lab_pin.sym} 400 1270 0 0 {name=l105 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 400 1330 0 0 {name=l106 sig_type=std_logic lab=BOTTOM}
T {1.84 pF, 74.4 counts at 11 cells and tt with 16.0 uA into IREF and the start offset} 460 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1300 0 0 {name=MTN model=nfet_01v8_lvt spiceprefix=X ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 W=16 L=0.15 nf=4}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l107 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l108 sig_type=std_logic lab=TOPI}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l109 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {settles the transfer tail at ss_cold} 860 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1300 0 0 {name=MTP model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 W=8 L=0.35 nf=2}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l111 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l112 sig_type=std_logic lab=TOPIB}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l113 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {transfer above 0.5 V} 1260 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=MTV model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=0.15 nf=1}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l115 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l116 sig_type=std_logic lab=TOPV}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {top plate precharge, back at VSS before the bottom plate is let go} 1660 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=MBV model=nfet_01v8 spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 W=6 L=0.15 nf=1}
C {devices/lab_pin.sym} 2020 1270 0 1 {name=l119 sig_type=std_logic lab=BOTTOM}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l120 sig_type=std_logic lab=BOTV}
C {devices/lab_pin.sym} 2020 1330 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 1300 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {holds the bottom plate at VSS while the top plate returns} 2060 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MBR model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 W=8 L=0.35 nf=2}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l123 sig_type=std_logic lab=BOTTOM}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l124 sig_type=std_logic lab=BOTRB}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l125 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l126 sig_type=std_logic lab=VDD}
T {bottom plate precharge} 60 1540 0 0 0.2 0.2 {}
