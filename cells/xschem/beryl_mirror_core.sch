v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beryl_mirror_core  bulk-driven QFG PMOS mirror core} 0 -620 0 0 0.6 0.6 {}
T {Every unit is two half units in parallel, each a self-cascode of MxxT over MxxC with G on every gate and RBL on every body.} 0 -560 0 0 0.3 0.3 {}
T {Top halves: 32 fingers of 10 um, L = 1.6 um, so a unit has a composite IC of about 0.7 at 20 uA.} 0 -530 0 0 0.3 0.3 {}
T {Cascode halves: same fingers, L = 0.8 um, a self-cascode ratio of 2. About 1500 um2 of gate a unit keeps the ratio sigma near 0.3 %.} 0 -500 0 0 0.3 0.3 {}
T {Input units I0 to I3 drain into RBL. A0 is the centre output of both ranges (NA), B0 to B2 join it in the 16 uA range (NB).} 0 -470 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p0 lab=RBL}
C {devices/iopin.sym} -600 -260 0 0 {name=p1 lab=G}
C {devices/iopin.sym} -600 -220 0 0 {name=p2 lab=SRV}
C {devices/iopin.sym} -600 -180 0 0 {name=p3 lab=QRSTB}
C {devices/iopin.sym} -600 -140 0 0 {name=p4 lab=CB}
C {devices/iopin.sym} -600 -100 0 0 {name=p5 lab=OUTA}
C {devices/iopin.sym} -600 -60 0 0 {name=p6 lab=OUTB}
C {devices/iopin.sym} -600 -20 0 0 {name=p7 lab=VDD}
T {Output cascodes} 2760 -160 0 0 0.4 0.4 {}
T {Each in an n-well of its own, tied to its source. CB puts NA and NB at the input units' drain.} 2760 -120 0 0 0.25 0.25 {}
T {L = 2 um for over 10 MOhm at 20 uA. MCB is three times MCA.} 2760 -95 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=MCA model=pfet_01v8_lvt spiceprefix=X ad=34.8 as=37.7 pd=247 ps=267.5 nrd=0.001208 nrs=0.001208 W=240 L=2 nf=24}
N 2820 -30 2820 -60 {lab=NA}
N 2820 30 2820 60 {lab=OUTA}
C {devices/lab_pin.sym} 2820 -60 0 1 {name=f0 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 2820 0 0 1 {name=f1 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 2820 60 0 1 {name=f2 sig_type=std_logic lab=OUTA}
C {devices/lab_pin.sym} 2780 0 0 0 {name=f3 sig_type=std_logic lab=CB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 0 0 0 {name=MCB model=pfet_01v8_lvt spiceprefix=X ad=104.4 as=107.3 pd=740.9 ps=761.5 nrd=0.0004028 nrs=0.0004028 W=720 L=2 nf=72}
N 3000 -30 3000 -60 {lab=NB}
N 3000 30 3000 60 {lab=OUTB}
C {devices/lab_pin.sym} 3000 -60 0 1 {name=f4 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3000 0 0 1 {name=f5 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3000 60 0 1 {name=f6 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 2960 0 0 0 {name=f7 sig_type=std_logic lab=CB}
T {QFG coupling, 6.4 pF} 3140 -160 0 0 0.4 0.4 {}
T {Top plates on G, bottom plates on RBL, so their parasitic stays off G.} 3140 -120 0 0 0.25 0.25 {}
T {The units' gate-to-well capacitance gives most of the coupling.} 3140 -95 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 0 0 0 {name=CC0 model=cap_mim_m3_1 spiceprefix=X W=28 L=28 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3240 0 0 0 {name=CC1 model=cap_mim_m3_1 spiceprefix=X W=28 L=28 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 0 0 0 {name=CC2 model=cap_mim_m3_1 spiceprefix=X W=28 L=28 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 0 0 0 {name=CC3 model=cap_mim_m3_1 spiceprefix=X W=28 L=28 MF=1}
N 3160 -30 3160 -60 {lab=G}
N 3240 -30 3240 -60 {lab=G}
N 3320 -30 3320 -60 {lab=G}
N 3400 -30 3400 -60 {lab=G}
N 3160 -60 3400 -60 {lab=G}
N 3160 30 3160 60 {lab=RBL}
N 3240 30 3240 60 {lab=RBL}
N 3320 30 3320 60 {lab=RBL}
N 3400 30 3400 60 {lab=RBL}
N 3160 60 3400 60 {lab=RBL}
C {devices/lab_pin.sym} 3160 -60 0 0 {name=f8 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 3160 60 0 0 {name=f9 sig_type=std_logic lab=RBL}
T {Sampling switch and cutoff pfet} 3560 -160 0 0 0.4 0.4 {}
T {MQ joins G to the servo while QRSTB is low. MR only leaks and sets G between samples.} 3560 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MR model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=8 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3760 0 0 0 {name=MQ model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=0.35 nf=1}
N 3620 -30 3620 -60 {lab=SRV}
N 3780 -30 3780 -60 {lab=SRV}
N 3620 -60 3780 -60 {lab=SRV}
N 3620 30 3620 60 {lab=G}
N 3780 30 3780 60 {lab=G}
N 3620 60 3780 60 {lab=G}
C {devices/lab_pin.sym} 3620 -60 0 0 {name=f10 sig_type=std_logic lab=SRV}
C {devices/lab_pin.sym} 3620 60 0 0 {name=f11 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 3580 0 0 0 {name=f12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 0 0 1 {name=f13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3740 0 0 0 {name=f14 sig_type=std_logic lab=QRSTB}
C {devices/lab_pin.sym} 3780 0 0 1 {name=f15 sig_type=std_logic lab=VDD}
T {The half-unit array below the frame is typed out by tools/core_sheet.py; edit the frame or the script, not this file.} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MI0Ta model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=1.6 nf=32}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 80 0 0 {name=MI0Ca model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=0.8 nf=32}
N 20 -30 20 -60 {lab=VDD}
N 20 30 20 50 {lab=NI0A}
N -20 0 -20 80 {lab=G}
N 20 110 20 140 {lab=RBL}
C {devices/lab_pin.sym} 20 -60 0 1 {name=a0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=a1 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 20 80 0 1 {name=a2 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 20 140 0 1 {name=a3 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} -20 80 0 0 {name=a4 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 0 {name=MI0Tb model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=1.6 nf=32}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 80 0 0 {name=MI0Cb model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=0.8 nf=32}
N 180 -30 180 -60 {lab=VDD}
N 180 30 180 50 {lab=NI0B}
N 140 0 140 80 {lab=G}
N 180 110 180 140 {lab=RBL}
C {devices/lab_pin.sym} 180 -60 0 1 {name=a5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 1 {name=a6 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 180 80 0 1 {name=a7 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 180 140 0 1 {name=a8 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 140 80 0 0 {name=a9 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MI1Ta model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=1.6 nf=32}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 80 0 0 {name=MI1Ca model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=0.8 nf=32}
N 340 -30 340 -60 {lab=VDD}
N 340 30 340 50 {lab=NI1A}
N 300 0 300 80 {lab=G}
N 340 110 340 140 {lab=RBL}
C {devices/lab_pin.sym} 340 -60 0 1 {name=a10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 0 0 1 {name=a11 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 340 80 0 1 {name=a12 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 340 140 0 1 {name=a13 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 300 80 0 0 {name=a14 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MI1Tb model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=1.6 nf=32}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 80 0 0 {name=MI1Cb model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=0.8 nf=32}
N 500 -30 500 -60 {lab=VDD}
N 500 30 500 50 {lab=NI1B}
N 460 0 460 80 {lab=G}
N 500 110 500 140 {lab=RBL}
C {devices/lab_pin.sym} 500 -60 0 1 {name=a15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 0 0 1 {name=a16 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 500 80 0 1 {name=a17 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 500 140 0 1 {name=a18 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 460 80 0 0 {name=a19 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MI2Ta model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=1.6 nf=32}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 80 0 0 {name=MI2Ca model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=0.8 nf=32}
N 660 -30 660 -60 {lab=VDD}
N 660 30 660 50 {lab=NI2A}
N 620 0 620 80 {lab=G}
N 660 110 660 140 {lab=RBL}
C {devices/lab_pin.sym} 660 -60 0 1 {name=a20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 0 0 1 {name=a21 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 660 80 0 1 {name=a22 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 660 140 0 1 {name=a23 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 620 80 0 0 {name=a24 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MI2Tb model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=1.6 nf=32}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 80 0 0 {name=MI2Cb model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=0.8 nf=32}
N 820 -30 820 -60 {lab=VDD}
N 820 30 820 50 {lab=NI2B}
N 780 0 780 80 {lab=G}
N 820 110 820 140 {lab=RBL}
C {devices/lab_pin.sym} 820 -60 0 1 {name=a25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 1 {name=a26 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 820 80 0 1 {name=a27 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 820 140 0 1 {name=a28 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 780 80 0 0 {name=a29 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MI3Ta model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=1.6 nf=32}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 80 0 0 {name=MI3Ca model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=0.8 nf=32}
N 980 -30 980 -60 {lab=VDD}
N 980 30 980 50 {lab=NI3A}
N 940 0 940 80 {lab=G}
N 980 110 980 140 {lab=RBL}
C {devices/lab_pin.sym} 980 -60 0 1 {name=a30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 0 0 1 {name=a31 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 980 80 0 1 {name=a32 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 980 140 0 1 {name=a33 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 940 80 0 0 {name=a34 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=MI3Tb model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=1.6 nf=32}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 80 0 0 {name=MI3Cb model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=0.8 nf=32}
N 1140 -30 1140 -60 {lab=VDD}
N 1140 30 1140 50 {lab=NI3B}
N 1100 0 1100 80 {lab=G}
N 1140 110 1140 140 {lab=RBL}
C {devices/lab_pin.sym} 1140 -60 0 1 {name=a35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 0 0 1 {name=a36 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1140 80 0 1 {name=a37 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1140 140 0 1 {name=a38 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1100 80 0 0 {name=a39 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=MA0Ta model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=1.6 nf=32}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 80 0 0 {name=MA0Ca model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=0.8 nf=32}
N 1300 -30 1300 -60 {lab=VDD}
N 1300 30 1300 50 {lab=NA0A}
N 1260 0 1260 80 {lab=G}
N 1300 110 1300 140 {lab=NA}
C {devices/lab_pin.sym} 1300 -60 0 1 {name=a40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 0 0 1 {name=a41 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1300 80 0 1 {name=a42 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1300 140 0 1 {name=a43 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1260 80 0 0 {name=a44 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=MA0Tb model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=1.6 nf=32}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 80 0 0 {name=MA0Cb model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=0.8 nf=32}
N 1460 -30 1460 -60 {lab=VDD}
N 1460 30 1460 50 {lab=NA0B}
N 1420 0 1420 80 {lab=G}
N 1460 110 1460 140 {lab=NA}
C {devices/lab_pin.sym} 1460 -60 0 1 {name=a45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 0 0 1 {name=a46 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1460 80 0 1 {name=a47 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1460 140 0 1 {name=a48 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1420 80 0 0 {name=a49 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MB0Ta model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=1.6 nf=32}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 80 0 0 {name=MB0Ca model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=0.8 nf=32}
N 1620 -30 1620 -60 {lab=VDD}
N 1620 30 1620 50 {lab=NB0A}
N 1580 0 1580 80 {lab=G}
N 1620 110 1620 140 {lab=NB}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=a50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 1 {name=a51 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1620 80 0 1 {name=a52 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1620 140 0 1 {name=a53 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1580 80 0 0 {name=a54 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 0 0 0 {name=MB0Tb model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=1.6 nf=32}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 80 0 0 {name=MB0Cb model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=0.8 nf=32}
N 1780 -30 1780 -60 {lab=VDD}
N 1780 30 1780 50 {lab=NB0B}
N 1740 0 1740 80 {lab=G}
N 1780 110 1780 140 {lab=NB}
C {devices/lab_pin.sym} 1780 -60 0 1 {name=a55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 1 {name=a56 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1780 80 0 1 {name=a57 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1780 140 0 1 {name=a58 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1740 80 0 0 {name=a59 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 0 0 0 {name=MB1Ta model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=1.6 nf=32}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 80 0 0 {name=MB1Ca model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=0.8 nf=32}
N 1940 -30 1940 -60 {lab=VDD}
N 1940 30 1940 50 {lab=NB1A}
N 1900 0 1900 80 {lab=G}
N 1940 110 1940 140 {lab=NB}
C {devices/lab_pin.sym} 1940 -60 0 1 {name=a60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 0 0 1 {name=a61 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1940 80 0 1 {name=a62 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1940 140 0 1 {name=a63 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1900 80 0 0 {name=a64 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 0 {name=MB1Tb model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=1.6 nf=32}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 80 0 0 {name=MB1Cb model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=0.8 nf=32}
N 2100 -30 2100 -60 {lab=VDD}
N 2100 30 2100 50 {lab=NB1B}
N 2060 0 2060 80 {lab=G}
N 2100 110 2100 140 {lab=NB}
C {devices/lab_pin.sym} 2100 -60 0 1 {name=a65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 0 0 1 {name=a66 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 2100 80 0 1 {name=a67 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 2100 140 0 1 {name=a68 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2060 80 0 0 {name=a69 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 0 0 0 {name=MB2Ta model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=1.6 nf=32}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 80 0 0 {name=MB2Ca model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=0.8 nf=32}
N 2260 -30 2260 -60 {lab=VDD}
N 2260 30 2260 50 {lab=NB2A}
N 2220 0 2220 80 {lab=G}
N 2260 110 2260 140 {lab=NB}
C {devices/lab_pin.sym} 2260 -60 0 1 {name=a70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 0 0 1 {name=a71 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 2260 80 0 1 {name=a72 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 2260 140 0 1 {name=a73 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2220 80 0 0 {name=a74 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MB2Tb model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=1.6 nf=32}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 80 0 0 {name=MB2Cb model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=0.8 nf=32}
N 2420 -30 2420 -60 {lab=VDD}
N 2420 30 2420 50 {lab=NB2B}
N 2380 0 2380 80 {lab=G}
N 2420 110 2420 140 {lab=NB}
C {devices/lab_pin.sym} 2420 -60 0 1 {name=a75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 0 0 1 {name=a76 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 2420 80 0 1 {name=a77 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 2420 140 0 1 {name=a78 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2380 80 0 0 {name=a79 sig_type=std_logic lab=G}
