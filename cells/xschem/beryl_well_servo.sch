v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beryl_well_servo  holds the bitline V_F below VDD} -1700 -920 0 0 0.6 0.6 {}
T {Tail that tracks the bitline current} -1620 -760 0 0 0.4 0.4 {}
T {The right-half-plane zero rises with the units' gm, so the
tail grows with the bitline current. The tracking unit shares
G and the RBL well with the mirror units, so it follows the
bitline current in every phase.} -1620 -700 0 0 0.25 0.25 {}
T {an eighth of a mirror
unit, top half} -1550 -334 0 0 0.2 0.2 {}
T {an eighth of a mirror
unit, cascode half} -1550 -174 0 0 0.2 0.2 {}
T {diode, a 32nd of
the bitline current} -1550 226 0 0 0.2 0.2 {}
T {Output cascode bias} -1020 -760 0 0 0.4 0.4 {}
T {MCR is a replica of the output cascodes at an eighth of a
unit's current, with its source on RBL, so CB is one V_SG
below the input units' drain. MCU puts back into RBL the
current that MCR takes out, so the input units carry the
bitline current alone.} -1020 -700 0 0 0.25 0.25 {}
T {as MKT, drain on RBL
like the input units} -830 -440 0 0 0.2 0.2 {}
T {as MKC} -830 -146 0 0 0.2 0.2 {}
T {an eighth of
MCA in the core} -830 26 0 0 0.2 0.2 {}
T {as MK1, an eighth of
a unit's current} -830 226 0 0 0.2 0.2 {}
T {Input pair} -60 -600 0 0 0.4 0.4 {}
T {low threshold: a standard pfet
needs about 1 V of V_SG here} 30 -430 0 0 0.2 0.2 {}
T {matched
to M3} 270 -310 0 0 0.2 0.2 {}
T {wide enough to leave the tracking
tail 0.3 V at 16 cells, 1.1 V} 30 -94 0 0 0.2 0.2 {}
T {matched
to M1} 280 -180 0 0 0.2 0.2 {}
T {2 uA from the
replica bias} 90 106 0 0 0.2 0.2 {}
T {five times MK1, 5/32 of the
bitline current into the tail} 230 160 0 0 0.2 0.2 {}
T {Output mirrors, G swings from 0.5 V
to near VDD over the corners} 520 -630 0 0 0.4 0.4 {}
T {one to one, a higher
ratio costs phase
margin at zero cells} -380 -334 0 0 0.2 0.2 {}
T {pull-down
mirror diode} -340 266 0 0 0.2 0.2 {}
T {pull-up, one to one like M6,
wide to reach G near VDD
at fs_hot} 650 -254 0 0 0.2 0.2 {}
T {pull-down} 650 186 0 0 0.2 0.2 {}
T {cut while QRST is
released, so SRV
floats with G} 650 -394 0 0 0.2 0.2 {}
T {cut while QRST is
released, so SRV
floats with G} 650 326 0 0 0.2 0.2 {}
N -1700 -500 640 -500 {lab=VDD}
N -1700 400 640 400 {lab=VSS}
N -1420 -500 -1420 -390 {lab=VDD}
N -1420 -330 -1420 -230 {lab=KN}
N -1420 -170 -1420 170 {lab=TRK}
N -1380 200 -1380 120 {lab=TRK}
N -1380 120 -1420 120 {lab=TRK}
N -1420 200 -1420 230 {lab=VSS}
N -1420 230 -1420 400 {lab=VSS}
N -1420 -360 -1560 -360 {lab=RBL}
N -1560 -360 -1560 -200 {lab=RBL}
N -1560 -200 -1420 -200 {lab=RBL}
N -1560 -280 -1600 -280 {lab=RBL}
N -1380 -360 -880 -360 {lab=G}
N -1380 -200 -880 -200 {lab=G}
N -1120 -360 -1120 -200 {lab=G}
N -1120 -200 -1120 -60 {lab=G}
N -1120 -60 -1180 -60 {lab=G}
N -840 -500 -840 -390 {lab=VDD}
N -840 -330 -840 -230 {lab=UN}
N -840 -170 -840 -30 {lab=RBL}
N -840 30 -840 170 {lab=CB}
N -880 0 -880 100 {lab=CB}
N -880 100 -840 100 {lab=CB}
N -1380 200 -880 200 {lab=TRK}
N -840 200 -840 230 {lab=VSS}
N -840 230 -840 400 {lab=VSS}
N -840 -360 -640 -360 {lab=RBL}
N -840 -200 -640 -200 {lab=RBL}
N -840 0 -640 0 {lab=RBL}
N -640 -360 -640 0 {lab=RBL}
N -840 -100 -640 -100 {lab=RBL}
N -640 -100 -540 -100 {lab=RBL}
N -840 100 -540 100 {lab=CB}
N 20 -360 20 -390 {lab=VDD}
N 20 -390 20 -500 {lab=VDD}
N 20 -330 20 -150 {lab=DA}
N 380 -360 380 -390 {lab=VDD}
N 380 -390 380 -500 {lab=VDD}
N 380 -330 380 -150 {lab=DB}
N -20 -360 -20 -280 {lab=DA}
N -20 -280 20 -280 {lab=DA}
N 420 -360 420 -280 {lab=DB}
N 420 -280 380 -280 {lab=DB}
N 20 -120 380 -120 {lab=VSS}
N 20 -90 20 -40 {lab=TAIL}
N 20 -40 380 -40 {lab=TAIL}
N 380 -40 380 -90 {lab=TAIL}
N -120 -120 -20 -120 {lab=VFREF}
N 420 -120 460 -120 {lab=RBL}
N 80 50 80 -40 {lab=TAIL}
N 320 50 320 -40 {lab=TAIL}
N 80 80 80 110 {lab=VSS}
N 80 110 80 400 {lab=VSS}
N 320 80 320 110 {lab=VSS}
N 320 110 320 400 {lab=VSS}
N -120 80 40 80 {lab=NBIAS}
N 360 80 400 80 {lab=TRK}
N -200 -360 -20 -360 {lab=DA}
N -240 -360 -240 -390 {lab=VDD}
N -240 -390 -240 -500 {lab=VDD}
N -240 -330 -240 210 {lab=NM}
N -200 240 -200 160 {lab=NM}
N -200 160 -240 160 {lab=NM}
N -240 240 -240 270 {lab=VSS}
N -240 270 -240 400 {lab=VSS}
N 420 -360 560 -360 {lab=DB}
N 560 -360 560 -280 {lab=DB}
N 560 -280 600 -280 {lab=DB}
N 640 -420 640 -450 {lab=VDD}
N 640 -450 640 -500 {lab=VDD}
N 640 -390 640 -310 {lab=P9}
N 640 -280 680 -280 {lab=VDD}
N 540 -420 600 -420 {lab=QRSTB}
N 640 -250 640 130 {lab=SRV}
N 640 300 640 330 {lab=VSS}
N 640 330 640 400 {lab=VSS}
N 640 190 640 270 {lab=N8}
N 640 160 680 160 {lab=VSS}
N 540 300 600 300 {lab=QRST}
N 560 160 600 160 {lab=NM}
N 640 40 800 40 {lab=SRV}
C {devices/iopin.sym} -540 -100 0 0 {name=p0 lab=RBL}
C {devices/ipin.sym} -120 -120 0 0 {name=p1 lab=VFREF}
C {devices/ipin.sym} -120 80 0 0 {name=p2 lab=NBIAS}
C {devices/opin.sym} 800 40 0 0 {name=p3 lab=SRV}
C {devices/ipin.sym} -1180 -60 0 0 {name=p4 lab=G}
C {devices/opin.sym} -540 100 0 0 {name=p5 lab=CB}
C {devices/iopin.sym} -1700 -500 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -1700 400 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1400 -360 0 1 {name=MKT model=pfet_01v8_lvt spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 W=80 L=1.6 nf=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1400 -200 0 1 {name=MKC model=pfet_01v8_lvt spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 W=80 L=0.8 nf=8}
C {sky130_fd_pr/nfet_01v8.sym} -1400 200 0 1 {name=MK1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=4 nf=1}
C {devices/lab_wire.sym} -1420 -280 0 0 {name=l1 sig_type=std_logic lab=KN}
C {devices/lab_wire.sym} -1420 0 0 0 {name=l2 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} -1600 -280 0 0 {name=l3 sig_type=std_logic lab=RBL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -860 -360 0 0 {name=MCUT model=pfet_01v8_lvt spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 W=80 L=1.6 nf=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -860 -200 0 0 {name=MCUC model=pfet_01v8_lvt spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 W=80 L=0.8 nf=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -860 0 0 0 {name=MCR model=pfet_01v8_lvt spiceprefix=X ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.009667 nrs=0.009667 W=30 L=2 nf=3}
C {sky130_fd_pr/nfet_01v8.sym} -860 200 0 0 {name=MCS model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=4 nf=1}
C {devices/lab_wire.sym} -840 -280 0 0 {name=l4 sig_type=std_logic lab=UN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -360 0 0 {name=M3 model=pfet_01v8_lvt spiceprefix=X ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 W=16 L=2 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -360 0 1 {name=M4 model=pfet_01v8_lvt spiceprefix=X ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 W=16 L=2 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=M1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 W=8 L=2 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 1 {name=M2 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 W=8 L=2 nf=1}
C {devices/lab_wire.sym} 20 -200 0 0 {name=l5 sig_type=std_logic lab=DA}
C {devices/lab_wire.sym} 380 -200 0 0 {name=l6 sig_type=std_logic lab=DB}
C {devices/lab_wire.sym} 200 -120 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 140 -40 0 0 {name=l8 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 460 -120 0 1 {name=l9 sig_type=std_logic lab=RBL}
C {sky130_fd_pr/nfet_01v8.sym} 60 80 0 0 {name=M5 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=2 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 340 80 0 1 {name=MK2 model=nfet_01v8 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 W=20 L=4 nf=1}
C {devices/lab_pin.sym} 400 80 0 1 {name=l10 sig_type=std_logic lab=TRK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -360 0 1 {name=M6 model=pfet_01v8_lvt spiceprefix=X ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 W=16 L=2 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} -220 240 0 1 {name=M7 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=2 nf=1}
C {devices/lab_wire.sym} -240 160 0 0 {name=l11 sig_type=std_logic lab=NM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -280 0 0 {name=M9 model=pfet_01v8_lvt spiceprefix=X ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 W=16 L=2 nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 620 -420 0 0 {name=S9 model=pfet_01v8 spiceprefix=X ad=2.32 as=4.64 pd=18.58 ps=37.16 nrd=0.01812 nrs=0.01812 W=16 L=0.15 nf=2}
C {devices/lab_wire.sym} 640 -350 0 0 {name=l13 sig_type=std_logic lab=P9}
C {devices/lab_pin.sym} 680 -280 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 160 0 0 {name=M8 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=2 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=S8 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=0.15 nf=1}
C {devices/lab_wire.sym} 640 230 0 0 {name=l15 sig_type=std_logic lab=N8}
C {devices/lab_pin.sym} 680 160 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 160 0 0 {name=l12 sig_type=std_logic lab=NM}
C {devices/ipin.sym} 540 300 0 0 {name=p8 lab=QRST}
C {devices/ipin.sym} 540 -420 0 0 {name=p9 lab=QRSTB}
