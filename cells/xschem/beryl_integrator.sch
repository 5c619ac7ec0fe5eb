v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beryl_integrator  integrating capacitor, dump loop and charge packet} -2900 -840 0 0 0.6 0.6 {}
T {Output current steering} -2700 -700 0 0 0.4 0.4 {}
T {same as the integrate path} -2200 -406 0 0 0.2 0.2 {}
T {same as the integrate path} -2200 -246 0 0 0.2 0.2 {}
T {conducts below 0.5 V at ss_cold; 4x wide, 50 mV at 20 uA, sf_cold} -2200 -86 0 0 0.2 0.2 {}
T {conducts above 0.5 V at ss_cold, 80 uA; 3x wide with the nfet} -2200 74 0 0 0.2 0.2 {}
T {Integrating capacitor} -1940 -100 0 0 0.4 0.4 {}
T {89 units of 21.26 x 21.26 um,
81.70 pF, the unit of the
common-centroid array with
C_PK; holds the packet
growth under 3 %} -1860 156 0 0 0.2 0.2 {}
T {Packet switches} 0 30 0 0 0.4 0.4 {}
T {transfer above 0.5 V} 420 110 0 0 0.2 0.2 {}
T {settles the transfer
tail at ss_cold} 420 270 0 0 0.2 0.2 {}
T {top plate precharge,
back at VSS before the
bottom plate is let go} 490 446 0 0 0.2 0.2 {}
T {Packet capacitor} 640 40 0 0 0.4 0.4 {}
T {two array units, 1.836 pF,
74.4 counts at 11 cells
and tt with 16.0 uA into IREF
and the start offset} 735 330 0 0 0.2 0.2 {}
T {holds the bottom plate at VSS
while the top plate returns} 1030 586 0 0 0.2 0.2 {}
T {bottom plate precharge} 1230 384 0 0 0.2 0.2 {}
T {Reset of C_INT
to the dump node} 1280 -280 0 0 0.4 0.4 {}
T {takes an overload from
0.8 V down to 0.6 V} 1530 -150 0 0 0.2 0.2 {}
T {little overdrive at ss_cold with DUMP
near 0.47 V, so wide enough to bring
C_INT back from 0.8 V within SETTLE} 1530 190 0 0 0.2 0.2 {}
T {Dump loop amplifier} 1880 -700 0 0 0.4 0.4 {}
T {8 uA keeps the sink on and its gate
swing small when the output collapses} 1950 -414 0 0 0.2 0.2 {}
T {sinks 2 to 100 uA with A
below TAIL, second pole
with C_INT} 1880 -110 0 0 0.2 0.2 {}
T {about 80 kOhm, lead zero below
the crossover with C_INT at 92 pF} 2470 -140 0 0 0.2 0.2 {}
T {3.64 pF Miller capacitor in two
halves of 30 x 30 um, the largest
that the generator draws, bottom
plate on the low side} 2200 -440 0 0 0.2 0.2 {}
T {TAIL within 0.14 V
of VDD at sf_cold} 3110 -220 0 0 0.2 0.2 {}
T {bulk on VDD lifts
TAIL at fs_hot} 2480 -240 0 0 0.2 0.2 {}
T {mirror load, low DA
keeps M1 saturated} 3090 -14 0 0 0.2 0.2 {}
T {mirror load} 2560 -14 0 0 0.2 0.2 {}
T {Dump loop bias} 2800 -700 0 0 0.4 0.4 {}
T {3 uA tail, weak inversion
for 0.1 V headroom
at sf_cold} 2680 -430 0 0 0.2 0.2 {}
T {bias diode} 3530 -434 0 0 0.2 0.2 {}
T {about 1 uA
from NBIAS} 3530 -134 0 0 0.2 0.2 {}
N -2900 -600 3520 -600 {lab=VDD}
N -2900 640 3520 640 {lab=VSS}
N -2480 -400 -2420 -400 {lab=DMPS}
N -2380 -400 -2260 -400 {lab=VSS}
N -2480 -240 -2420 -240 {lab=DMPSB}
N -2380 -240 -2260 -240 {lab=VDD}
N -2480 -80 -2420 -80 {lab=INTG}
N -2380 -80 -2260 -80 {lab=VSS}
N -2480 80 -2420 80 {lab=INTGB}
N -2380 80 -2260 80 {lab=VDD}
N -2380 -370 -2380 -270 {lab=DUMP}
N -2380 -210 -2380 -110 {lab=IOUT}
N -2380 -50 -2380 50 {lab=V_INT}
N -2380 -430 -2380 -480 {lab=IOUT}
N -2380 -480 -2700 -480 {lab=IOUT}
N -2700 -480 -2700 160 {lab=IOUT}
N -2700 160 -2380 160 {lab=IOUT}
N -2380 160 -2380 110 {lab=IOUT}
N -2800 -160 -2700 -160 {lab=IOUT}
N -2700 -160 -2380 -160 {lab=IOUT}
N -2380 -320 1700 -320 {lab=DUMP}
N -2380 0 1520 0 {lab=V_INT}
N -1700 -320 -1700 -420 {lab=DUMP}
N -1900 90 -1900 0 {lab=V_INT}
N -150 0 -150 -120 {lab=V_INT}
N 180 0 180 90 {lab=V_INT}
N 180 150 180 250 {lab=TOP}
N 180 310 180 360 {lab=V_INT}
N 180 360 -40 360 {lab=V_INT}
N -40 360 -40 0 {lab=V_INT}
N 220 120 320 120 {lab=TOPIB}
N 220 280 320 280 {lab=TOPI}
N 180 120 80 120 {lab=VDD}
N 180 280 80 280 {lab=VSS}
N 180 200 880 200 {lab=TOP}
N 480 390 480 200 {lab=TOP}
N 480 420 480 450 {lab=VSS}
N 480 450 480 640 {lab=VSS}
N 380 420 440 420 {lab=TOPV}
N 720 260 720 200 {lab=TOP}
N 720 320 720 460 {lab=BOTTOM}
N 720 460 1400 460 {lab=BOTTOM}
N 1020 530 1020 460 {lab=BOTTOM}
N 1020 560 1020 590 {lab=VSS}
N 1020 590 1020 640 {lab=VSS}
N 920 560 980 560 {lab=BOTV}
N 1220 360 1220 460 {lab=BOTTOM}
N 1220 300 1220 250 {lab=VREF}
N 1220 250 1100 250 {lab=VREF}
N 1120 330 1180 330 {lab=BOTRB}
N 1220 330 1340 330 {lab=VDD}
N 1520 -90 1520 -320 {lab=DUMP}
N 1520 -30 1520 30 {lab=V_INT}
N 1520 90 1520 140 {lab=DUMP}
N 1520 140 1700 140 {lab=DUMP}
N 1700 140 1700 -320 {lab=DUMP}
N 1420 -60 1480 -60 {lab=RSTSB}
N 1420 60 1480 60 {lab=RSTS}
N 1520 -60 1620 -60 {lab=VDD}
N 1520 60 1620 60 {lab=VSS}
N 1700 -320 2400 -320 {lab=DUMP}
N 1920 -440 1920 -470 {lab=VDD}
N 1920 -470 1920 -600 {lab=VDD}
N 1920 -410 1920 -320 {lab=DUMP}
N 1840 -440 1880 -440 {lab=PB}
N 2080 -190 2080 -320 {lab=DUMP}
N 2080 -160 2080 -130 {lab=VSS}
N 2080 -130 2080 640 {lab=VSS}
N 2400 -220 2400 -240 {lab=CZ}
N 2400 -300 2400 -320 {lab=DUMP}
N 2380 -190 2300 -190 {lab=VSS}
N 2120 -160 2720 -160 {lab=A}
N 2720 -250 2720 -70 {lab=A}
N 3080 -250 3080 -70 {lab=DA}
N 2720 -40 2720 -10 {lab=VSS}
N 2720 -10 2720 640 {lab=VSS}
N 3080 -40 3080 -10 {lab=VSS}
N 3080 -10 3080 640 {lab=VSS}
N 2720 -280 3080 -280 {lab=VDD}
N 2760 -40 3040 -40 {lab=DA}
N 3040 -40 3040 -100 {lab=DA}
N 3040 -100 3080 -100 {lab=DA}
N 2600 -280 2680 -280 {lab=V_RST}
N 3120 -280 3220 -280 {lab=SENSE}
N 2720 -310 2720 -360 {lab=TAIL}
N 2720 -360 3080 -360 {lab=TAIL}
N 3080 -360 3080 -310 {lab=TAIL}
N 2900 -460 2900 -490 {lab=VDD}
N 2900 -490 2900 -600 {lab=VDD}
N 2900 -430 2900 -360 {lab=TAIL}
N 3520 -460 3520 -490 {lab=VDD}
N 3520 -490 3520 -600 {lab=VDD}
N 2940 -460 3480 -460 {lab=PB}
N 3480 -460 3480 -400 {lab=PB}
N 3480 -400 3520 -400 {lab=PB}
N 3520 -430 3520 -190 {lab=PB}
N 3520 -160 3520 -130 {lab=VSS}
N 3520 -130 3520 640 {lab=VSS}
N 3400 -160 3480 -160 {lab=NBIAS}
C {devices/ipin.sym} -2800 -160 0 0 {name=p0 lab=IOUT}
C {devices/iopin.sym} -150 -120 0 0 {name=p1 lab=V_INT}
C {devices/iopin.sym} -1700 -420 0 0 {name=p2 lab=DUMP}
C {devices/ipin.sym} 3220 -280 0 1 {name=p3 lab=SENSE}
C {devices/iopin.sym} 880 200 0 0 {name=p4 lab=TOP}
C {devices/iopin.sym} 1400 460 0 0 {name=p5 lab=BOTTOM}
C {devices/ipin.sym} 1100 250 0 0 {name=p6 lab=VREF}
C {devices/ipin.sym} 2600 -280 0 0 {name=p7 lab=V_RST}
C {devices/ipin.sym} 3400 -160 0 0 {name=p8 lab=NBIAS}
C {devices/ipin.sym} -2480 -80 0 0 {name=p9 lab=INTG}
C {devices/ipin.sym} -2480 80 0 0 {name=p10 lab=INTGB}
C {devices/ipin.sym} -2480 -400 0 0 {name=p11 lab=DMPS}
C {devices/ipin.sym} -2480 -240 0 0 {name=p12 lab=DMPSB}
C {devices/ipin.sym} 1420 60 0 0 {name=p13 lab=RSTS}
C {devices/ipin.sym} 1420 -60 0 0 {name=p14 lab=RSTSB}
C {devices/ipin.sym} 320 280 0 1 {name=p15 lab=TOPI}
C {devices/ipin.sym} 320 120 0 1 {name=p16 lab=TOPIB}
C {devices/ipin.sym} 380 420 0 0 {name=p17 lab=TOPV}
C {devices/ipin.sym} 920 560 0 0 {name=p18 lab=BOTV}
C {devices/ipin.sym} 1120 330 0 0 {name=p19 lab=BOTRB}
C {devices/iopin.sym} -2900 -600 0 1 {name=p20 lab=VDD}
C {devices/iopin.sym} -2900 640 0 1 {name=p21 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2400 -400 0 0 {name=MDN model=nfet_01v8_lvt spiceprefix=X ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.0090625 nrs=0.0090625 W=32 L=0.15 nf=8}
C {devices/lab_pin.sym} -2260 -400 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2400 -240 0 0 {name=MDP model=pfet_01v8_lvt spiceprefix=X ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.00604 nrs=0.00604 W=48 L=0.35 nf=12}
C {devices/lab_pin.sym} -2260 -240 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2400 -80 0 0 {name=MIN model=nfet_01v8_lvt spiceprefix=X ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.0090625 nrs=0.0090625 W=32 L=0.15 nf=8}
C {devices/lab_pin.sym} -2260 -80 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2400 80 0 0 {name=MIP model=pfet_01v8_lvt spiceprefix=X ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.00604 nrs=0.00604 W=48 L=0.35 nf=12}
C {devices/lab_pin.sym} -2260 80 0 1 {name=l4 sig_type=std_logic lab=VDD}
N -1900 150 -1900 640 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1900 120 0 0 {name=CINT[88:0] model=cap_mim_m3_1 spiceprefix=X W=21.26 L=21.26 MF=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 120 0 1 {name=MTP model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 W=8 L=0.35 nf=2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 280 0 1 {name=MTN model=nfet_01v8_lvt spiceprefix=X ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 W=16 L=0.15 nf=4}
C {devices/lab_pin.sym} 80 120 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 280 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 420 0 0 {name=MTV model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=0.15 nf=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 290 0 0 {name=CPK[1:0] model=cap_mim_m3_1 spiceprefix=X W=21.26 L=21.26 MF=1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 560 0 0 {name=MBV model=nfet_01v8 spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 W=6 L=0.15 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 330 0 0 {name=MBR model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 W=8 L=0.35 nf=2}
C {devices/lab_pin.sym} 1340 330 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -60 0 0 {name=MRP model=pfet_01v8_lvt spiceprefix=X ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009062 nrs=0.009062 W=32 L=0.35 nf=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 60 0 0 {name=MRN model=nfet_01v8_lvt spiceprefix=X ad=46.4 as=47.85 pd=338.56 ps=349.14 nrd=0.000906 nrs=0.000906 W=320 L=0.15 nf=64}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -440 0 0 {name=MU model=pfet_01v8_lvt spiceprefix=X ad=18.56 as=19.72 pd=137.3 ps=145.9 nrd=0.002266 nrs=0.002266 W=128 L=1 nf=32}
C {devices/lab_pin.sym} 1840 -440 0 0 {name=l10 sig_type=std_logic lab=PB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -160 0 1 {name=MS model=nfet_01v8_lvt spiceprefix=X ad=13.92 as=15.08 pd=103 ps=111.5 nrd=0.003021 nrs=0.003021 W=96 L=1 nf=24}
C {sky130_fd_pr/res_high_po.sym} 2400 -190 2 1 {name=RZ model=res_high_po spiceprefix=X W=0.35 L=76}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -270 2 1 {name=CC[1:0] model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
C {devices/lab_wire.sym} 2400 -230 0 0 {name=l11 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 2300 -190 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2560 -160 0 0 {name=l13 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -280 0 0 {name=M2 model=pfet_01v8_lvt spiceprefix=X ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009062 nrs=0.009062 W=32 L=1 nf=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 -40 0 1 {name=M4 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 W=8 L=2 nf=2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -280 0 1 {name=M1 model=pfet_01v8_lvt spiceprefix=X ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009062 nrs=0.009062 W=32 L=1 nf=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 -40 0 0 {name=M3 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 W=8 L=2 nf=2}
C {devices/lab_wire.sym} 3080 -160 0 1 {name=l14 sig_type=std_logic lab=DA}
C {devices/lab_wire.sym} 2900 -280 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2820 -360 0 0 {name=l16 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 -460 0 1 {name=MT model=pfet_01v8_lvt spiceprefix=X ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.006042 nrs=0.006042 W=48 L=1 nf=12}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -460 0 0 {name=MB2 model=pfet_01v8_lvt spiceprefix=X ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 W=16 L=1 nf=4}
C {devices/lab_wire.sym} 3300 -460 0 0 {name=l17 sig_type=std_logic lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -160 0 0 {name=MB1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=4 nf=1}
