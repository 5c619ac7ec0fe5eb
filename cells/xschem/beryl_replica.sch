v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schematic.py from beryl_replica.txt; edit that file, not this one.} 0 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p0 lab=IREF}
C {devices/iopin.sym} 160 -100 0 0 {name=p1 lab=RANGE}
C {devices/iopin.sym} 320 -100 0 0 {name=p2 lab=VRWL}
C {devices/iopin.sym} 480 -100 0 0 {name=p3 lab=VFREF}
C {devices/iopin.sym} 640 -100 0 0 {name=p4 lab=NBIAS}
C {devices/iopin.sym} 800 -100 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 960 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPR model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 130 0 1 {name=l0 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l1 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 20 70 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 100 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {minimum, static} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNR model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 420 70 0 1 {name=l4 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 380 100 0 0 {name=l5 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 420 130 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {minimum, static} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=MU0 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 820 70 0 1 {name=l8 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 780 100 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 130 0 1 {name=l10 sig_type=std_logic lab=RM0}
C {devices/lab_pin.sym} 820 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {as the cell's read port} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=ML0 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l12 sig_type=std_logic lab=RM0}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l13 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {as the cell's read port} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 100 0 0 {name=MU1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l16 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l18 sig_type=std_logic lab=RM1}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=ML1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l20 sig_type=std_logic lab=RM1}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l21 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MU2 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l24 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 330 0 1 {name=l26 sig_type=std_logic lab=RM2}
C {devices/lab_pin.sym} 20 300 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=ML2 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 420 270 0 1 {name=l28 sig_type=std_logic lab=RM2}
C {devices/lab_pin.sym} 380 300 0 0 {name=l29 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 420 330 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MU3 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 820 270 0 1 {name=l32 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 780 300 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 330 0 1 {name=l34 sig_type=std_logic lab=RM3}
C {devices/lab_pin.sym} 820 300 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=ML3 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l36 sig_type=std_logic lab=RM3}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l37 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=MU4 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l40 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l41 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l42 sig_type=std_logic lab=RM4}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=ML4 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l44 sig_type=std_logic lab=RM4}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l45 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MU5 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l48 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 500 0 0 {name=l49 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 20 530 0 1 {name=l50 sig_type=std_logic lab=RM5}
C {devices/lab_pin.sym} 20 500 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=ML5 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 420 470 0 1 {name=l52 sig_type=std_logic lab=RM5}
C {devices/lab_pin.sym} 380 500 0 0 {name=l53 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 420 530 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 500 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=MU6 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 820 470 0 1 {name=l56 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 780 500 0 0 {name=l57 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 820 530 0 1 {name=l58 sig_type=std_logic lab=RM6}
C {devices/lab_pin.sym} 820 500 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=ML6 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l60 sig_type=std_logic lab=RM6}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l61 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 500 0 0 {name=MU7 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l64 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l65 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l66 sig_type=std_logic lab=RM7}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=ML7 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l68 sig_type=std_logic lab=RM7}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l69 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=MU8 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 670 0 1 {name=l72 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 700 0 0 {name=l73 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 20 730 0 1 {name=l74 sig_type=std_logic lab=RM8}
C {devices/lab_pin.sym} 20 700 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=ML8 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 420 670 0 1 {name=l76 sig_type=std_logic lab=RM8}
C {devices/lab_pin.sym} 380 700 0 0 {name=l77 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 420 730 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 700 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 700 0 0 {name=MU9 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 820 670 0 1 {name=l80 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 780 700 0 0 {name=l81 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 820 730 0 1 {name=l82 sig_type=std_logic lab=RM9}
C {devices/lab_pin.sym} 820 700 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=ML9 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l84 sig_type=std_logic lab=RM9}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l85 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 700 0 0 {name=MU10 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l88 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l89 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l90 sig_type=std_logic lab=RM10}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=ML10 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l92 sig_type=std_logic lab=RM10}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l93 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MU11 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 870 0 1 {name=l96 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 900 0 0 {name=l97 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 20 930 0 1 {name=l98 sig_type=std_logic lab=RM11}
C {devices/lab_pin.sym} 20 900 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=ML11 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 420 870 0 1 {name=l100 sig_type=std_logic lab=RM11}
C {devices/lab_pin.sym} 380 900 0 0 {name=l101 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 420 930 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 900 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=MU12 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 820 870 0 1 {name=l104 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 780 900 0 0 {name=l105 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 820 930 0 1 {name=l106 sig_type=std_logic lab=RM12}
C {devices/lab_pin.sym} 820 900 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=ML12 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l108 sig_type=std_logic lab=RM12}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l109 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=MU13 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l112 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l113 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l114 sig_type=std_logic lab=RM13}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=ML13 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l116 sig_type=std_logic lab=RM13}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l117 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=MU14 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l120 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l121 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l122 sig_type=std_logic lab=RM14}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=ML14 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l124 sig_type=std_logic lab=RM14}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l125 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1100 0 0 {name=MU15 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l128 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l129 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l130 sig_type=std_logic lab=RM15}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=ML15 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l132 sig_type=std_logic lab=RM15}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l133 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1100 0 0 {name=MFU0 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l136 sig_type=std_logic lab=VFREF}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l138 sig_type=std_logic lab=MFM0}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {half a read port: two of its current devices in series} 1660 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=MFA0 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l140 sig_type=std_logic lab=MFM0}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l141 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 2020 1130 0 1 {name=l142 sig_type=std_logic lab=MFN0}
C {devices/lab_pin.sym} 2020 1100 0 1 {name=l143 sig_type=std_logic lab=VSS}
T {half a read port: two of its current devices in series} 2060 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MFB0 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l144 sig_type=std_logic lab=MFN0}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l145 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {half a read port: two of its current devices in series} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1300 0 0 {name=MFU1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l148 sig_type=std_logic lab=VFREF}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l149 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l150 sig_type=std_logic lab=MFM1}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MFA1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l152 sig_type=std_logic lab=MFM1}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l153 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l154 sig_type=std_logic lab=MFN1}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MFB1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l156 sig_type=std_logic lab=MFN1}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l157 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1300 0 0 {name=MFU2 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l160 sig_type=std_logic lab=VFREF}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l161 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l162 sig_type=std_logic lab=MFM2}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=MFA2 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 2020 1270 0 1 {name=l164 sig_type=std_logic lab=MFM2}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l165 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 2020 1330 0 1 {name=l166 sig_type=std_logic lab=MFN2}
C {devices/lab_pin.sym} 2020 1300 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MFB2 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l168 sig_type=std_logic lab=MFN2}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l169 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1500 0 0 {name=MFU3 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l172 sig_type=std_logic lab=VFREF}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l173 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l174 sig_type=std_logic lab=MFM3}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MFA3 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l176 sig_type=std_logic lab=MFM3}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l177 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l178 sig_type=std_logic lab=MFN3}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MFB3 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l180 sig_type=std_logic lab=MFN3}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l181 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 1500 0 0 {name=R1 model=res_high_po spiceprefix=X W=0.35 L=51 mult=1}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l185 sig_type=std_logic lab=VFREF}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l186 sig_type=std_logic lab=VSS}
T {50 kOhm, with R2 46 kOhm seen by the 2 uA} 1660 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1500 0 0 {name=R2 model=res_high_po spiceprefix=X W=0.35 L=616 mult=1}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l187 sig_type=std_logic lab=VFREF}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l189 sig_type=std_logic lab=VSS}
T {600 kOhm, 0.075 of VDD across R1} 2060 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1700 0 0 {name=CF model=cap_mim_m3_1 spiceprefix=X W=27 L=27 MF=1}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l190 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l191 sig_type=std_logic lab=VFREF}
T {keeps V_RWL off V_F above 1 Mrad/s} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1700 0 0 {name=CF2 model=cap_mim_m3_1 spiceprefix=X W=27 L=27 MF=1}
C {devices/lab_pin.sym} 400 1670 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 1730 0 0 {name=l193 sig_type=std_logic lab=VFREF}
T {second half of CF} 460 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1700 0 0 {name=MBU0 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 820 1670 0 1 {name=l194 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1730 0 1 {name=l196 sig_type=std_logic lab=MBM0}
C {devices/lab_pin.sym} 820 1700 0 1 {name=l197 sig_type=std_logic lab=VSS}
T {half a read port: two of its current devices in series} 860 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1700 0 0 {name=MBA0 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 1220 1670 0 1 {name=l198 sig_type=std_logic lab=MBM0}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l199 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 1220 1730 0 1 {name=l200 sig_type=std_logic lab=MBN0}
C {devices/lab_pin.sym} 1220 1700 0 1 {name=l201 sig_type=std_logic lab=VSS}
T {half a read port: two of its current devices in series} 1260 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1700 0 0 {name=MBB0 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 1620 1670 0 1 {name=l202 sig_type=std_logic lab=MBN0}
C {devices/lab_pin.sym} 1580 1700 0 0 {name=l203 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 1620 1730 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1700 0 1 {name=l205 sig_type=std_logic lab=VSS}
T {half a read port: two of its current devices in series} 1660 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1700 0 0 {name=MBU1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 2020 1670 0 1 {name=l206 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1980 1700 0 0 {name=l207 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 2020 1730 0 1 {name=l208 sig_type=std_logic lab=MBM1}
C {devices/lab_pin.sym} 2020 1700 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MBA1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l210 sig_type=std_logic lab=MBM1}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l211 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l212 sig_type=std_logic lab=MBN1}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1900 0 0 {name=MBB1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 420 1870 0 1 {name=l214 sig_type=std_logic lab=MBN1}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l215 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 420 1930 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1900 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1900 0 0 {name=MBU2 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 820 1870 0 1 {name=l218 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 780 1900 0 0 {name=l219 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 820 1930 0 1 {name=l220 sig_type=std_logic lab=MBM2}
C {devices/lab_pin.sym} 820 1900 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=MBA2 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 1220 1870 0 1 {name=l222 sig_type=std_logic lab=MBM2}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l223 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 1220 1930 0 1 {name=l224 sig_type=std_logic lab=MBN2}
C {devices/lab_pin.sym} 1220 1900 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1900 0 0 {name=MBB2 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 1620 1870 0 1 {name=l226 sig_type=std_logic lab=MBN2}
C {devices/lab_pin.sym} 1580 1900 0 0 {name=l227 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 1620 1930 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1900 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1900 0 0 {name=MBU3 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 2020 1870 0 1 {name=l230 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1980 1900 0 0 {name=l231 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 2020 1930 0 1 {name=l232 sig_type=std_logic lab=MBM3}
C {devices/lab_pin.sym} 2020 1900 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MBA3 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l234 sig_type=std_logic lab=MBM3}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l235 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l236 sig_type=std_logic lab=MBN3}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MBB3 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l238 sig_type=std_logic lab=MBN3}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l239 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2100 0 0 {name=MP0 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=2 nf=1}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l242 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l243 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l245 sig_type=std_logic lab=VDD}
T {low threshold leaves the ports above 0.65 V of drain} 860 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2100 0 0 {name=MP1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=2 nf=1}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l246 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l247 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l249 sig_type=std_logic lab=VDD}
T {matched to MP0} 1260 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=MN0 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=2 nf=1}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l250 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l251 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=l253 sig_type=std_logic lab=VSS}
T {the W=2 L=2 reference of every NBIAS user} 1660 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2100 0 0 {name=MSP model=pfet_01v8_lvt spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=20 nf=1}
C {devices/lab_pin.sym} 2020 2130 0 1 {name=l254 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 2070 0 1 {name=l256 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 2100 0 1 {name=l257 sig_type=std_logic lab=VDD}
T {crude 0.1 to 0.5 uA, runs before NBIAS} 2060 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=MSB model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=4 nf=1}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l258 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l259 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l261 sig_type=std_logic lab=VSS}
T {diode of the start-up currents} 60 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2300 0 0 {name=MST model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=8 nf=1}
C {devices/lab_pin.sym} 420 2270 0 1 {name=l262 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 380 2300 0 0 {name=l263 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 420 2330 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 2300 0 1 {name=l265 sig_type=std_logic lab=VSS}
T {comparator tail, half of MSB} 460 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2300 0 0 {name=MSA model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=1 nf=1}
C {devices/lab_pin.sym} 820 2270 0 1 {name=l266 sig_type=std_logic lab=SUB}
C {devices/lab_pin.sym} 780 2300 0 0 {name=l267 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 820 2330 0 1 {name=l268 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 820 2300 0 1 {name=l269 sig_type=std_logic lab=VSS}
T {IREF side} 860 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2300 0 0 {name=MSC model=nfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 W=3 L=1 nf=1}
C {devices/lab_pin.sym} 1220 2270 0 1 {name=l270 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 1180 2300 0 0 {name=l271 sig_type=std_logic lab=VFREF}
C {devices/lab_pin.sym} 1220 2330 0 1 {name=l272 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1220 2300 0 1 {name=l273 sig_type=std_logic lab=VSS}
T {V_F side, three times MSA for the offset} 1260 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2300 0 0 {name=MSL model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=1 nf=1}
C {devices/lab_pin.sym} 1620 2330 0 1 {name=l274 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 1580 2300 0 0 {name=l275 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 1620 2270 0 1 {name=l276 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 2300 0 1 {name=l277 sig_type=std_logic lab=VDD}
T {mirror diode} 1660 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2300 0 0 {name=MSM model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=1 nf=1}
C {devices/lab_pin.sym} 2020 2330 0 1 {name=l278 sig_type=std_logic lab=SUB}
C {devices/lab_pin.sym} 1980 2300 0 0 {name=l279 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 2020 2270 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 2300 0 1 {name=l281 sig_type=std_logic lab=VDD}
T {mirror output, holds SUB near VDD in regulation} 2060 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2500 0 0 {name=MS2 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.5 nf=1}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l282 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l283 sig_type=std_logic lab=SUB}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l284 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2500 0 1 {name=l285 sig_type=std_logic lab=VDD}
T {second stage, SUB swings only down to about 0.5 V} 60 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2500 0 0 {name=MSK model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=1 nf=1}
C {devices/lab_pin.sym} 420 2470 0 1 {name=l286 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 380 2500 0 0 {name=l287 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 420 2530 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 2500 0 1 {name=l289 sig_type=std_logic lab=VSS}
T {four times the crude current} 460 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2500 0 0 {name=MS3 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.5 nf=1}
C {devices/lab_pin.sym} 820 2470 0 1 {name=l290 sig_type=std_logic lab=SUP}
C {devices/lab_pin.sym} 780 2500 0 0 {name=l291 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 820 2530 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 2500 0 1 {name=l293 sig_type=std_logic lab=VSS}
T {third stage} 860 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2500 0 0 {name=MSQ model=pfet_01v8_lvt spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=20 nf=1}
C {devices/lab_pin.sym} 1220 2530 0 1 {name=l294 sig_type=std_logic lab=SUP}
C {devices/lab_pin.sym} 1180 2500 0 0 {name=l295 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 2470 0 1 {name=l296 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 2500 0 1 {name=l297 sig_type=std_logic lab=VDD}
T {crude pull-up, as MSP} 1260 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2500 0 0 {name=MSI model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=2 nf=1}
C {devices/lab_pin.sym} 1620 2530 0 1 {name=l298 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1580 2500 0 0 {name=l299 sig_type=std_logic lab=SUP}
C {devices/lab_pin.sym} 1620 2470 0 1 {name=l300 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 2500 0 1 {name=l301 sig_type=std_logic lab=VDD}
T {3 to 7 uA into the OTA output while SUP is low} 1660 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2500 0 0 {name=MT model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=2 nf=1}
C {devices/lab_pin.sym} 2020 2470 0 1 {name=l302 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1980 2500 0 0 {name=l303 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2020 2530 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 2500 0 1 {name=l305 sig_type=std_logic lab=VSS}
T {2 uA tail} 2060 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MN1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=1 nf=1}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l306 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l307 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l308 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l309 sig_type=std_logic lab=VSS}
T {weak inversion at 1 uA} 60 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2700 0 0 {name=MN2 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=1 nf=1}
C {devices/lab_pin.sym} 420 2670 0 1 {name=l310 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l311 sig_type=std_logic lab=VFREF}
C {devices/lab_pin.sym} 420 2730 0 1 {name=l312 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 2700 0 1 {name=l313 sig_type=std_logic lab=VSS}
T {matched to MN1} 460 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2700 0 0 {name=MP2 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=1 nf=1}
C {devices/lab_pin.sym} 820 2730 0 1 {name=l314 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l315 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 820 2670 0 1 {name=l316 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 2700 0 1 {name=l317 sig_type=std_logic lab=VDD}
T {low threshold gives the input pair drain room} 860 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2700 0 0 {name=MP3 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=1 nf=1}
C {devices/lab_pin.sym} 1220 2730 0 1 {name=l318 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l319 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1220 2670 0 1 {name=l320 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 2700 0 1 {name=l321 sig_type=std_logic lab=VDD}
T {output swings to 0.18 V below VDD} 1260 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2700 0 0 {name=MDN model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=8 nf=1}
C {devices/lab_pin.sym} 1620 2670 0 1 {name=l322 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l323 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1620 2730 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 2700 0 1 {name=l325 sig_type=std_logic lab=VSS}
T {about 0.1 uA, 3 mV of input offset} 1660 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2700 0 0 {name=RS model=res_high_po spiceprefix=X W=0.35 L=1.3 mult=1}
C {devices/lab_pin.sym} 2000 2670 0 0 {name=l326 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2000 2730 0 0 {name=l327 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 1980 2700 0 0 {name=l328 sig_type=std_logic lab=VSS}
T {2 kOhm, negligible against the OTA output} 2060 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2900 0 0 {name=RZ model=res_high_po spiceprefix=X W=0.35 L=15 mult=1}
C {devices/lab_pin.sym} 0 2870 0 0 {name=l329 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 0 2930 0 0 {name=l330 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l331 sig_type=std_logic lab=VSS}
T {15 kOhm, above 1/gm of 4 replica ports} 60 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2900 0 0 {name=CM model=cap_mim_m3_1 spiceprefix=X W=27 L=27 MF=1}
C {devices/lab_pin.sym} 400 2870 0 0 {name=l332 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 400 2930 0 0 {name=l333 sig_type=std_logic lab=IREF}
T {3 pF with CM2 for a 10 Mrad/s crossover} 460 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2900 0 0 {name=CM2 model=cap_mim_m3_1 spiceprefix=X W=27 L=27 MF=1}
C {devices/lab_pin.sym} 800 2870 0 0 {name=l334 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 800 2930 0 0 {name=l335 sig_type=std_logic lab=IREF}
T {second half of CM} 860 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2900 0 0 {name=CK model=cap_mim_m3_1 spiceprefix=X W=27 L=27 MF=1}
C {devices/lab_pin.sym} 1200 2870 0 0 {name=l336 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 1200 2930 0 0 {name=l337 sig_type=std_logic lab=RANGE}
T {1.5 pF, 0.15 of VDD on V_RWL} 1260 2940 0 0 0.2 0.2 {}
