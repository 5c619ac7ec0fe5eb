v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beryl_rwl_driver  read wordline gate for one row} -40 -440 0 0 0.6 0.6 {}
T {Activation inverter} 40 -340 0 0 0.4 0.4 {}
T {minimum, drives two gates} 130 26 0 0 0.2 0.2 {}
T {minimum} 130 186 0 0 0.2 0.2 {}
T {Transmission gate and pull-down} 340 -340 0 0 0.4 0.4 {}
T {low threshold, V_RWL is as
low as 0.68 V at sf_cold} 430 26 0 0 0.2 0.2 {}
T {low threshold, carries
V_RWL at the slow pfet
corners} 430 186 0 0 0.2 0.2 {}
T {minimum, holds an
idle row at VSS} 830 186 0 0 0.2 0.2 {}
N -40 -200 560 -200 {lab=VDD}
N -40 360 820 360 {lab=VSS}
N 120 -200 120 -30 {lab=VDD}
N 120 0 120 -30 {lab=VDD}
N 120 30 120 130 {lab=ACTB}
N 120 160 120 190 {lab=VSS}
N 120 190 120 360 {lab=VSS}
N 80 0 80 160 {lab=ACT}
N -40 80 80 80 {lab=ACT}
N 120 80 300 80 {lab=ACTB}
N 300 80 300 0 {lab=ACTB}
N 300 0 380 0 {lab=ACTB}
N 340 160 380 160 {lab=ACT}
N 300 -100 420 -100 {lab=VRWL}
N 420 -100 420 -30 {lab=VRWL}
N 420 190 420 260 {lab=VRWL}
N 420 260 380 260 {lab=VRWL}
N 420 30 420 130 {lab=RWL}
N 420 0 560 0 {lab=VDD}
N 560 0 560 -200 {lab=VDD}
N 420 160 620 160 {lab=VSS}
N 620 160 620 360 {lab=VSS}
N 420 80 820 80 {lab=RWL}
N 820 80 820 130 {lab=RWL}
N 820 160 820 190 {lab=VSS}
N 820 190 820 360 {lab=VSS}
N 740 160 780 160 {lab=ACTB}
N 820 80 1000 80 {lab=RWL}
C {devices/ipin.sym} -40 80 0 0 {name=p0 lab=ACT}
C {devices/ipin.sym} 300 -100 0 0 {name=p1 lab=VRWL}
C {devices/opin.sym} 1000 80 0 0 {name=p2 lab=RWL}
C {devices/iopin.sym} -40 -200 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} -40 360 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPI model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=MNI model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.15 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPT model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=0.35 nf=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 160 0 0 {name=MNT model=nfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=0.15 nf=1}
C {devices/lab_wire.sym} 200 80 0 0 {name=l1 sig_type=std_logic lab=ACTB}
C {devices/lab_pin.sym} 340 160 0 0 {name=l2 sig_type=std_logic lab=ACT}
C {devices/lab_pin.sym} 380 260 0 0 {name=l3 sig_type=std_logic lab=VRWL}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MND model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 740 160 0 0 {name=l4 sig_type=std_logic lab=ACTB}
