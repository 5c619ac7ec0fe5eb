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
