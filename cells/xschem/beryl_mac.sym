v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -160 -120 160 -120 160 120 -160 120 -160 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -180 -100 -160 -100 {}
L 4 -180 -80 -160 -80 {}
L 4 -180 -60 -160 -60 {}
L 7 -180 -40 -160 -40 {}
L 7 -180 -20 -160 -20 {}
L 4 -180 0 -160 0 {}
L 4 -180 20 -160 20 {}
L 4 -180 40 -160 40 {}
L 4 -180 60 -160 60 {}
L 4 -180 80 -160 80 {}
L 7 160 -100 180 -100 {}
L 4 160 -80 180 -80 {}
L 4 160 -60 180 -60 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -182.5 -102.5 -177.5 -97.5 {name=IREF dir=inout}
B 5 -182.5 -82.5 -177.5 -77.5 {name=VREF dir=inout}
B 5 -182.5 -62.5 -177.5 -57.5 {name=RANGE dir=in}
B 5 -182.5 -42.5 -177.5 -37.5 {name=ACT[15:0] dir=in}
B 5 -182.5 -22.5 -177.5 -17.5 {name=WWL[15:0] dir=in}
B 5 -182.5 -2.5 -177.5 2.5 {name=WBL dir=in}
B 5 -182.5 17.5 -177.5 22.5 {name=WBLB dir=in}
B 5 -182.5 37.5 -177.5 42.5 {name=CLK dir=in}
B 5 -182.5 57.5 -177.5 62.5 {name=RST_N dir=in}
B 5 -182.5 77.5 -177.5 82.5 {name=START dir=in}
B 5 177.5 -102.5 182.5 -97.5 {name=COUNT[7:0] dir=out}
B 5 177.5 -82.5 182.5 -77.5 {name=DONE dir=out}
B 5 177.5 -62.5 182.5 -57.5 {name=OVERFLOW dir=out}
T {VDD} 5 -115 0 0 0.2 0.2 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
T {IREF} -155 -107 0 0 0.2 0.2 {}
T {VREF} -155 -87 0 0 0.2 0.2 {}
T {RANGE} -155 -67 0 0 0.2 0.2 {}
T {ACT[15:0]} -155 -47 0 0 0.2 0.2 {}
T {WWL[15:0]} -155 -27 0 0 0.2 0.2 {}
T {WBL} -155 -7 0 0 0.2 0.2 {}
T {WBLB} -155 13 0 0 0.2 0.2 {}
T {CLK} -155 33 0 0 0.2 0.2 {}
T {RST_N} -155 53 0 0 0.2 0.2 {}
T {START} -155 73 0 0 0.2 0.2 {}
T {COUNT[7:0]} 155 -107 0 1 0.2 0.2 {}
T {DONE} 155 -87 0 1 0.2 0.2 {}
T {OVERFLOW} 155 -67 0 1 0.2 0.2 {}
T {@symname} -160 -160 0 0 0.3 0.3 {}
T {@name} 60 125 0 0 0.2 0.2 {}
