v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beryl_well_clamp  supplies the well's charge during SETTLE} -300 -820 0 0 0.6 0.6 {}
T {Pair and tail} -120 -720 0 0 0.4 0.4 {}
T {Dead band} 400 -720 0 0 0.4 0.4 {}
T {Clamp outputs} 1240 -720 0 0 0.4 0.4 {}
T {G drive} 1740 -720 0 0 0.4 0.4 {}
T {tail, three times
the NBIAS diode} 230 466 0 1 0.2 0.2 {}
T {tail on only while
QRST is asserted} 230 306 0 1 0.2 0.2 {}
T {pair, VFREF side} 10 86 0 0 0.2 0.2 {}
T {pair, RBL side} 950 86 0 1 0.2 0.2 {}
T {diode, small so it
leaks little when off} 10 -414 0 0 0.2 0.2 {}
T {diode, as MD1} 950 -414 0 1 0.2 0.2 {}
T {offset source,
0.69 of the tail} 230 -414 0 1 0.2 0.2 {}
T {offset source, as MO1} 730 -414 0 0 0.2 0.2 {}
T {offset reference
diode} 490 -414 0 0 0.2 0.2 {}
T {offset reference,
twice the NBIAS diode} 470 -174 0 1 0.2 0.2 {}
T {offset reference
on only with QRST} 470 -34 0 1 0.2 0.2 {}
T {clamp push, ten
times MD1} 1310 -274 0 0 0.2 0.2 {}
T {push cut hard while
QRST is released} 1310 -414 0 0 0.2 0.2 {}
T {copy of MD2} 1550 -414 0 0 0.2 0.2 {}
T {pull mirror diode} 1550 466 0 0 0.2 0.2 {}
T {clamp pull, ten
times MD2} 1290 466 0 1 0.2 0.2 {}
T {G up, half the
clamp's gain} 2050 -274 0 0 0.2 0.2 {}
T {G up cut while
QRST is released} 2050 -414 0 0 0.2 0.2 {}
T {copy of MD1} 1810 -414 0 0 0.2 0.2 {}
T {G down
mirror diode} 1790 466 0 1 0.2 0.2 {}
T {G down, half the
clamp's gain} 2050 286 0 0 0.2 0.2 {}
T {G down cut while
QRST is released} 2050 466 0 0 0.2 0.2 {}
N -300 -600 2040 -600 {lab=VDD}
N -300 600 2040 600 {lab=VSS}
N 0 -470 0 -600 {lab=VDD}
N 0 -440 0 -470 {lab=VDD}
N 240 -470 240 -600 {lab=VDD}
N 240 -440 240 -470 {lab=VDD}
N 480 -470 480 -600 {lab=VDD}
N 480 -440 480 -470 {lab=VDD}
N 720 -470 720 -600 {lab=VDD}
N 720 -440 720 -470 {lab=VDD}
N 960 -470 960 -600 {lab=VDD}
N 960 -440 960 -470 {lab=VDD}
N 1300 -470 1300 -600 {lab=VDD}
N 1300 -440 1300 -470 {lab=VDD}
N 1540 -470 1540 -600 {lab=VDD}
N 1540 -440 1540 -470 {lab=VDD}
N 1800 -470 1800 -600 {lab=VDD}
N 1800 -440 1800 -470 {lab=VDD}
N 2040 -470 2040 -600 {lab=VDD}
N 2040 -440 2040 -470 {lab=VDD}
N 480 -30 480 600 {lab=VSS}
N 480 -60 480 -30 {lab=VSS}
N 240 470 240 600 {lab=VSS}
N 240 440 240 470 {lab=VSS}
N 1300 470 1300 600 {lab=VSS}
N 1300 440 1300 470 {lab=VSS}
N 1540 470 1540 600 {lab=VSS}
N 1540 440 1540 470 {lab=VSS}
N 1800 470 1800 600 {lab=VSS}
N 1800 440 1800 470 {lab=VSS}
N 2040 470 2040 600 {lab=VSS}
N 2040 440 2040 470 {lab=VSS}
N 480 -200 440 -200 {lab=VSS}
N 0 60 40 60 {lab=VSS}
N 960 60 920 60 {lab=VSS}
N 240 280 200 280 {lab=VSS}
N 2040 260 2080 260 {lab=VSS}
N 1300 -300 1340 -300 {lab=VDD}
N 2040 -300 2080 -300 {lab=VDD}
N -40 -440 -40 -370 {lab=D1}
N -40 -370 0 -370 {lab=D1}
N 0 -410 0 -370 {lab=D1}
N 0 -370 0 -330 {lab=D1}
N 0 -330 0 30 {lab=D1}
N 240 -410 240 -330 {lab=D1}
N 0 -330 240 -330 {lab=D1}
N 1000 -440 1000 -370 {lab=D2}
N 1000 -370 960 -370 {lab=D2}
N 960 -410 960 -370 {lab=D2}
N 960 -370 960 -330 {lab=D2}
N 960 -330 960 30 {lab=D2}
N 720 -410 720 -330 {lab=D2}
N 720 -330 960 -330 {lab=D2}
N 280 -440 280 -370 {lab=PO}
N 280 -370 440 -370 {lab=PO}
N 440 -440 440 -370 {lab=PO}
N 440 -370 480 -370 {lab=PO}
N 480 -370 680 -370 {lab=PO}
N 680 -440 680 -370 {lab=PO}
N 480 -410 480 -370 {lab=PO}
N 480 -370 480 -230 {lab=PO}
N 480 -170 480 -90 {lab=OS}
N 520 -200 560 -200 {lab=NBIAS}
N 520 -60 560 -60 {lab=QRST}
N -40 60 -120 60 {lab=VFREF}
N 1000 60 1300 60 {lab=RBL}
N 0 90 0 160 {lab=CTAIL}
N 0 160 240 160 {lab=CTAIL}
N 240 160 960 160 {lab=CTAIL}
N 960 90 960 160 {lab=CTAIL}
N 240 160 240 250 {lab=CTAIL}
N 240 310 240 410 {lab=CTS}
N 280 280 340 280 {lab=QRST}
N 280 440 340 440 {lab=NBIAS}
N 1260 -440 1200 -440 {lab=QRSTB}
N 1260 -300 1220 -300 {lab=D1}
N 1300 -410 1300 -330 {lab=PC}
N 1300 -270 1300 -120 {lab=RBL}
N 1300 -120 1300 60 {lab=RBL}
N 1300 60 1300 410 {lab=RBL}
N 1300 -120 1380 -120 {lab=RBL}
N 1500 -440 1460 -440 {lab=D2}
N 1540 -410 1540 360 {lab=E2}
N 1540 360 1540 410 {lab=E2}
N 1340 440 1500 440 {lab=E2}
N 1500 440 1500 360 {lab=E2}
N 1500 360 1540 360 {lab=E2}
N 1760 -440 1720 -440 {lab=D1}
N 1800 -410 1800 260 {lab=E1}
N 1800 260 1800 410 {lab=E1}
N 1800 260 1840 260 {lab=E1}
N 1840 260 2000 260 {lab=E1}
N 1840 260 1840 440 {lab=E1}
N 2000 -440 1960 -440 {lab=QRSTB}
N 2000 -300 1960 -300 {lab=D2}
N 2040 -410 2040 -330 {lab=PG}
N 2040 -270 2040 0 {lab=SRV}
N 2040 0 2040 230 {lab=SRV}
N 2040 0 2160 0 {lab=SRV}
N 2040 290 2040 410 {lab=NG}
N 2000 440 1960 440 {lab=QRST}
C {devices/iopin.sym} 1380 -120 0 0 {name=p0 lab=RBL}
C {devices/ipin.sym} -120 60 0 0 {name=p1 lab=VFREF}
C {devices/ipin.sym} 340 440 0 1 {name=p2 lab=NBIAS}
C {devices/ipin.sym} 340 280 0 1 {name=p3 lab=QRST}
C {devices/ipin.sym} 1200 -440 0 0 {name=p4 lab=QRSTB}
C {devices/opin.sym} 2160 0 0 0 {name=p5 lab=SRV}
C {devices/iopin.sym} -300 -600 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 600 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 1 {name=MCT model=nfet_01v8 spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 W=6 L=2 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 260 280 0 1 {name=MCE model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} -20 60 0 0 {name=MC1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 W=8 L=2 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 980 60 0 1 {name=MC2 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 W=8 L=2 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -440 0 0 {name=MD1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=1 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -440 0 1 {name=MD2 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=1 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -440 0 1 {name=MO1 model=pfet_01v8_lvt spiceprefix=X ad=4.785 as=9.57 pd=33.58 ps=67.16 nrd=0.008788 nrs=0.008788 W=33 L=1 nf=2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -440 0 0 {name=MO2 model=pfet_01v8_lvt spiceprefix=X ad=4.785 as=9.57 pd=33.58 ps=67.16 nrd=0.008788 nrs=0.008788 W=33 L=1 nf=2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -440 0 0 {name=MOD model=pfet_01v8_lvt spiceprefix=X ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.009062 nrs=0.009062 W=32 L=1 nf=4}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 1 {name=MOB model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=2 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 1 {name=MOE model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=0.15 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -300 0 0 {name=MCP model=pfet_01v8_lvt spiceprefix=X ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 W=20 L=1 nf=2}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -440 0 0 {name=SCP model=pfet_01v8 spiceprefix=X ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 W=40 L=0.15 nf=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -440 0 0 {name=MCQ model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=1 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1520 440 0 0 {name=ME2 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=1 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1320 440 0 1 {name=MCN model=nfet_01v8 spiceprefix=X ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 W=10 L=1 nf=2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -300 0 0 {name=MGU model=pfet_01v8_lvt spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 W=10 L=1 nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -440 0 0 {name=SGU model=pfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 W=8 L=0.15 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 -440 0 0 {name=MGC model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=1 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1820 440 0 1 {name=ME1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=1 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2020 260 0 0 {name=MGD model=nfet_01v8 spiceprefix=X ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 W=5 L=1 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2020 440 0 0 {name=SGD model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=0.15 nf=1}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 60 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 60 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 280 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 260 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 -300 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -300 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 0 -180 0 0 {name=l8 sig_type=std_logic lab=D1}
C {devices/lab_wire.sym} 960 -180 0 0 {name=l9 sig_type=std_logic lab=D2}
C {devices/lab_wire.sym} 600 -370 0 0 {name=l10 sig_type=std_logic lab=PO}
C {devices/lab_wire.sym} 480 -130 0 0 {name=l11 sig_type=std_logic lab=OS}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l12 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 560 -60 0 1 {name=l13 sig_type=std_logic lab=QRST}
C {devices/lab_wire.sym} 120 160 0 0 {name=l14 sig_type=std_logic lab=CTAIL}
C {devices/lab_wire.sym} 240 360 0 0 {name=l15 sig_type=std_logic lab=CTS}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l16 sig_type=std_logic lab=D1}
C {devices/lab_wire.sym} 1300 -370 0 0 {name=l17 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1460 -440 0 0 {name=l18 sig_type=std_logic lab=D2}
C {devices/lab_wire.sym} 1540 0 0 0 {name=l19 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1720 -440 0 0 {name=l20 sig_type=std_logic lab=D1}
C {devices/lab_wire.sym} 1800 0 0 0 {name=l21 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 1960 -440 0 0 {name=l22 sig_type=std_logic lab=QRSTB}
C {devices/lab_pin.sym} 1960 -300 0 0 {name=l23 sig_type=std_logic lab=D2}
C {devices/lab_wire.sym} 2040 -370 0 0 {name=l24 sig_type=std_logic lab=PG}
C {devices/lab_wire.sym} 2040 350 0 0 {name=l25 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1960 440 0 0 {name=l26 sig_type=std_logic lab=QRST}
