v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beryl_vref_divider  threshold and reset taps from VREF} -300 -460 0 0 0.6 0.6 {}
T {Top, 18 units} -160 -240 0 0 0.4 0.4 {}
T {unit} 120 -6 0 0 0.2 0.2 {}
T {unit} 120 94 0 0 0.2 0.2 {}
T {unit} 120 194 0 0 0.2 0.2 {}
T {unit} 120 294 0 0 0.2 0.2 {}
T {unit} 120 394 0 0 0.2 0.2 {}
T {unit} 120 494 0 0 0.2 0.2 {}
T {unit} 120 594 0 0 0.2 0.2 {}
T {unit} 120 694 0 0 0.2 0.2 {}
T {unit} 120 794 0 0 0.2 0.2 {}
T {unit} 325 794 0 0 0.2 0.2 {}
T {unit} 325 694 0 0 0.2 0.2 {}
T {unit} 325 594 0 0 0.2 0.2 {}
T {unit} 325 494 0 0 0.2 0.2 {}
T {unit} 325 394 0 0 0.2 0.2 {}
T {unit} 325 294 0 0 0.2 0.2 {}
T {unit} 325 194 0 0 0.2 0.2 {}
T {unit} 325 94 0 0 0.2 0.2 {}
T {unit} 325 -6 0 0 0.2 0.2 {}
T {Threshold tap, one unit above,
then the reset tap, 21 of 40 units} 860 -260 0 0 0.4 0.4 {}
T {22.5 mV above V_RST keeps the
start offset under one count} 1020 -20 0 0 0.2 0.2 {}
T {unit} 1020 94 0 0 0.2 0.2 {}
T {unit} 1020 194 0 0 0.2 0.2 {}
T {unit} 1020 294 0 0 0.2 0.2 {}
T {unit} 1020 394 0 0 0.2 0.2 {}
T {unit} 1020 494 0 0 0.2 0.2 {}
T {unit} 1020 594 0 0 0.2 0.2 {}
T {unit} 1020 694 0 0 0.2 0.2 {}
T {unit} 1020 794 0 0 0.2 0.2 {}
T {unit} 1020 894 0 0 0.2 0.2 {}
T {unit} 1020 994 0 0 0.2 0.2 {}
T {unit} 1020 1094 0 0 0.2 0.2 {}
T {unit} 1020 1194 0 0 0.2 0.2 {}
T {unit} 1020 1294 0 0 0.2 0.2 {}
T {unit} 1020 1394 0 0 0.2 0.2 {}
T {unit} 1020 1494 0 0 0.2 0.2 {}
T {unit} 1020 1594 0 0 0.2 0.2 {}
T {unit} 1020 1694 0 0 0.2 0.2 {}
T {unit} 1020 1794 0 0 0.2 0.2 {}
T {unit} 1020 1894 0 0 0.2 0.2 {}
T {unit} 1020 1994 0 0 0.2 0.2 {}
T {8 kOhm unit, 2.8 uA string} 1020 2094 0 0 0.2 0.2 {}
T {Tap decoupling} 1320 -240 0 0 0.4 0.4 {}
T {0.8 pF, filters the
amplifier reference} 1410 210 0 0 0.2 0.2 {}
T {0.8 pF, holds V_TH against
comparator kickback} 1810 90 0 0 0.2 0.2 {}
N -300 -100 0 -100 {lab=VREF}
N 0 -100 0 -30 {lab=VREF}
N 0 30 0 70 {lab=N39}
N 0 130 0 170 {lab=N38}
N 0 230 0 270 {lab=N37}
N 0 330 0 370 {lab=N36}
N 0 430 0 470 {lab=N35}
N 0 530 0 570 {lab=N34}
N 0 630 0 670 {lab=N33}
N 0 730 0 770 {lab=N32}
N -20 0 -20 2220 {lab=VSS}
N 0 830 0 900 {lab=N31}
N 0 900 500 900 {lab=N31}
N 500 900 500 830 {lab=N31}
N 500 730 500 770 {lab=N30}
N 500 630 500 670 {lab=N29}
N 500 530 500 570 {lab=N28}
N 500 430 500 470 {lab=N27}
N 500 330 500 370 {lab=N26}
N 500 230 500 270 {lab=N25}
N 500 130 500 170 {lab=N24}
N 500 30 500 70 {lab=N23}
N 520 0 520 2220 {lab=VSS}
N 500 -30 500 -80 {lab=V_TH}
N 500 -80 900 -80 {lab=V_TH}
N 900 -80 900 -30 {lab=V_TH}
N 900 30 900 70 {lab=V_RST}
N 900 130 900 170 {lab=N20}
N 900 230 900 270 {lab=N19}
N 900 330 900 370 {lab=N18}
N 900 430 900 470 {lab=N17}
N 900 530 900 570 {lab=N16}
N 900 630 900 670 {lab=N15}
N 900 730 900 770 {lab=N14}
N 900 830 900 870 {lab=N13}
N 900 930 900 970 {lab=N12}
N 900 1030 900 1070 {lab=N11}
N 900 1130 900 1170 {lab=N10}
N 900 1230 900 1270 {lab=N9}
N 900 1330 900 1370 {lab=N8}
N 900 1430 900 1470 {lab=N7}
N 900 1530 900 1570 {lab=N6}
N 900 1630 900 1670 {lab=N5}
N 900 1730 900 1770 {lab=N4}
N 900 1830 900 1870 {lab=N3}
N 900 1930 900 1970 {lab=N2}
N 900 2030 900 2070 {lab=N1}
N 880 0 880 2220 {lab=VSS}
N 900 2130 900 2220 {lab=VSS}
N 900 50 1400 50 {lab=V_RST}
N 1400 50 1400 130 {lab=V_RST}
N 1400 190 1400 2220 {lab=VSS}
N 1400 50 1560 50 {lab=V_RST}
N 900 -80 1800 -80 {lab=V_TH}
N 1800 -80 1800 10 {lab=V_TH}
N 1800 70 1800 2220 {lab=VSS}
N 1800 -80 1960 -80 {lab=V_TH}
N -300 2220 1800 2220 {lab=VSS}
C {devices/ipin.sym} -300 -100 0 0 {name=p0 lab=VREF}
C {devices/opin.sym} 1960 -80 0 0 {name=p1 lab=V_TH}
C {devices/opin.sym} 1560 50 0 0 {name=p2 lab=V_RST}
C {devices/iopin.sym} -300 2220 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R40 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R39 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 0 50 0 1 {name=l1 sig_type=std_logic lab=N39}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R38 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 0 150 0 1 {name=l2 sig_type=std_logic lab=N38}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R37 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 0 250 0 1 {name=l3 sig_type=std_logic lab=N37}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R36 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 0 350 0 1 {name=l4 sig_type=std_logic lab=N36}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R35 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 0 450 0 1 {name=l5 sig_type=std_logic lab=N35}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R34 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 0 550 0 1 {name=l6 sig_type=std_logic lab=N34}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=R33 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 0 650 0 1 {name=l7 sig_type=std_logic lab=N33}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R32 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 0 750 0 1 {name=l8 sig_type=std_logic lab=N32}
C {devices/lab_wire.sym} 250 900 0 0 {name=l9 sig_type=std_logic lab=N31}
C {sky130_fd_pr/res_high_po.sym} 500 800 2 0 {name=R31 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {sky130_fd_pr/res_high_po.sym} 500 700 2 0 {name=R30 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {sky130_fd_pr/res_high_po.sym} 500 600 2 0 {name=R29 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {sky130_fd_pr/res_high_po.sym} 500 500 2 0 {name=R28 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {sky130_fd_pr/res_high_po.sym} 500 400 2 0 {name=R27 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {sky130_fd_pr/res_high_po.sym} 500 300 2 0 {name=R26 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {sky130_fd_pr/res_high_po.sym} 500 200 2 0 {name=R25 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {sky130_fd_pr/res_high_po.sym} 500 100 2 0 {name=R24 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {sky130_fd_pr/res_high_po.sym} 500 0 2 0 {name=R23 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 500 750 0 0 {name=l10 sig_type=std_logic lab=N30}
C {devices/lab_wire.sym} 500 650 0 0 {name=l11 sig_type=std_logic lab=N29}
C {devices/lab_wire.sym} 500 550 0 0 {name=l12 sig_type=std_logic lab=N28}
C {devices/lab_wire.sym} 500 450 0 0 {name=l13 sig_type=std_logic lab=N27}
C {devices/lab_wire.sym} 500 350 0 0 {name=l14 sig_type=std_logic lab=N26}
C {devices/lab_wire.sym} 500 250 0 0 {name=l15 sig_type=std_logic lab=N25}
C {devices/lab_wire.sym} 500 150 0 0 {name=l16 sig_type=std_logic lab=N24}
C {devices/lab_wire.sym} 500 50 0 0 {name=l17 sig_type=std_logic lab=N23}
C {devices/lab_wire.sym} 500 -50 0 1 {name=l18 sig_type=std_logic lab=V_TH}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R22 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {sky130_fd_pr/res_high_po.sym} 900 100 0 0 {name=R21 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=R20 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 150 0 1 {name=l19 sig_type=std_logic lab=N20}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R19 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 250 0 1 {name=l20 sig_type=std_logic lab=N19}
C {sky130_fd_pr/res_high_po.sym} 900 400 0 0 {name=R18 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 350 0 1 {name=l21 sig_type=std_logic lab=N18}
C {sky130_fd_pr/res_high_po.sym} 900 500 0 0 {name=R17 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 450 0 1 {name=l22 sig_type=std_logic lab=N17}
C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=R16 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 550 0 1 {name=l23 sig_type=std_logic lab=N16}
C {sky130_fd_pr/res_high_po.sym} 900 700 0 0 {name=R15 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 650 0 1 {name=l24 sig_type=std_logic lab=N15}
C {sky130_fd_pr/res_high_po.sym} 900 800 0 0 {name=R14 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 750 0 1 {name=l25 sig_type=std_logic lab=N14}
C {sky130_fd_pr/res_high_po.sym} 900 900 0 0 {name=R13 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 850 0 1 {name=l26 sig_type=std_logic lab=N13}
C {sky130_fd_pr/res_high_po.sym} 900 1000 0 0 {name=R12 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 950 0 1 {name=l27 sig_type=std_logic lab=N12}
C {sky130_fd_pr/res_high_po.sym} 900 1100 0 0 {name=R11 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 1050 0 1 {name=l28 sig_type=std_logic lab=N11}
C {sky130_fd_pr/res_high_po.sym} 900 1200 0 0 {name=R10 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 1150 0 1 {name=l29 sig_type=std_logic lab=N10}
C {sky130_fd_pr/res_high_po.sym} 900 1300 0 0 {name=R9 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 1250 0 1 {name=l30 sig_type=std_logic lab=N9}
C {sky130_fd_pr/res_high_po.sym} 900 1400 0 0 {name=R8 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 1350 0 1 {name=l31 sig_type=std_logic lab=N8}
C {sky130_fd_pr/res_high_po.sym} 900 1500 0 0 {name=R7 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 1450 0 1 {name=l32 sig_type=std_logic lab=N7}
C {sky130_fd_pr/res_high_po.sym} 900 1600 0 0 {name=R6 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 1550 0 1 {name=l33 sig_type=std_logic lab=N6}
C {sky130_fd_pr/res_high_po.sym} 900 1700 0 0 {name=R5 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 1650 0 1 {name=l34 sig_type=std_logic lab=N5}
C {sky130_fd_pr/res_high_po.sym} 900 1800 0 0 {name=R4 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 1750 0 1 {name=l35 sig_type=std_logic lab=N4}
C {sky130_fd_pr/res_high_po.sym} 900 1900 0 0 {name=R3 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 1850 0 1 {name=l36 sig_type=std_logic lab=N3}
C {sky130_fd_pr/res_high_po.sym} 900 2000 0 0 {name=R2 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 1950 0 1 {name=l37 sig_type=std_logic lab=N2}
C {sky130_fd_pr/res_high_po.sym} 900 2100 0 0 {name=R1 model=res_high_po spiceprefix=X W=0.35 L=7.75}
C {devices/lab_wire.sym} 900 2050 0 1 {name=l38 sig_type=std_logic lab=N1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 160 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=20 L=20 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 40 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=20 L=20 MF=1}
