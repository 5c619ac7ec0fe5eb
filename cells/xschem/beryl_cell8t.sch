v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beryl_cell8t  6T bitcell with a two-NMOS read port} -60 -460 0 0 0.6 0.6 {}
T {Write access} -40 -280 0 0 0.4 0.4 {}
T {twice the pull-up width
for writes at 1.1 V} 130 186 0 0 0.2 0.2 {}
T {Storage latch} 360 -280 0 0 0.4 0.4 {}
T {weak pull-up, the access
device must win at fs_hot} 300 -70 0 0 0.2 0.2 {}
T {hold only, no read goes
through the latch} 300 210 0 0 0.2 0.2 {}
T {matched to MP1} 700 -70 0 0 0.2 0.2 {}
T {matched to MN1} 700 210 0 0 0.2 0.2 {}
T {matched to MA1} 680 346 0 0 0.2 0.2 {}
T {Read port} 940 -280 0 0 0.4 0.4 {}
T {switch and cascode, low
threshold keeps MR2
saturated at 1.1 V} 1050 26 0 0 0.2 0.2 {}
T {sets I_u, 13 um2 for
matching, W/L fits
V_RWL under 0.92 V} 1050 306 0 0 0.2 0.2 {}
N -60 -200 840 -200 {lab=VDD}
N -60 480 1240 480 {lab=VSS}
N -60 160 80 160 {lab=WWL}
N 120 190 120 320 {lab=WBL}
N 120 320 -60 320 {lab=WBL}
N 120 160 260 160 {lab=VSS}
N 260 160 260 480 {lab=VSS}
N 120 130 120 80 {lab=Q}
N 120 80 460 80 {lab=Q}
N 460 -200 460 -30 {lab=VDD}
N 460 0 460 -30 {lab=VDD}
N 460 30 460 130 {lab=Q}
N 460 160 460 190 {lab=VSS}
N 460 190 460 480 {lab=VSS}
N 500 0 500 160 {lab=QB}
N 840 -200 840 -30 {lab=VDD}
N 840 0 840 -30 {lab=VDD}
N 840 30 840 130 {lab=QB}
N 840 160 840 190 {lab=VSS}
N 840 190 840 480 {lab=VSS}
N 840 80 500 80 {lab=QB}
N 880 0 880 160 {lab=Q}
N 660 290 660 80 {lab=QB}
N 580 320 620 320 {lab=WWL}
N 660 320 800 320 {lab=VSS}
N 800 320 800 480 {lab=VSS}
N 660 350 660 420 {lab=WBLB}
N 880 0 1000 0 {lab=Q}
N 1040 -30 1040 -80 {lab=RBL}
N 1040 -80 1240 -80 {lab=RBL}
N 1040 30 1040 250 {lab=RM}
N 1040 280 1040 310 {lab=VSS}
N 1040 310 1040 480 {lab=VSS}
N 920 280 1000 280 {lab=RWL}
N 1040 0 1240 0 {lab=VSS}
N 1240 0 1240 480 {lab=VSS}
C {devices/ipin.sym} -60 160 0 0 {name=p0 lab=WWL}
C {devices/iopin.sym} -60 320 0 1 {name=p1 lab=WBL}
C {devices/iopin.sym} 660 420 0 0 {name=p2 lab=WBLB}
C {devices/ipin.sym} 920 280 0 0 {name=p3 lab=RWL}
C {devices/opin.sym} 1240 -80 0 0 {name=p4 lab=RBL}
C {devices/iopin.sym} -60 -200 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -60 480 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=MA1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 W=0.84 L=0.15 nf=1}
C {devices/lab_wire.sym} 300 80 0 0 {name=l1 sig_type=std_logic lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 1 {name=MP1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 480 160 0 1 {name=MN1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.15 nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 860 0 0 1 {name=MP2 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 860 160 0 1 {name=MN2 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.15 nf=1}
C {devices/lab_wire.sym} 560 80 0 0 {name=l2 sig_type=std_logic lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 640 320 0 0 {name=MA2 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 580 320 0 0 {name=l3 sig_type=std_logic lab=WWL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 0 0 0 {name=MR1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {devices/lab_wire.sym} 940 0 0 0 {name=l4 sig_type=std_logic lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 1020 280 0 0 {name=MR2 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 1040 200 0 0 {name=l5 sig_type=std_logic lab=RM}
