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
C {devices/iopin.sym} 800 -100 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 960 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=3 nf=1}
C {devices/lab_pin.sym} 20 70 0 1 {name=l0 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} -20 100 0 0 {name=l1 sig_type=std_logic lab=VFREF}
C {devices/lab_pin.sym} 20 130 0 1 {name=l2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 100 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {moderate gm keeps the crossover below the RHP zero of the G to RBL path} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M2 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=3 nf=1}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=M3 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=2 nf=1}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l12 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l13 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {low threshold: a standard pfet needs about 1 V of V_SG here} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 100 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=2 nf=1}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l16 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l17 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {matched to M3} 1660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 100 0 0 {name=MKT model=pfet_01v8_lvt spiceprefix=X ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.0116 nrs=0.0116 W=25 L=4 nf=5}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l20 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l21 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l23 sig_type=std_logic lab=RBL}
T {an eighth of a mirror unit, top half} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MKC model=pfet_01v8_lvt spiceprefix=X ad=14.5 as=15.95 pd=105.8 ps=116.4 nrd=0.0029 nrs=0.0029 W=100 L=2 nf=20}
C {devices/lab_pin.sym} 20 330 0 1 {name=l24 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 270 0 1 {name=l26 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 20 300 0 1 {name=l27 sig_type=std_logic lab=RBL}
T {an eighth of a mirror unit, cascode half} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MK1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=2 nf=1}
C {devices/lab_pin.sym} 420 270 0 1 {name=l28 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 380 300 0 0 {name=l29 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 420 330 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {diode, a 32nd of the bitline current} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MK2 model=nfet_01v8 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 W=10 L=2 nf=1}
C {devices/lab_pin.sym} 820 270 0 1 {name=l32 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 300 0 0 {name=l33 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 820 330 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {five times MK1, 5/32 of the bitline current into the tail} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=M6 model=pfet_01v8_lvt spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 W=8 L=2 nf=1}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l36 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l37 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {two to one for slew on the G capacitance} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M7 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=2 nf=1}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l40 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l41 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {pull-down mirror diode} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M8 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=2 nf=1}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l44 sig_type=std_logic lab=SRV}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l45 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {pull-down} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M9 model=pfet_01v8_lvt spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 W=8 L=2 nf=1}
C {devices/lab_pin.sym} 20 530 0 1 {name=l48 sig_type=std_logic lab=SRV}
C {devices/lab_pin.sym} -20 500 0 0 {name=l49 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 20 470 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 500 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {pull-up, two to one like M6} 60 540 0 0 0.2 0.2 {}
