v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schematic.py from beryl_mirror_core.txt; edit that file, not this one.} 0 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p0 lab=RBL}
C {devices/iopin.sym} 160 -100 0 0 {name=p1 lab=G}
C {devices/iopin.sym} 320 -100 0 0 {name=p2 lab=SRV}
C {devices/iopin.sym} 480 -100 0 0 {name=p3 lab=QRSTB}
C {devices/iopin.sym} 640 -100 0 0 {name=p4 lab=CB}
C {devices/iopin.sym} 800 -100 0 0 {name=p5 lab=OUTA}
C {devices/iopin.sym} 960 -100 0 0 {name=p6 lab=OUTB}
C {devices/iopin.sym} 1120 -100 0 0 {name=p7 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MI0T model=pfet_01v8_lvt spiceprefix=X ad=92.8 as=95.7 pd=658.6 ps=679.1 nrd=0.0004531 nrs=0.0004531 W=640 L=1.6 nf=64}
C {devices/lab_pin.sym} 20 70 0 1 {name=l0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 130 0 1 {name=l1 sig_type=std_logic lab=IN0}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 100 0 1 {name=l3 sig_type=std_logic lab=RBL}
T {top half, 64 fingers of 10 um; composite IC about 0.9 at 20 uA} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MI0C model=pfet_01v8_lvt spiceprefix=X ad=92.8 as=95.7 pd=658.6 ps=679.1 nrd=0.0004531 nrs=0.0004531 W=640 L=0.8 nf=64}
C {devices/lab_pin.sym} 420 70 0 1 {name=l4 sig_type=std_logic lab=IN0}
C {devices/lab_pin.sym} 420 130 0 1 {name=l5 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 380 100 0 0 {name=l6 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 420 100 0 1 {name=l7 sig_type=std_logic lab=RBL}
T {cascode half, self-cascode ratio 2} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=MI1T model=pfet_01v8_lvt spiceprefix=X ad=92.8 as=95.7 pd=658.6 ps=679.1 nrd=0.0004531 nrs=0.0004531 W=640 L=1.6 nf=64}
C {devices/lab_pin.sym} 820 70 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 130 0 1 {name=l9 sig_type=std_logic lab=IN1}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 820 100 0 1 {name=l11 sig_type=std_logic lab=RBL}
T {as MI0T} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=MI1C model=pfet_01v8_lvt spiceprefix=X ad=92.8 as=95.7 pd=658.6 ps=679.1 nrd=0.0004531 nrs=0.0004531 W=640 L=0.8 nf=64}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l12 sig_type=std_logic lab=IN1}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l13 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l14 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l15 sig_type=std_logic lab=RBL}
T {as MI0C} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 100 0 0 {name=MI2T model=pfet_01v8_lvt spiceprefix=X ad=92.8 as=95.7 pd=658.6 ps=679.1 nrd=0.0004531 nrs=0.0004531 W=640 L=1.6 nf=64}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l17 sig_type=std_logic lab=IN2}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l18 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l19 sig_type=std_logic lab=RBL}
T {as MI0T} 1660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 100 0 0 {name=MI2C model=pfet_01v8_lvt spiceprefix=X ad=92.8 as=95.7 pd=658.6 ps=679.1 nrd=0.0004531 nrs=0.0004531 W=640 L=0.8 nf=64}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l20 sig_type=std_logic lab=IN2}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l21 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l22 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l23 sig_type=std_logic lab=RBL}
T {as MI0C} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MI3T model=pfet_01v8_lvt spiceprefix=X ad=92.8 as=95.7 pd=658.6 ps=679.1 nrd=0.0004531 nrs=0.0004531 W=640 L=1.6 nf=64}
C {devices/lab_pin.sym} 20 270 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=IN3}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 300 0 1 {name=l27 sig_type=std_logic lab=RBL}
T {as MI0T} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MI3C model=pfet_01v8_lvt spiceprefix=X ad=92.8 as=95.7 pd=658.6 ps=679.1 nrd=0.0004531 nrs=0.0004531 W=640 L=0.8 nf=64}
C {devices/lab_pin.sym} 420 270 0 1 {name=l28 sig_type=std_logic lab=IN3}
C {devices/lab_pin.sym} 420 330 0 1 {name=l29 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 420 300 0 1 {name=l31 sig_type=std_logic lab=RBL}
T {as MI0C} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MA0T model=pfet_01v8_lvt spiceprefix=X ad=92.8 as=95.7 pd=658.6 ps=679.1 nrd=0.0004531 nrs=0.0004531 W=640 L=1.6 nf=64}
C {devices/lab_pin.sym} 820 270 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 330 0 1 {name=l33 sig_type=std_logic lab=NA0}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 820 300 0 1 {name=l35 sig_type=std_logic lab=RBL}
T {as MI0T} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MA0C model=pfet_01v8_lvt spiceprefix=X ad=92.8 as=95.7 pd=658.6 ps=679.1 nrd=0.0004531 nrs=0.0004531 W=640 L=0.8 nf=64}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l36 sig_type=std_logic lab=NA0}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l37 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l39 sig_type=std_logic lab=RBL}
T {as MI0C} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=MB0T model=pfet_01v8_lvt spiceprefix=X ad=92.8 as=95.7 pd=658.6 ps=679.1 nrd=0.0004531 nrs=0.0004531 W=640 L=1.6 nf=64}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l41 sig_type=std_logic lab=NB0}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l43 sig_type=std_logic lab=RBL}
T {as MI0T} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MB0C model=pfet_01v8_lvt spiceprefix=X ad=92.8 as=95.7 pd=658.6 ps=679.1 nrd=0.0004531 nrs=0.0004531 W=640 L=0.8 nf=64}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l44 sig_type=std_logic lab=NB0}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l45 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l47 sig_type=std_logic lab=RBL}
T {as MI0C} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MB1T model=pfet_01v8_lvt spiceprefix=X ad=92.8 as=95.7 pd=658.6 ps=679.1 nrd=0.0004531 nrs=0.0004531 W=640 L=1.6 nf=64}
C {devices/lab_pin.sym} 20 470 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 530 0 1 {name=l49 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 500 0 1 {name=l51 sig_type=std_logic lab=RBL}
T {as MI0T} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=MB1C model=pfet_01v8_lvt spiceprefix=X ad=92.8 as=95.7 pd=658.6 ps=679.1 nrd=0.0004531 nrs=0.0004531 W=640 L=0.8 nf=64}
C {devices/lab_pin.sym} 420 470 0 1 {name=l52 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} 420 530 0 1 {name=l53 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 380 500 0 0 {name=l54 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 420 500 0 1 {name=l55 sig_type=std_logic lab=RBL}
T {as MI0C} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=MB2T model=pfet_01v8_lvt spiceprefix=X ad=92.8 as=95.7 pd=658.6 ps=679.1 nrd=0.0004531 nrs=0.0004531 W=640 L=1.6 nf=64}
C {devices/lab_pin.sym} 820 470 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 530 0 1 {name=l57 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 780 500 0 0 {name=l58 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 820 500 0 1 {name=l59 sig_type=std_logic lab=RBL}
T {as MI0T} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MB2C model=pfet_01v8_lvt spiceprefix=X ad=92.8 as=95.7 pd=658.6 ps=679.1 nrd=0.0004531 nrs=0.0004531 W=640 L=0.8 nf=64}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l60 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l61 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l62 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l63 sig_type=std_logic lab=RBL}
T {as MI0C} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 500 0 0 {name=MCA model=pfet_01v8_lvt spiceprefix=X ad=34.8 as=37.7 pd=247 ps=267.5 nrd=0.001208 nrs=0.001208 W=240 L=2 nf=24}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l64 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l65 sig_type=std_logic lab=OUTA}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l66 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l67 sig_type=std_logic lab=NA}
T {eight times the bias replica in the servo, equal current density; L=2 for about 10 MOhm at 20 uA} 1660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 500 0 0 {name=MCB model=pfet_01v8_lvt spiceprefix=X ad=104.4 as=107.3 pd=740.9 ps=761.5 nrd=0.0004028 nrs=0.0004028 W=720 L=2 nf=72}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l68 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l69 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l70 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l71 sig_type=std_logic lab=NB}
T {three times MCA} 2060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CC0 model=cap_mim_m3_1 spiceprefix=X W=28 L=28 MF=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l72 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 0 730 0 0 {name=l73 sig_type=std_logic lab=RBL}
T {1.6 pF each; the units' gate-to-well capacitance gives most of the coupling} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 700 0 0 {name=CC1 model=cap_mim_m3_1 spiceprefix=X W=28 L=28 MF=1}
C {devices/lab_pin.sym} 400 670 0 0 {name=l74 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 400 730 0 0 {name=l75 sig_type=std_logic lab=RBL}
T {as CC0} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=CC2 model=cap_mim_m3_1 spiceprefix=X W=28 L=28 MF=1}
C {devices/lab_pin.sym} 800 670 0 0 {name=l76 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 800 730 0 0 {name=l77 sig_type=std_logic lab=RBL}
T {as CC0} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=CC3 model=cap_mim_m3_1 spiceprefix=X W=28 L=28 MF=1}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l78 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l79 sig_type=std_logic lab=RBL}
T {as CC0} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MR model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=8 nf=1}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l80 sig_type=std_logic lab=SRV}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l81 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {cutoff pfet, leakage only, sets G between samples} 1660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 700 0 0 {name=MQ model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=0.35 nf=1}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l84 sig_type=std_logic lab=SRV}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l85 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l86 sig_type=std_logic lab=QRSTB}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {QRST switch, pfet side for G near VDD} 2060 740 0 0 0.2 0.2 {}
