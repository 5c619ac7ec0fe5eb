v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schematic.py from beryl_well_servo.txt; edit that file, not this one.} 0 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p0 lab=RBL}
C {devices/iopin.sym} 160 -100 0 0 {name=p1 lab=VFREF}
C {devices/iopin.sym} 320 -100 0 0 {name=p2 lab=NBIAS}
C {devices/iopin.sym} 480 -100 0 0 {name=p3 lab=SRV}
C {devices/iopin.sym} 640 -100 0 0 {name=p4 lab=G}
C {devices/iopin.sym} 800 -100 0 0 {name=p5 lab=CB}
C {devices/iopin.sym} 960 -100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 1120 -100 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 W=8 L=2 nf=1}
C {devices/lab_pin.sym} 20 70 0 1 {name=l0 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} -20 100 0 0 {name=l1 sig_type=std_logic lab=VFREF}
C {devices/lab_pin.sym} 20 130 0 1 {name=l2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 100 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {wide enough to leave the tracking tail 0.3 V at 16 cells, 1.1 V} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M2 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 W=8 L=2 nf=1}
C {devices/lab_pin.sym} 420 70 0 1 {name=l4 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 380 100 0 0 {name=l5 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 420 130 0 1 {name=l6 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 100 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {matched to M1} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M5 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=2 nf=1}
C {devices/lab_pin.sym} 820 70 0 1 {name=l8 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 100 0 0 {name=l9 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 820 130 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {2 uA from the replica bias} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=M3 model=pfet_01v8_lvt spiceprefix=X ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 W=16 L=2 nf=1}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l12 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l13 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {low threshold: a standard pfet needs about 1 V of V_SG here} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 100 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 W=16 L=2 nf=1}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l16 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l17 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {matched to M3} 1660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 100 0 0 {name=MKT model=pfet_01v8_lvt spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 W=80 L=1.6 nf=8}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l20 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l21 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l23 sig_type=std_logic lab=RBL}
T {an eighth of a mirror unit, top half} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MKC model=pfet_01v8_lvt spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 W=80 L=0.8 nf=8}
C {devices/lab_pin.sym} 20 330 0 1 {name=l24 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 270 0 1 {name=l26 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 20 300 0 1 {name=l27 sig_type=std_logic lab=RBL}
T {an eighth of a mirror unit, cascode half} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MK1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=4 nf=1}
C {devices/lab_pin.sym} 420 270 0 1 {name=l28 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 380 300 0 0 {name=l29 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 420 330 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {diode, a 32nd of the bitline current} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MK2 model=nfet_01v8 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 W=20 L=4 nf=1}
C {devices/lab_pin.sym} 820 270 0 1 {name=l32 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 300 0 0 {name=l33 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 820 330 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {five times MK1, 5/32 of the bitline current into the tail} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MCR model=pfet_01v8_lvt spiceprefix=X ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.009667 nrs=0.009667 W=30 L=2 nf=3}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l36 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l37 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l39 sig_type=std_logic lab=RBL}
T {an eighth of MCA in the core} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MCS model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=4 nf=1}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l40 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l41 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {as MK1, an eighth of a unit's current} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MCUT model=pfet_01v8_lvt spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 W=80 L=1.6 nf=8}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l44 sig_type=std_logic lab=UN}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l45 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l47 sig_type=std_logic lab=RBL}
T {as MKT, drain on RBL like the input units} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MCUC model=pfet_01v8_lvt spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 W=80 L=0.8 nf=8}
C {devices/lab_pin.sym} 20 530 0 1 {name=l48 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} -20 500 0 0 {name=l49 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 470 0 1 {name=l50 sig_type=std_logic lab=UN}
C {devices/lab_pin.sym} 20 500 0 1 {name=l51 sig_type=std_logic lab=RBL}
T {as MKC} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=M6 model=pfet_01v8_lvt spiceprefix=X ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 W=16 L=2 nf=1}
C {devices/lab_pin.sym} 420 530 0 1 {name=l52 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 380 500 0 0 {name=l53 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 420 470 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 500 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {one to one; a higher ratio costs phase margin at zero cells} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M7 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=2 nf=1}
C {devices/lab_pin.sym} 820 470 0 1 {name=l56 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 780 500 0 0 {name=l57 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 820 530 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 500 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {pull-down mirror diode} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M8 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=2 nf=1}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l60 sig_type=std_logic lab=SRV}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l61 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {pull-down} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 500 0 0 {name=M9 model=pfet_01v8_lvt spiceprefix=X ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 W=16 L=2 nf=1}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l64 sig_type=std_logic lab=SRV}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l65 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {pull-up, one to one like M6; wide to reach G near VDD at fs_hot} 1660 540 0 0 0.2 0.2 {}
