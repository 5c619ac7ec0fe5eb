v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schematic.py from beryl_rwl_driver.txt; edit that file, not this one.} 0 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p0 lab=ACT}
C {devices/iopin.sym} 160 -100 0 0 {name=p1 lab=VRWL}
C {devices/iopin.sym} 320 -100 0 0 {name=p2 lab=RWL}
C {devices/iopin.sym} 480 -100 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 640 -100 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPI model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 130 0 1 {name=l0 sig_type=std_logic lab=ACTB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l1 sig_type=std_logic lab=ACT}
C {devices/lab_pin.sym} 20 70 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 100 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {minimum, drives two gates} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNI model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 420 70 0 1 {name=l4 sig_type=std_logic lab=ACTB}
C {devices/lab_pin.sym} 380 100 0 0 {name=l5 sig_type=std_logic lab=ACT}
C {devices/lab_pin.sym} 420 130 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {minimum} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=MPT model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=0.35 nf=1}
C {devices/lab_pin.sym} 820 130 0 1 {name=l8 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 780 100 0 0 {name=l9 sig_type=std_logic lab=ACTB}
C {devices/lab_pin.sym} 820 70 0 1 {name=l10 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 820 100 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {low threshold, V_RWL is as low as 0.68 V at sf_cold} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=MNT model=nfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=0.15 nf=1}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l12 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l13 sig_type=std_logic lab=ACT}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l14 sig_type=std_logic lab=VRWL}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {low threshold, carries V_RWL at the slow pfet corners} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MND model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l16 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l17 sig_type=std_logic lab=ACTB}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {minimum, holds an idle row at VSS} 1660 140 0 0 0.2 0.2 {}
