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
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R1 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 0 70 0 0 {name=l0 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 0 130 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {8 kOhm unit, 2.8 uA string} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=R2 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 400 70 0 0 {name=l3 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 400 130 0 0 {name=l4 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 380 100 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {unit} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 100 0 0 {name=R3 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 800 70 0 0 {name=l6 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 800 130 0 0 {name=l7 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 780 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {unit} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=R4 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l9 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l10 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {unit} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 100 0 0 {name=R5 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l12 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l13 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {unit} 1660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 100 0 0 {name=R6 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 2000 70 0 0 {name=l15 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 2000 130 0 0 {name=l16 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {unit} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R7 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 0 270 0 0 {name=l18 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 0 330 0 0 {name=l19 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} -20 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {unit} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R8 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 400 270 0 0 {name=l21 sig_type=std_logic lab=N8}
C {devices/lab_pin.sym} 400 330 0 0 {name=l22 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 380 300 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {unit} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=R9 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 800 270 0 0 {name=l24 sig_type=std_logic lab=N9}
C {devices/lab_pin.sym} 800 330 0 0 {name=l25 sig_type=std_logic lab=N8}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {unit} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=R10 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l27 sig_type=std_logic lab=N10}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l28 sig_type=std_logic lab=N9}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {unit} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=R11 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l30 sig_type=std_logic lab=N11}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l31 sig_type=std_logic lab=N10}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {unit} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 300 0 0 {name=R12 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l33 sig_type=std_logic lab=N12}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l34 sig_type=std_logic lab=N11}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {unit} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R13 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 0 470 0 0 {name=l36 sig_type=std_logic lab=N13}
C {devices/lab_pin.sym} 0 530 0 0 {name=l37 sig_type=std_logic lab=N12}
C {devices/lab_pin.sym} -20 500 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {unit} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=R14 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 400 470 0 0 {name=l39 sig_type=std_logic lab=N14}
C {devices/lab_pin.sym} 400 530 0 0 {name=l40 sig_type=std_logic lab=N13}
C {devices/lab_pin.sym} 380 500 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {unit} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 500 0 0 {name=R15 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 800 470 0 0 {name=l42 sig_type=std_logic lab=N15}
C {devices/lab_pin.sym} 800 530 0 0 {name=l43 sig_type=std_logic lab=N14}
C {devices/lab_pin.sym} 780 500 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {unit} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=R16 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l45 sig_type=std_logic lab=N16}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l46 sig_type=std_logic lab=N15}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {unit} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 500 0 0 {name=R17 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l48 sig_type=std_logic lab=N17}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l49 sig_type=std_logic lab=N16}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {unit} 1660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 500 0 0 {name=R18 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 2000 470 0 0 {name=l51 sig_type=std_logic lab=N18}
C {devices/lab_pin.sym} 2000 530 0 0 {name=l52 sig_type=std_logic lab=N17}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {unit} 2060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=R19 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 0 670 0 0 {name=l54 sig_type=std_logic lab=N19}
C {devices/lab_pin.sym} 0 730 0 0 {name=l55 sig_type=std_logic lab=N18}
C {devices/lab_pin.sym} -20 700 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {unit} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=R20 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 400 670 0 0 {name=l57 sig_type=std_logic lab=N20}
C {devices/lab_pin.sym} 400 730 0 0 {name=l58 sig_type=std_logic lab=N19}
C {devices/lab_pin.sym} 380 700 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {unit} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 700 0 0 {name=R21 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 800 670 0 0 {name=l60 sig_type=std_logic lab=V_RST}
C {devices/lab_pin.sym} 800 730 0 0 {name=l61 sig_type=std_logic lab=N20}
C {devices/lab_pin.sym} 780 700 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {unit} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 700 0 0 {name=R22 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l63 sig_type=std_logic lab=V_TH}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l64 sig_type=std_logic lab=V_RST}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {22.5 mV above V_RST keeps the start offset under one count} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 700 0 0 {name=R23 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l66 sig_type=std_logic lab=N23}
C {devices/lab_pin.sym} 1600 730 0 0 {name=l67 sig_type=std_logic lab=V_TH}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {unit} 1660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 700 0 0 {name=R24 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 2000 670 0 0 {name=l69 sig_type=std_logic lab=N24}
C {devices/lab_pin.sym} 2000 730 0 0 {name=l70 sig_type=std_logic lab=N23}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {unit} 2060 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R25 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 0 870 0 0 {name=l72 sig_type=std_logic lab=N25}
C {devices/lab_pin.sym} 0 930 0 0 {name=l73 sig_type=std_logic lab=N24}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {unit} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=R26 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 400 870 0 0 {name=l75 sig_type=std_logic lab=N26}
C {devices/lab_pin.sym} 400 930 0 0 {name=l76 sig_type=std_logic lab=N25}
C {devices/lab_pin.sym} 380 900 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {unit} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=R27 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 800 870 0 0 {name=l78 sig_type=std_logic lab=N27}
C {devices/lab_pin.sym} 800 930 0 0 {name=l79 sig_type=std_logic lab=N26}
C {devices/lab_pin.sym} 780 900 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {unit} 860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=R28 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l81 sig_type=std_logic lab=N28}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l82 sig_type=std_logic lab=N27}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {unit} 1260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=R29 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l84 sig_type=std_logic lab=N29}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l85 sig_type=std_logic lab=N28}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {unit} 1660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 900 0 0 {name=R30 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l87 sig_type=std_logic lab=N30}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l88 sig_type=std_logic lab=N29}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {unit} 2060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=R31 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l90 sig_type=std_logic lab=N31}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l91 sig_type=std_logic lab=N30}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {unit} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1100 0 0 {name=R32 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l93 sig_type=std_logic lab=N32}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l94 sig_type=std_logic lab=N31}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {unit} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1100 0 0 {name=R33 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l96 sig_type=std_logic lab=N33}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l97 sig_type=std_logic lab=N32}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {unit} 860 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1100 0 0 {name=R34 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l99 sig_type=std_logic lab=N34}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l100 sig_type=std_logic lab=N33}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {unit} 1260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1100 0 0 {name=R35 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l102 sig_type=std_logic lab=N35}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l103 sig_type=std_logic lab=N34}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {unit} 1660 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1100 0 0 {name=R36 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 2000 1070 0 0 {name=l105 sig_type=std_logic lab=N36}
C {devices/lab_pin.sym} 2000 1130 0 0 {name=l106 sig_type=std_logic lab=N35}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {unit} 2060 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=R37 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l108 sig_type=std_logic lab=N37}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l109 sig_type=std_logic lab=N36}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {unit} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1300 0 0 {name=R38 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 400 1270 0 0 {name=l111 sig_type=std_logic lab=N38}
C {devices/lab_pin.sym} 400 1330 0 0 {name=l112 sig_type=std_logic lab=N37}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {unit} 460 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1300 0 0 {name=R39 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 800 1270 0 0 {name=l114 sig_type=std_logic lab=N39}
C {devices/lab_pin.sym} 800 1330 0 0 {name=l115 sig_type=std_logic lab=N38}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {unit} 860 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1300 0 0 {name=R40 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l117 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l118 sig_type=std_logic lab=N39}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {unit} 1260 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1300 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=20 L=20 MF=1}
C {devices/lab_pin.sym} 1600 1270 0 0 {name=l120 sig_type=std_logic lab=V_TH}
C {devices/lab_pin.sym} 1600 1330 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {0.8 pF, holds V_TH against comparator kickback} 1660 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1300 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=20 L=20 MF=1}
C {devices/lab_pin.sym} 2000 1270 0 0 {name=l122 sig_type=std_logic lab=V_RST}
C {devices/lab_pin.sym} 2000 1330 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {0.8 pF, filters the amplifier reference} 2060 1340 0 0 0.2 0.2 {}
