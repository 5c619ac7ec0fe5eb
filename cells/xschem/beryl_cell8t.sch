v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schematic.py from beryl_cell8t.txt; edit that file, not this one.} 0 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p0 lab=WWL}
C {devices/iopin.sym} 160 -100 0 0 {name=p1 lab=WBL}
C {devices/iopin.sym} 320 -100 0 0 {name=p2 lab=WBLB}
C {devices/iopin.sym} 480 -100 0 0 {name=p3 lab=RWL}
C {devices/iopin.sym} 640 -100 0 0 {name=p4 lab=RBL}
C {devices/iopin.sym} 800 -100 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 960 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 130 0 1 {name=l0 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 100 0 0 {name=l1 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 70 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 100 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {weak pull-up, the access device must win at fs_hot} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MP2 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 420 130 0 1 {name=l4 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 380 100 0 0 {name=l5 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 420 70 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 100 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {matched to MP1} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MN1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 820 70 0 1 {name=l8 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 780 100 0 0 {name=l9 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 820 130 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {hold only, no read goes through the latch} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN2 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l12 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l13 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {matched to MN1} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MA1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l16 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l17 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l18 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {twice the pull-up width for writes at 1.1 V} 1660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MA2 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l20 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l21 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l22 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {matched to MA1} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MR1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l24 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 330 0 1 {name=l26 sig_type=std_logic lab=RM}
C {devices/lab_pin.sym} 20 300 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {switch and cascode, low threshold keeps MR2 saturated at 1.1 V} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MR2 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 420 270 0 1 {name=l28 sig_type=std_logic lab=RM}
C {devices/lab_pin.sym} 380 300 0 0 {name=l29 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 420 330 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {sets I_u, 13 um2 for matching, W/L fits V_RWL under 0.92 V} 460 340 0 0 0.2 0.2 {}
