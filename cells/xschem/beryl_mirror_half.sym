v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -30 -40 30 -40 30 40 -30 40 -30 -40 {}
L 4 -50 0 -30 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 30 0 50 0 {}
B 5 -2.5 57.5 2.5 62.5 {name=D dir=out}
B 5 -52.5 -2.5 -47.5 2.5 {name=G dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 47.5 -2.5 52.5 2.5 {name=RBL dir=inout}
T {G} -25 -6 0 0 0.2 0.2 {}
T {VDD} 3 -37 0 0 0.2 0.2 {}
T {D} 3 25 0 0 0.2 0.2 {}
T {RBL} 25 -6 0 1 0.2 0.2 {}
T {@name} 35 -50 0 0 0.2 0.2 {}
T {@symname} -30 45 0 0 0.2 0.2 {}
