v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beryl_cascode_bias  drives the output cascode gates} -700 -660 0 0 0.6 0.6 {}
T {Class-AB unity-gain buffer} -700 -600 0 0 0.4 0.4 {}
T {Each input device takes its source from a flipped voltage follower on the
other input, so the whole input difference lands on both devices and the
output current grows without limit, while the pair rests at 1 uA a side.
A range change or a step can move CB by 0.3 V on up to 16 pF of cascode gate.} -700 -560 0 0 0.25 0.25 {}
T {shunt of the CBREF follower,
L=2 puts gate load on X1 and
slows the follower's own loop} -800 -470 0 0 0.2 0.2 {}
T {CBREF follower,
as M2} -800 -300 0 0 0.2 0.2 {}
T {1 uA, half of the
NBIAS diode (2/2)} -800 300 0 0 0.2 0.2 {}
T {as MS1} 380 -470 0 0 0.2 0.2 {}
T {FB follower,
as M1} 380 -300 0 0 0.2 0.2 {}
T {as MI1} 380 300 0 0 0.2 0.2 {}
T {input device, source on S2.
40 um2 a device, so the
offset is about 1 mV} -440 -110 0 0 0.2 0.2 {}
T {input device,
source on S1} 100 -110 0 0 0.2 0.2 {}
T {mirror load, L=4 for a low
systematic offset with CB
from 0.2 to 0.95 V} -200 200 0 0 0.2 0.2 {}
T {sense at the core,
so the loop can be cut} 140 -200 0 0 0.2 0.2 {}
T {4 pF to VDD. The cascodes' sources follow
CB, so their gates load it with a capacitance
that grows with frequency, and this cap keeps
the load's phase near 90 degrees} 260 80 0 0 0.2 0.2 {}
N -700 -500 -540 -500 {lab=VDD}
N -540 -500 340 -500 {lab=VDD}
N -540 -500 -540 -430 {lab=VDD}
N 340 -500 340 -430 {lab=VDD}
N -700 400 -540 400 {lab=VSS}
N -540 400 -240 400 {lab=VSS}
N -240 400 40 400 {lab=VSS}
N 40 400 340 400 {lab=VSS}
N -540 280 -540 400 {lab=VSS}
N -240 180 -240 400 {lab=VSS}
N 40 180 40 400 {lab=VSS}
N 340 280 340 400 {lab=VSS}
N -540 -370 -540 -280 {lab=S1}
N -540 -220 -540 -100 {lab=X1}
N -540 -100 -540 220 {lab=X1}
N -580 -400 -620 -400 {lab=X1}
N -620 -400 -620 -100 {lab=X1}
N -620 -100 -540 -100 {lab=X1}
N -580 -250 -700 -250 {lab=CBREF}
N -580 250 -700 250 {lab=NBIAS}
N 340 -370 340 -280 {lab=S2}
N 340 -220 340 -100 {lab=X2}
N 340 -100 340 220 {lab=X2}
N 380 -400 420 -400 {lab=X2}
N 420 -400 420 -100 {lab=X2}
N 420 -100 340 -100 {lab=X2}
N 380 -250 500 -250 {lab=FB}
N 380 250 440 250 {lab=NBIAS}
N -240 -180 -240 -220 {lab=S2}
N 40 -180 40 -220 {lab=S1}
N -280 -150 -320 -150 {lab=CBREF}
N 80 -150 120 -150 {lab=FB}
N -240 -120 -240 60 {lab=DN}
N -240 60 -240 120 {lab=DN}
N -240 60 -160 60 {lab=DN}
N -160 60 -160 150 {lab=DN}
N -200 150 -160 150 {lab=DN}
N -160 150 0 150 {lab=DN}
N 40 -120 40 40 {lab=CB}
N 40 40 40 120 {lab=CB}
N 40 40 160 40 {lab=CB}
N 160 40 220 40 {lab=CB}
N 220 40 220 70 {lab=CB}
N 220 130 220 160 {lab=VDD}
N -540 -400 -500 -400 {lab=VDD}
N 340 -400 300 -400 {lab=VDD}
N -540 -250 -500 -250 {lab=S1}
N 340 -250 300 -250 {lab=S2}
N -240 -150 -200 -150 {lab=S2}
N 40 -150 0 -150 {lab=S1}
N -540 250 -500 250 {lab=VSS}
N 340 250 300 250 {lab=VSS}
N -240 150 -280 150 {lab=VSS}
N 40 150 80 150 {lab=VSS}
C {devices/ipin.sym} -700 -250 0 0 {name=p0 lab=CBREF}
C {devices/ipin.sym} 500 -250 0 1 {name=p1 lab=FB}
C {devices/opin.sym} 160 40 0 0 {name=p2 lab=CB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 100 0 0 {name=CC model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 160 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/ipin.sym} -700 250 0 0 {name=p3 lab=NBIAS}
C {devices/iopin.sym} -700 -500 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -700 400 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -560 -400 0 0 {name=MS1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=2 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -560 -250 0 0 {name=MF1 model=pfet_01v8_lvt spiceprefix=X ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 W=20 L=2 nf=2}
C {sky130_fd_pr/nfet_01v8.sym} -560 250 0 0 {name=MI1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=2 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -400 0 1 {name=MS2 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=2 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -250 0 1 {name=MF2 model=pfet_01v8_lvt spiceprefix=X ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 W=20 L=2 nf=2}
C {sky130_fd_pr/nfet_01v8.sym} 360 250 0 1 {name=MI2 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=2 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -260 -150 0 0 {name=M1 model=pfet_01v8_lvt spiceprefix=X ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 W=20 L=2 nf=2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -150 0 1 {name=M2 model=pfet_01v8_lvt spiceprefix=X ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 W=20 L=2 nf=2}
C {sky130_fd_pr/nfet_01v8.sym} -220 150 0 1 {name=M3 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=4 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 20 150 0 0 {name=M4 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=4 nf=1}
C {devices/lab_wire.sym} -540 -330 0 0 {name=l1 sig_type=std_logic lab=S1}
C {devices/lab_wire.sym} 340 -330 0 0 {name=l2 sig_type=std_logic lab=S2}
C {devices/lab_wire.sym} -540 0 0 0 {name=l3 sig_type=std_logic lab=X1}
C {devices/lab_wire.sym} 340 0 0 0 {name=l4 sig_type=std_logic lab=X2}
C {devices/lab_wire.sym} -240 -40 0 0 {name=l5 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} -240 -220 0 0 {name=l6 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 40 -220 0 0 {name=l7 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} -320 -150 0 0 {name=l8 sig_type=std_logic lab=CBREF}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l9 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 440 250 0 1 {name=l10 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} -500 -400 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -500 -250 0 1 {name=l13 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 300 -250 0 0 {name=l14 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} -200 -150 0 1 {name=l15 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l16 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} -500 250 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 250 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 150 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 150 0 1 {name=l20 sig_type=std_logic lab=VSS}
