v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schematic.py from beryl_vref_divider.txt; edit that file, not this one.} 0 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p0 lab=VREF}
C {devices/iopin.sym} 160 -100 0 0 {name=p1 lab=V_TH}
C {devices/iopin.sym} 320 -100 0 0 {name=p2 lab=V_RST}
C {devices/iopin.sym} 480 -100 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R1 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 0 70 0 0 {name=l0 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 0 130 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {16 kOhm unit, 2.8 uA string} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=R2 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 400 70 0 0 {name=l3 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 400 130 0 0 {name=l4 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 380 100 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {unit} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 100 0 0 {name=R3 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 800 70 0 0 {name=l6 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 800 130 0 0 {name=l7 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 780 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {unit} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=R4 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l9 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l10 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {unit} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 100 0 0 {name=R5 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l12 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l13 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {unit} 1660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 100 0 0 {name=R6 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 2000 70 0 0 {name=l15 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 2000 130 0 0 {name=l16 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {unit} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R7 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 0 270 0 0 {name=l18 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 0 330 0 0 {name=l19 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} -20 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {unit} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R8 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 400 270 0 0 {name=l21 sig_type=std_logic lab=N8}
C {devices/lab_pin.sym} 400 330 0 0 {name=l22 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 380 300 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {unit} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=R9 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 800 270 0 0 {name=l24 sig_type=std_logic lab=V_RST}
C {devices/lab_pin.sym} 800 330 0 0 {name=l25 sig_type=std_logic lab=N8}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {unit} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=R10 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l27 sig_type=std_logic lab=N10}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l28 sig_type=std_logic lab=V_RST}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {unit} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=R11 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l30 sig_type=std_logic lab=V_TH}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l31 sig_type=std_logic lab=N10}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {unit} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 300 0 0 {name=R12 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l33 sig_type=std_logic lab=N12}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l34 sig_type=std_logic lab=V_TH}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {unit} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R13 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 0 470 0 0 {name=l36 sig_type=std_logic lab=N13}
C {devices/lab_pin.sym} 0 530 0 0 {name=l37 sig_type=std_logic lab=N12}
C {devices/lab_pin.sym} -20 500 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {unit} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=R14 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 400 470 0 0 {name=l39 sig_type=std_logic lab=N14}
C {devices/lab_pin.sym} 400 530 0 0 {name=l40 sig_type=std_logic lab=N13}
C {devices/lab_pin.sym} 380 500 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {unit} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 500 0 0 {name=R15 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 800 470 0 0 {name=l42 sig_type=std_logic lab=N15}
C {devices/lab_pin.sym} 800 530 0 0 {name=l43 sig_type=std_logic lab=N14}
C {devices/lab_pin.sym} 780 500 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {unit} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=R16 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l45 sig_type=std_logic lab=N16}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l46 sig_type=std_logic lab=N15}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {unit} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 500 0 0 {name=R17 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l48 sig_type=std_logic lab=N17}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l49 sig_type=std_logic lab=N16}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {unit} 1660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 500 0 0 {name=R18 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 2000 470 0 0 {name=l51 sig_type=std_logic lab=N18}
C {devices/lab_pin.sym} 2000 530 0 0 {name=l52 sig_type=std_logic lab=N17}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {unit} 2060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=R19 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 0 670 0 0 {name=l54 sig_type=std_logic lab=N19}
C {devices/lab_pin.sym} 0 730 0 0 {name=l55 sig_type=std_logic lab=N18}
C {devices/lab_pin.sym} -20 700 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {unit} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=R20 model=res_high_po spiceprefix=X W=0.35 L=15.5}
C {devices/lab_pin.sym} 400 670 0 0 {name=l57 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 400 730 0 0 {name=l58 sig_type=std_logic lab=N19}
C {devices/lab_pin.sym} 380 700 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {unit} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=20 L=20 MF=1}
C {devices/lab_pin.sym} 800 670 0 0 {name=l60 sig_type=std_logic lab=V_TH}
C {devices/lab_pin.sym} 800 730 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {0.8 pF, holds V_TH against comparator kickback} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=20 L=20 MF=1}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l62 sig_type=std_logic lab=V_RST}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {0.8 pF, filters the amplifier reference} 1260 740 0 0 0.2 0.2 {}
