v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schematic.py from beryl_strongarm.txt; edit that file, not this one.} 0 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p0 lab=V_INT}
C {devices/iopin.sym} 160 -100 0 0 {name=p1 lab=V_TH}
C {devices/iopin.sym} 320 -100 0 0 {name=p2 lab=CLK_CMP}
C {devices/iopin.sym} 480 -100 0 0 {name=p3 lab=RST_INT}
C {devices/iopin.sym} 640 -100 0 0 {name=p4 lab=DEC}
C {devices/iopin.sym} 800 -100 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 960 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MCP model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.35 nf=1}
C {devices/lab_pin.sym} 20 130 0 1 {name=l0 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l1 sig_type=std_logic lab=CLK_CMP}
C {devices/lab_pin.sym} 20 70 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 100 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {drives the tail and four resets} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MCN model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=0.15 nf=1}
C {devices/lab_pin.sym} 420 70 0 1 {name=l4 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 380 100 0 0 {name=l5 sig_type=std_logic lab=CLK_CMP}
C {devices/lab_pin.sym} 420 130 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {inverter} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=MT model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=0.35 nf=1}
C {devices/lab_pin.sym} 820 130 0 1 {name=l8 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 780 100 0 0 {name=l9 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 820 70 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 100 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {evaluates while CLK_CMP is high} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=M1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=0.5 nf=1}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l12 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l13 sig_type=std_logic lab=V_INT}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l14 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {input pair, low common mode suits a pfet pair} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 100 0 0 {name=M2 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=0.5 nf=1}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l16 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l17 sig_type=std_logic lab=V_TH}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l18 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {input pair} 1660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 100 0 0 {name=M3 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.35 nf=1}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l20 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l21 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l22 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {cross-coupled} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.35 nf=1}
C {devices/lab_pin.sym} 20 330 0 1 {name=l24 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 20 270 0 1 {name=l26 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 300 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {cross-coupled} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M5 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=0.15 nf=1}
C {devices/lab_pin.sym} 420 270 0 1 {name=l28 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 380 300 0 0 {name=l29 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 420 330 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {cross-coupled} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M6 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=0.15 nf=1}
C {devices/lab_pin.sym} 820 270 0 1 {name=l32 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 780 300 0 0 {name=l33 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 820 330 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {cross-coupled} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MR1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l36 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l37 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {reset} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MR2 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l40 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l41 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {reset} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MR3 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l44 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l45 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {reset} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MR4 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l48 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 500 0 0 {name=l49 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 20 530 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 500 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {reset} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=ML1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.35 nf=1}
C {devices/lab_pin.sym} 420 530 0 1 {name=l52 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 380 500 0 0 {name=l53 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 420 470 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 500 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {three in series} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=ML2 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.35 nf=1}
C {devices/lab_pin.sym} 820 530 0 1 {name=l56 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 780 500 0 0 {name=l57 sig_type=std_logic lab=RST_INT}
C {devices/lab_pin.sym} 820 470 0 1 {name=l58 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 820 500 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {three in series} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=ML3 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.35 nf=1}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l60 sig_type=std_logic lab=QL}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l61 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l62 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {three in series} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=ML4 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l64 sig_type=std_logic lab=QL}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l65 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {pull-down} 1660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=ML5 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l68 sig_type=std_logic lab=QL}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l69 sig_type=std_logic lab=RST_INT}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {pull-down} 2060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=ML6 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 670 0 1 {name=l72 sig_type=std_logic lab=QL}
C {devices/lab_pin.sym} -20 700 0 0 {name=l73 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 730 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 700 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {pull-down} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 700 0 0 {name=ML7 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.35 nf=1}
C {devices/lab_pin.sym} 420 730 0 1 {name=l76 sig_type=std_logic lab=L3}
C {devices/lab_pin.sym} 380 700 0 0 {name=l77 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 420 670 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 700 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {two in series} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 700 0 0 {name=ML8 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.35 nf=1}
C {devices/lab_pin.sym} 820 730 0 1 {name=l80 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 780 700 0 0 {name=l81 sig_type=std_logic lab=QL}
C {devices/lab_pin.sym} 820 670 0 1 {name=l82 sig_type=std_logic lab=L3}
C {devices/lab_pin.sym} 820 700 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {two in series} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=ML9 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l84 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l85 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {pull-down} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=ML10 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l88 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l89 sig_type=std_logic lab=QL}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {pull-down} 1660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 700 0 0 {name=MB1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=0.35 nf=1}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l92 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l93 sig_type=std_logic lab=QL}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {light load on the latch} 2060 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MB2 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 870 0 1 {name=l96 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} -20 900 0 0 {name=l97 sig_type=std_logic lab=QL}
C {devices/lab_pin.sym} 20 930 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 900 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {light load on the latch} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=MB3 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=0.35 nf=1}
C {devices/lab_pin.sym} 420 930 0 1 {name=l100 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 380 900 0 0 {name=l101 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 420 870 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 900 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {drives the phase generator and the output buffer} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MB4 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 820 870 0 1 {name=l104 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 780 900 0 0 {name=l105 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 820 930 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 900 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {output stage} 860 940 0 0 0.2 0.2 {}
