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
C {beryl_mirror_half.sym} 0 0 0 0 {name=xI0a}
N -50 0 -70 0 {lab=G}
C {devices/lab_pin.sym} -70 0 0 0 {name=a0 sig_type=std_logic lab=G}
N 0 -60 0 -80 {lab=VDD}
C {devices/lab_pin.sym} 0 -80 0 1 {name=a1 sig_type=std_logic lab=VDD}
N 50 0 70 0 {lab=RBL}
C {devices/lab_pin.sym} 70 0 0 1 {name=a2 sig_type=std_logic lab=RBL}
N 0 60 0 80 {lab=RBL}
C {devices/lab_pin.sym} 0 80 0 1 {name=a3 sig_type=std_logic lab=RBL}
C {beryl_mirror_half.sym} 160 0 0 0 {name=xI0b}
N 110 0 90 0 {lab=G}
C {devices/lab_pin.sym} 90 0 0 0 {name=a4 sig_type=std_logic lab=G}
N 160 -60 160 -80 {lab=VDD}
C {devices/lab_pin.sym} 160 -80 0 1 {name=a5 sig_type=std_logic lab=VDD}
N 210 0 230 0 {lab=RBL}
C {devices/lab_pin.sym} 230 0 0 1 {name=a6 sig_type=std_logic lab=RBL}
N 160 60 160 80 {lab=RBL}
C {devices/lab_pin.sym} 160 80 0 1 {name=a7 sig_type=std_logic lab=RBL}
C {beryl_mirror_half.sym} 320 0 0 0 {name=xI1a}
N 270 0 250 0 {lab=G}
C {devices/lab_pin.sym} 250 0 0 0 {name=a8 sig_type=std_logic lab=G}
N 320 -60 320 -80 {lab=VDD}
C {devices/lab_pin.sym} 320 -80 0 1 {name=a9 sig_type=std_logic lab=VDD}
N 370 0 390 0 {lab=RBL}
C {devices/lab_pin.sym} 390 0 0 1 {name=a10 sig_type=std_logic lab=RBL}
N 320 60 320 80 {lab=RBL}
C {devices/lab_pin.sym} 320 80 0 1 {name=a11 sig_type=std_logic lab=RBL}
C {beryl_mirror_half.sym} 480 0 0 0 {name=xI1b}
N 430 0 410 0 {lab=G}
C {devices/lab_pin.sym} 410 0 0 0 {name=a12 sig_type=std_logic lab=G}
N 480 -60 480 -80 {lab=VDD}
C {devices/lab_pin.sym} 480 -80 0 1 {name=a13 sig_type=std_logic lab=VDD}
N 530 0 550 0 {lab=RBL}
C {devices/lab_pin.sym} 550 0 0 1 {name=a14 sig_type=std_logic lab=RBL}
N 480 60 480 80 {lab=RBL}
C {devices/lab_pin.sym} 480 80 0 1 {name=a15 sig_type=std_logic lab=RBL}
C {beryl_mirror_half.sym} 640 0 0 0 {name=xI2a}
N 590 0 570 0 {lab=G}
C {devices/lab_pin.sym} 570 0 0 0 {name=a16 sig_type=std_logic lab=G}
N 640 -60 640 -80 {lab=VDD}
C {devices/lab_pin.sym} 640 -80 0 1 {name=a17 sig_type=std_logic lab=VDD}
N 690 0 710 0 {lab=RBL}
C {devices/lab_pin.sym} 710 0 0 1 {name=a18 sig_type=std_logic lab=RBL}
N 640 60 640 80 {lab=RBL}
C {devices/lab_pin.sym} 640 80 0 1 {name=a19 sig_type=std_logic lab=RBL}
C {beryl_mirror_half.sym} 800 0 0 0 {name=xI2b}
N 750 0 730 0 {lab=G}
C {devices/lab_pin.sym} 730 0 0 0 {name=a20 sig_type=std_logic lab=G}
N 800 -60 800 -80 {lab=VDD}
C {devices/lab_pin.sym} 800 -80 0 1 {name=a21 sig_type=std_logic lab=VDD}
N 850 0 870 0 {lab=RBL}
C {devices/lab_pin.sym} 870 0 0 1 {name=a22 sig_type=std_logic lab=RBL}
N 800 60 800 80 {lab=RBL}
C {devices/lab_pin.sym} 800 80 0 1 {name=a23 sig_type=std_logic lab=RBL}
C {beryl_mirror_half.sym} 960 0 0 0 {name=xI3a}
N 910 0 890 0 {lab=G}
C {devices/lab_pin.sym} 890 0 0 0 {name=a24 sig_type=std_logic lab=G}
N 960 -60 960 -80 {lab=VDD}
C {devices/lab_pin.sym} 960 -80 0 1 {name=a25 sig_type=std_logic lab=VDD}
N 1010 0 1030 0 {lab=RBL}
C {devices/lab_pin.sym} 1030 0 0 1 {name=a26 sig_type=std_logic lab=RBL}
N 960 60 960 80 {lab=RBL}
C {devices/lab_pin.sym} 960 80 0 1 {name=a27 sig_type=std_logic lab=RBL}
C {beryl_mirror_half.sym} 1120 0 0 0 {name=xI3b}
N 1070 0 1050 0 {lab=G}
C {devices/lab_pin.sym} 1050 0 0 0 {name=a28 sig_type=std_logic lab=G}
N 1120 -60 1120 -80 {lab=VDD}
C {devices/lab_pin.sym} 1120 -80 0 1 {name=a29 sig_type=std_logic lab=VDD}
N 1170 0 1190 0 {lab=RBL}
C {devices/lab_pin.sym} 1190 0 0 1 {name=a30 sig_type=std_logic lab=RBL}
N 1120 60 1120 80 {lab=RBL}
C {devices/lab_pin.sym} 1120 80 0 1 {name=a31 sig_type=std_logic lab=RBL}
C {beryl_mirror_half.sym} 1280 0 0 0 {name=xA0a}
N 1230 0 1210 0 {lab=G}
C {devices/lab_pin.sym} 1210 0 0 0 {name=a32 sig_type=std_logic lab=G}
N 1280 -60 1280 -80 {lab=VDD}
C {devices/lab_pin.sym} 1280 -80 0 1 {name=a33 sig_type=std_logic lab=VDD}
N 1330 0 1350 0 {lab=RBL}
C {devices/lab_pin.sym} 1350 0 0 1 {name=a34 sig_type=std_logic lab=RBL}
N 1280 60 1280 80 {lab=NA}
C {devices/lab_pin.sym} 1280 80 0 1 {name=a35 sig_type=std_logic lab=NA}
C {beryl_mirror_half.sym} 1440 0 0 0 {name=xA0b}
N 1390 0 1370 0 {lab=G}
C {devices/lab_pin.sym} 1370 0 0 0 {name=a36 sig_type=std_logic lab=G}
N 1440 -60 1440 -80 {lab=VDD}
C {devices/lab_pin.sym} 1440 -80 0 1 {name=a37 sig_type=std_logic lab=VDD}
N 1490 0 1510 0 {lab=RBL}
C {devices/lab_pin.sym} 1510 0 0 1 {name=a38 sig_type=std_logic lab=RBL}
N 1440 60 1440 80 {lab=NA}
C {devices/lab_pin.sym} 1440 80 0 1 {name=a39 sig_type=std_logic lab=NA}
C {beryl_mirror_half.sym} 1600 0 0 0 {name=xB0a}
N 1550 0 1530 0 {lab=G}
C {devices/lab_pin.sym} 1530 0 0 0 {name=a40 sig_type=std_logic lab=G}
N 1600 -60 1600 -80 {lab=VDD}
C {devices/lab_pin.sym} 1600 -80 0 1 {name=a41 sig_type=std_logic lab=VDD}
N 1650 0 1670 0 {lab=RBL}
C {devices/lab_pin.sym} 1670 0 0 1 {name=a42 sig_type=std_logic lab=RBL}
N 1600 60 1600 80 {lab=NB}
C {devices/lab_pin.sym} 1600 80 0 1 {name=a43 sig_type=std_logic lab=NB}
C {beryl_mirror_half.sym} 1760 0 0 0 {name=xB0b}
N 1710 0 1690 0 {lab=G}
C {devices/lab_pin.sym} 1690 0 0 0 {name=a44 sig_type=std_logic lab=G}
N 1760 -60 1760 -80 {lab=VDD}
C {devices/lab_pin.sym} 1760 -80 0 1 {name=a45 sig_type=std_logic lab=VDD}
N 1810 0 1830 0 {lab=RBL}
C {devices/lab_pin.sym} 1830 0 0 1 {name=a46 sig_type=std_logic lab=RBL}
N 1760 60 1760 80 {lab=NB}
C {devices/lab_pin.sym} 1760 80 0 1 {name=a47 sig_type=std_logic lab=NB}
C {beryl_mirror_half.sym} 1920 0 0 0 {name=xB1a}
N 1870 0 1850 0 {lab=G}
C {devices/lab_pin.sym} 1850 0 0 0 {name=a48 sig_type=std_logic lab=G}
N 1920 -60 1920 -80 {lab=VDD}
C {devices/lab_pin.sym} 1920 -80 0 1 {name=a49 sig_type=std_logic lab=VDD}
N 1970 0 1990 0 {lab=RBL}
C {devices/lab_pin.sym} 1990 0 0 1 {name=a50 sig_type=std_logic lab=RBL}
N 1920 60 1920 80 {lab=NB}
C {devices/lab_pin.sym} 1920 80 0 1 {name=a51 sig_type=std_logic lab=NB}
C {beryl_mirror_half.sym} 2080 0 0 0 {name=xB1b}
N 2030 0 2010 0 {lab=G}
C {devices/lab_pin.sym} 2010 0 0 0 {name=a52 sig_type=std_logic lab=G}
N 2080 -60 2080 -80 {lab=VDD}
C {devices/lab_pin.sym} 2080 -80 0 1 {name=a53 sig_type=std_logic lab=VDD}
N 2130 0 2150 0 {lab=RBL}
C {devices/lab_pin.sym} 2150 0 0 1 {name=a54 sig_type=std_logic lab=RBL}
N 2080 60 2080 80 {lab=NB}
C {devices/lab_pin.sym} 2080 80 0 1 {name=a55 sig_type=std_logic lab=NB}
C {beryl_mirror_half.sym} 2240 0 0 0 {name=xB2a}
N 2190 0 2170 0 {lab=G}
C {devices/lab_pin.sym} 2170 0 0 0 {name=a56 sig_type=std_logic lab=G}
N 2240 -60 2240 -80 {lab=VDD}
C {devices/lab_pin.sym} 2240 -80 0 1 {name=a57 sig_type=std_logic lab=VDD}
N 2290 0 2310 0 {lab=RBL}
C {devices/lab_pin.sym} 2310 0 0 1 {name=a58 sig_type=std_logic lab=RBL}
N 2240 60 2240 80 {lab=NB}
C {devices/lab_pin.sym} 2240 80 0 1 {name=a59 sig_type=std_logic lab=NB}
C {beryl_mirror_half.sym} 2400 0 0 0 {name=xB2b}
N 2350 0 2330 0 {lab=G}
C {devices/lab_pin.sym} 2330 0 0 0 {name=a60 sig_type=std_logic lab=G}
N 2400 -60 2400 -80 {lab=VDD}
C {devices/lab_pin.sym} 2400 -80 0 1 {name=a61 sig_type=std_logic lab=VDD}
N 2450 0 2470 0 {lab=RBL}
C {devices/lab_pin.sym} 2470 0 0 1 {name=a62 sig_type=std_logic lab=RBL}
N 2400 60 2400 80 {lab=NB}
C {devices/lab_pin.sym} 2400 80 0 1 {name=a63 sig_type=std_logic lab=NB}
