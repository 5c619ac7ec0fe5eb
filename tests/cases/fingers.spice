* three fingers of one device, two of another, a capacitor
.subckt cell A B G VDD
X0 A G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=10 l=1.6
X1 VDD G A VDD sky130_fd_pr__pfet_01v8_lvt ad=3 pd=8 as=1 ps=4 w=10 l=1.6
X2 A G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=10 l=1.6
X3 B G A VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=0.8
X4 B G A VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=1.6
Cw0 A B 1.5e-15
.ends cell
