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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CINT model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=11}
C {devices/lab_pin.sym} 0 70 0 0 {name=l0 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 0 130 0 0 {name=l1 sig_type=std_logic lab=VSS}
T {20 pF, one packet and 1.5 ramps under 0.3 V} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MIN model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 W=8 L=0.15 nf=2}
C {devices/lab_pin.sym} 420 70 0 1 {name=l2 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 380 100 0 0 {name=l3 sig_type=std_logic lab=INTG}
C {devices/lab_pin.sym} 420 130 0 1 {name=l4 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 420 100 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {conducts below 0.5 V at ss_cold} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=MIP model=pfet_01v8_lvt spiceprefix=X ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 W=16 L=0.35 nf=4}
C {devices/lab_pin.sym} 820 130 0 1 {name=l6 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 780 100 0 0 {name=l7 sig_type=std_logic lab=INTGB}
C {devices/lab_pin.sym} 820 70 0 1 {name=l8 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 820 100 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {conducts above 0.5 V at ss_cold, 80 uA} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=MDN model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 W=8 L=0.15 nf=2}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l10 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l11 sig_type=std_logic lab=DMPS}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l12 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {same as the integrate path} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 100 0 0 {name=MDP model=pfet_01v8_lvt spiceprefix=X ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 W=16 L=0.35 nf=4}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l14 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l15 sig_type=std_logic lab=DMPSB}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l16 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {same as the integrate path} 1660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 100 0 0 {name=MRN model=nfet_01v8_lvt spiceprefix=X ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 W=40 L=0.15 nf=8}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l18 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l19 sig_type=std_logic lab=RSTS}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l20 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {barely above threshold at ss_cold, so wide for 100 ns with C_INT} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MRP model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 W=8 L=0.35 nf=2}
C {devices/lab_pin.sym} 20 330 0 1 {name=l22 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} -20 300 0 0 {name=l23 sig_type=std_logic lab=RSTSB}
C {devices/lab_pin.sym} 20 270 0 1 {name=l24 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 20 300 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {helps from 0.6 V up} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MB1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=4 nf=1}
C {devices/lab_pin.sym} 420 270 0 1 {name=l26 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 380 300 0 0 {name=l27 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 420 330 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {about 1 uA from NBIAS} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MB2 model=pfet_01v8_lvt spiceprefix=X ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 W=16 L=1 nf=4}
C {devices/lab_pin.sym} 820 330 0 1 {name=l30 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 780 300 0 0 {name=l31 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 820 270 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 300 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {bias diode} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MT model=pfet_01v8_lvt spiceprefix=X ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.006042 nrs=0.006042 W=48 L=1 nf=12}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l34 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l35 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {3 uA tail, weak inversion for 0.1 V headroom at sf_cold} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=MU model=pfet_01v8_lvt spiceprefix=X ad=18.56 as=19.72 pd=137.3 ps=145.9 nrd=0.002266 nrs=0.002266 W=128 L=1 nf=32}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l38 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l39 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {8 uA keeps the sink on and its gate swing small when the output collapses} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=M1 model=pfet_01v8_lvt spiceprefix=X ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009062 nrs=0.009062 W=32 L=1 nf=8}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l42 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l43 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l44 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {TAIL within 0.14 V of VDD at sf_cold} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M2 model=pfet_01v8_lvt spiceprefix=X ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009062 nrs=0.009062 W=32 L=1 nf=8}
C {devices/lab_pin.sym} 20 530 0 1 {name=l46 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 500 0 0 {name=l47 sig_type=std_logic lab=V_RST}
C {devices/lab_pin.sym} 20 470 0 1 {name=l48 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 500 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {bulk on VDD lifts TAIL at fs_hot} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=M3 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 W=8 L=2 nf=2}
C {devices/lab_pin.sym} 420 470 0 1 {name=l50 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 380 500 0 0 {name=l51 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 420 530 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 500 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {mirror load, low DA keeps M1 saturated} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=M4 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 W=8 L=2 nf=2}
C {devices/lab_pin.sym} 820 470 0 1 {name=l54 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 780 500 0 0 {name=l55 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 820 530 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 500 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {mirror load} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 500 0 0 {name=MS model=nfet_01v8_lvt spiceprefix=X ad=13.92 as=15.08 pd=103 ps=111.5 nrd=0.003021 nrs=0.003021 W=96 L=1 nf=24}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l58 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l59 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {sinks 2 to 100 uA with A below TAIL, second pole with C_INT} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 500 0 0 {name=RZ model=res_high_po spiceprefix=X W=0.35 L=38}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l62 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l63 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {40 kOhm, zero above the crossover} 1660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 500 0 0 {name=CC model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
C {devices/lab_pin.sym} 2000 470 0 0 {name=l65 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 2000 530 0 0 {name=l66 sig_type=std_logic lab=DUMP}
T {1.8 pF Miller capacitor, bottom plate on the low side} 2060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CPK model=cap_mim_m3_1 spiceprefix=X W=30.5 L=30.5 MF=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l67 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 730 0 0 {name=l68 sig_type=std_logic lab=BOTTOM}
T {1.87 pF, sets 5 counts per cell at tt} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=MTN model=nfet_01v8_lvt spiceprefix=X ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 W=16 L=0.15 nf=4}
C {devices/lab_pin.sym} 420 670 0 1 {name=l69 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 380 700 0 0 {name=l70 sig_type=std_logic lab=TOPI}
C {devices/lab_pin.sym} 420 730 0 1 {name=l71 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 420 700 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {settles the transfer tail at ss_cold} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 700 0 0 {name=MTP model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 W=8 L=0.35 nf=2}
C {devices/lab_pin.sym} 820 730 0 1 {name=l73 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 780 700 0 0 {name=l74 sig_type=std_logic lab=TOPIB}
C {devices/lab_pin.sym} 820 670 0 1 {name=l75 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 820 700 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {transfer above 0.5 V} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MTV model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=0.15 nf=1}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l77 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l78 sig_type=std_logic lab=TOPV}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {top plate precharge, back at VSS before the bottom plate is let go} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MBV model=nfet_01v8 spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 W=6 L=0.15 nf=1}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l81 sig_type=std_logic lab=BOTTOM}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l82 sig_type=std_logic lab=BOTV}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {holds the bottom plate at VSS while the top plate returns} 1660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 700 0 0 {name=MBR model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 W=8 L=0.35 nf=2}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l85 sig_type=std_logic lab=BOTTOM}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l86 sig_type=std_logic lab=BOTRB}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l87 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {bottom plate precharge} 2060 740 0 0 0.2 0.2 {}
