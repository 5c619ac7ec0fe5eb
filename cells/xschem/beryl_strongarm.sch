v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beryl_strongarm  StrongARM comparator with reset SR latch} -1200 -780 0 0 0.6 0.6 {}
T {Clock inverter} -1120 -600 0 0 0.4 0.4 {}
T {drives the tail
and four resets} -950 -174 0 0 0.2 0.2 {}
T {inverter} -950 -14 0 0 0.2 0.2 {}
T {Tail and input pair} -260 -600 0 0 0.4 0.4 {}
T {evaluates while
CLK_CMP is high} 10 -374 0 0 0.2 0.2 {}
T {input pair, low common
mode suits a pfet pair} -300 -300 0 0 0.2 0.2 {}
T {input pair} 180 -300 0 0 0.2 0.2 {}
T {Regenerative pair} -100 -150 0 0 0.4 0.4 {}
T {cross-coupled} -130 -14 0 0 0.2 0.2 {}
T {cross-coupled} 60 -14 0 0 0.2 0.2 {}
T {cross-coupled} -130 166 0 0 0.2 0.2 {}
T {cross-coupled} 60 166 0 0 0.2 0.2 {}
T {Reset to VSS while
the clock is low} -830 -100 0 0 0.4 0.4 {}
T {reset} -590 26 0 0 0.2 0.2 {}
T {reset} -370 186 0 0 0.2 0.2 {}
T {reset} 490 26 0 0 0.2 0.2 {}
T {reset} 270 186 0 0 0.2 0.2 {}
T {SR latch, Q = NOR(OA, RST_INT, QB), QB = NOR(OB, Q)} 1020 -600 0 0 0.4 0.4 {}
T {three in series} 1130 -374 0 0 0.2 0.2 {}
T {three in series} 1130 -234 0 0 0.2 0.2 {}
T {three in series} 1130 -94 0 0 0.2 0.2 {}
T {pull-down} 1130 186 0 0 0.2 0.2 {}
T {pull-down} 1350 226 0 0 0.2 0.2 {}
T {pull-down} 1630 226 0 0 0.2 0.2 {}
T {two in series} 1870 -374 0 0 0.2 0.2 {}
T {two in series} 1870 -234 0 0 0.2 0.2 {}
T {pull-down} 1870 186 0 0 0.2 0.2 {}
T {pull-down} 2090 226 0 0 0.2 0.2 {}
T {Output buffer} 2280 -600 0 0 0.4 0.4 {}
T {light load
on the latch} 2390 -174 0 0 0.2 0.2 {}
T {light load
on the latch} 2390 -14 0 0 0.2 0.2 {}
T {drives the phase generator
and the output buffer} 2690 -174 0 0 0.2 0.2 {}
T {output stage} 2690 -14 0 0 0.2 0.2 {}
N -960 -520 -960 -230 {lab=VDD}
N -960 -200 -960 -230 {lab=VDD}
N -960 -170 -960 -70 {lab=CLKB}
N -960 -40 -960 -10 {lab=VSS}
N -960 -10 -960 460 {lab=VSS}
N -1000 -200 -1000 -40 {lab=CLK_CMP}
N -1200 -120 -1000 -120 {lab=CLK_CMP}
N 0 -520 0 -430 {lab=VDD}
N 0 -400 0 -430 {lab=VDD}
N -960 -120 -840 -120 {lab=CLKB}
N -840 -120 -840 -400 {lab=CLKB}
N -840 -400 -40 -400 {lab=CLKB}
N 0 -370 0 -320 {lab=T}
N -140 -320 140 -320 {lab=T}
N -140 -320 -140 -270 {lab=T}
N 140 -320 140 -270 {lab=T}
N -140 -240 140 -240 {lab=VDD}
N -760 -240 -180 -240 {lab=V_INT}
N 760 -240 180 -240 {lab=V_TH}
N -140 -210 -140 -70 {lab=P}
N 140 -210 140 -70 {lab=Q}
N -140 -40 140 -40 {lab=VDD}
N -140 -10 -140 110 {lab=OA}
N 140 -10 140 110 {lab=OB}
N -140 140 -140 170 {lab=VSS}
N -140 170 -140 460 {lab=VSS}
N 140 140 140 170 {lab=VSS}
N 140 170 140 460 {lab=VSS}
N -220 -40 -180 -40 {lab=OB}
N -220 140 -180 140 {lab=OB}
N 220 -40 180 -40 {lab=OA}
N 220 140 180 140 {lab=OA}
N -140 -140 -600 -140 {lab=P}
N -600 -140 -600 -30 {lab=P}
N -600 0 -600 30 {lab=VSS}
N -600 30 -600 460 {lab=VSS}
N -680 0 -640 0 {lab=CLKB}
N -140 50 -380 50 {lab=OA}
N -380 50 -380 130 {lab=OA}
N -380 160 -380 190 {lab=VSS}
N -380 190 -380 460 {lab=VSS}
N -460 160 -420 160 {lab=CLKB}
N 140 -140 600 -140 {lab=Q}
N 600 -140 600 -30 {lab=Q}
N 600 0 600 30 {lab=VSS}
N 600 30 600 460 {lab=VSS}
N 680 0 640 0 {lab=CLKB}
N 140 50 380 50 {lab=OB}
N 380 50 380 130 {lab=OB}
N 380 160 380 190 {lab=VSS}
N 380 190 380 460 {lab=VSS}
N 460 160 420 160 {lab=CLKB}
N 1120 -520 1120 -430 {lab=VDD}
N 1120 -370 1120 -290 {lab=L1}
N 1120 -230 1120 -150 {lab=L2}
N 1120 -400 1240 -400 {lab=VDD}
N 1240 -400 1240 -520 {lab=VDD}
N 1120 -260 1240 -260 {lab=VDD}
N 1240 -260 1240 -520 {lab=VDD}
N 1120 -120 1240 -120 {lab=VDD}
N 1240 -120 1240 -520 {lab=VDD}
N 1040 -400 1080 -400 {lab=OA}
N 980 -260 1080 -260 {lab=RST_INT}
N 1080 -120 1080 160 {lab=QB}
N 1040 20 1080 20 {lab=QB}
N 1120 -90 1120 130 {lab=QL}
N 1120 60 1820 60 {lab=QL}
N 1340 60 1340 170 {lab=QL}
N 1620 60 1620 170 {lab=QL}
N 1260 200 1300 200 {lab=OA}
N 1540 200 1580 200 {lab=RST_INT}
N 1120 160 1120 190 {lab=VSS}
N 1120 190 1120 460 {lab=VSS}
N 1340 200 1340 230 {lab=VSS}
N 1340 230 1340 460 {lab=VSS}
N 1620 200 1620 230 {lab=VSS}
N 1620 230 1620 460 {lab=VSS}
N 1860 -520 1860 -430 {lab=VDD}
N 1860 -370 1860 -290 {lab=L3}
N 1860 -400 1980 -400 {lab=VDD}
N 1980 -400 1980 -520 {lab=VDD}
N 1860 -260 1980 -260 {lab=VDD}
N 1980 -260 1980 -520 {lab=VDD}
N 1780 -400 1820 -400 {lab=OB}
N 1820 -260 1820 160 {lab=QL}
N 1860 -230 1860 130 {lab=QB}
N 1860 100 2080 100 {lab=QB}
N 2080 100 2080 170 {lab=QB}
N 2000 200 2040 200 {lab=OB}
N 1860 160 1860 190 {lab=VSS}
N 1860 190 1860 460 {lab=VSS}
N 2080 200 2080 230 {lab=VSS}
N 2080 230 2080 460 {lab=VSS}
N 2380 -520 2380 -230 {lab=VDD}
N 2380 -200 2380 -230 {lab=VDD}
N 2380 -170 2380 -70 {lab=QN}
N 2380 -40 2380 -10 {lab=VSS}
N 2380 -10 2380 460 {lab=VSS}
N 2340 -200 2340 -40 {lab=QL}
N 2680 -520 2680 -230 {lab=VDD}
N 2680 -200 2680 -230 {lab=VDD}
N 2680 -170 2680 -70 {lab=DEC}
N 2680 -40 2680 -10 {lab=VSS}
N 2680 -10 2680 460 {lab=VSS}
N 2640 -200 2640 -40 {lab=QN}
N 2300 -120 2340 -120 {lab=QL}
N 2380 -120 2640 -120 {lab=QN}
N 2680 -120 2860 -120 {lab=DEC}
N -1200 -520 2680 -520 {lab=VDD}
N -1200 460 2680 460 {lab=VSS}
C {devices/ipin.sym} -760 -240 0 0 {name=p0 lab=V_INT}
C {devices/ipin.sym} 760 -240 0 1 {name=p1 lab=V_TH}
C {devices/ipin.sym} -1200 -120 0 0 {name=p2 lab=CLK_CMP}
C {devices/ipin.sym} 980 -260 0 0 {name=p3 lab=RST_INT}
C {devices/opin.sym} 2860 -120 0 0 {name=p4 lab=DEC}
C {devices/iopin.sym} -1200 -520 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -1200 460 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -980 -200 0 0 {name=MCP model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.35 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} -980 -40 0 0 {name=MCN model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=0.15 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -400 0 0 {name=MT model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=0.35 nf=1}
C {devices/lab_wire.sym} -900 -120 0 0 {name=l1 sig_type=std_logic lab=CLKB}
C {devices/lab_wire.sym} 60 -320 0 0 {name=l2 sig_type=std_logic lab=T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 -240 0 0 {name=M1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=0.5 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -240 0 1 {name=M2 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=0.5 nf=1}
C {devices/lab_wire.sym} 0 -240 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 -40 0 0 {name=M3 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.35 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -40 0 1 {name=M4 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.35 nf=1}
C {devices/lab_wire.sym} -140 -140 0 0 {name=l4 sig_type=std_logic lab=P}
C {devices/lab_wire.sym} 140 -140 0 0 {name=l5 sig_type=std_logic lab=Q}
C {devices/lab_wire.sym} 0 -40 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -160 140 0 0 {name=M5 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 160 140 0 1 {name=M6 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=0.15 nf=1}
C {devices/lab_pin.sym} -220 -40 0 0 {name=l7 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} -220 140 0 0 {name=l8 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l9 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 220 140 0 1 {name=l10 sig_type=std_logic lab=OA}
C {sky130_fd_pr/nfet_01v8.sym} -620 0 0 0 {name=MR3 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {devices/lab_pin.sym} -680 0 0 0 {name=l11 sig_type=std_logic lab=CLKB}
C {sky130_fd_pr/nfet_01v8.sym} -400 160 0 0 {name=MR1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {devices/lab_pin.sym} -460 160 0 0 {name=l12 sig_type=std_logic lab=CLKB}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 1 {name=MR4 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {devices/lab_pin.sym} 680 0 0 1 {name=l13 sig_type=std_logic lab=CLKB}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 1 {name=MR2 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {devices/lab_pin.sym} 460 160 0 1 {name=l14 sig_type=std_logic lab=CLKB}
C {devices/lab_wire.sym} -300 50 0 0 {name=l15 sig_type=std_logic lab=OA}
C {devices/lab_wire.sym} 300 50 0 0 {name=l16 sig_type=std_logic lab=OB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -400 0 0 {name=ML1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.35 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -260 0 0 {name=ML2 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.35 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -120 0 0 {name=ML3 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.35 nf=1}
C {devices/lab_wire.sym} 1120 -330 0 0 {name=l17 sig_type=std_logic lab=L1}
C {devices/lab_wire.sym} 1120 -190 0 0 {name=l18 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 1040 -400 0 0 {name=l19 sig_type=std_logic lab=OA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 160 0 0 {name=ML6 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {devices/lab_pin.sym} 1040 20 0 0 {name=l20 sig_type=std_logic lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 1320 200 0 0 {name=ML4 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=ML5 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {devices/lab_wire.sym} 1740 60 0 0 {name=l21 sig_type=std_logic lab=QL}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l22 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l23 sig_type=std_logic lab=RST_INT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -400 0 0 {name=ML7 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.35 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -260 0 0 {name=ML8 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.35 nf=1}
C {devices/lab_wire.sym} 1860 -330 0 0 {name=l24 sig_type=std_logic lab=L3}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l25 sig_type=std_logic lab=OB}
C {sky130_fd_pr/nfet_01v8.sym} 1840 160 0 0 {name=ML10 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2060 200 0 0 {name=ML9 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {devices/lab_wire.sym} 2000 100 0 0 {name=l26 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l27 sig_type=std_logic lab=OB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 -200 0 0 {name=MB1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=0.35 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -40 0 0 {name=MB2 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 W=0.5 L=0.15 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 -200 0 0 {name=MB3 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=0.35 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2660 -40 0 0 {name=MB4 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 2300 -120 0 0 {name=l28 sig_type=std_logic lab=QL}
C {devices/lab_wire.sym} 2560 -120 0 0 {name=l29 sig_type=std_logic lab=QN}
