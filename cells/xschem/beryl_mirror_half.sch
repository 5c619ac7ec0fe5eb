v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beryl_mirror_half  half unit of the QFG mirror} -220 -260 0 0 0.6 0.6 {}
T {Every unit is two of these. The sizes
here are the unit's only statement:
the core's layout script reads them.} -220 -200 0 0 0.3 0.3 {}
T {top device, IC about 0.7
at 10 uA, long for matching} 80 -40 0 0 0.2 0.2 {}
T {cascode at half the length,
so the pair is a self-cascode
with a ratio of 2} 80 60 0 0 0.2 0.2 {}
T {body on the RBL well} 80 -90 0 0 0.2 0.2 {}
N 20 -30 20 -100 {lab=VDD}
N 20 30 20 50 {lab=MID}
N -20 0 -20 80 {lab=G}
N -20 40 -120 40 {lab=G}
N 20 110 20 180 {lab=D}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MT model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=1.6 nf=32}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 80 0 0 {name=MC model=pfet_01v8_lvt spiceprefix=X ad=46.4 as=49.3 pd=329.3 ps=349.9 nrd=0.0009062 nrs=0.0009062 W=320 L=0.8 nf=32}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 20 80 0 1 {name=l2 sig_type=std_logic lab=RBL}
C {devices/lab_wire.sym} 20 40 0 0 {name=l3 sig_type=std_logic lab=MID}
C {devices/opin.sym} 20 180 1 0 {name=p0 lab=D}
C {devices/ipin.sym} -120 40 0 0 {name=p1 lab=G}
C {devices/iopin.sym} 20 -100 3 0 {name=p2 lab=VDD}
C {devices/iopin.sym} 160 -100 3 0 {name=p3 lab=RBL}
