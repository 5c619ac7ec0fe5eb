v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beryl_replica  V_RWL servo, V_F reference and NBIAS} -1500 -880 0 0 0.6 0.6 {}
T {Range select} -1260 -720 0 0 0.4 0.4 {}
T {minimum, static} -970 -154 0 0 0.2 0.2 {}
T {minimum, static} -970 26 0 0 0.2 0.2 {}
T {Range kick} -1440 -460 0 0 0.4 0.4 {}
T {RANGE steps V_RWL by about the 0.16 to
0.19 V between the ranges through CK,
because after the 16 to 64 uA change
NBIAS has dropped to a quarter and the
OTA slews too slowly on its own.} -1440 -410 0 0 0.25 0.25 {}
T {1.5 pF, 0.15 of
VDD on V_RWL} -1285 36 0 0 0.2 0.2 {}
T {Replica read ports, 4 always on and 12 more in the 16 uA range} -450 -720 0 0 0.4 0.4 {}
T {as the cell's
read port} -620 -262 0 0 0.2 0.2 {}
T {as the cell's
read port} -620 28 0 0 0.2 0.2 {}
T {V_F divider} 3200 -720 0 0 0.4 0.4 {}
T {Half of V_F comes from the 2 uA and half from VDD through the
divider ratio, because res_high_po alone spreads by 11 % over
the corners and VDD moves the other way at ss_cold and ff_hot.} 3200 -670 0 0 0.25 0.25 {}
T {50 kOhm, with R2 46 kOhm
seen by the 2 uA} 3315 -340 0 0 0.2 0.2 {}
T {600 kOhm, 0.075
of VDD across R1} 3315 -140 0 0 0.2 0.2 {}
T {keeps V_RWL off V_F
above 1 Mrad/s} 3515 -480 0 0 0.2 0.2 {}
T {second half
of CF} 3715 -340 0 0 0.2 0.2 {}
T {V_F current, 2 uA in both ranges} 3900 -720 0 0 0.4 0.4 {}
T {half a read port: two of
its current devices in series} 3790 -152 0 0 0.2 0.2 {}
T {NBIAS current, 2 uA in both ranges} 5400 -720 0 0 0.4 0.4 {}
T {half a read port: two of
its current devices in series} 5290 -152 0 0 0.2 0.2 {}
T {NBIAS} 6780 -720 0 0 0.4 0.4 {}
T {low threshold leaves the
ports above 0.65 V of drain} 6830 -470 0 0 0.2 0.2 {}
T {matched to MP0} 7050 -374 0 0 0.2 0.2 {}
T {the W=2 L=2 reference
of every NBIAS user} 7030 126 0 0 0.2 0.2 {}
T {OTA} -1200 680 0 0 0.4 0.4 {}
T {low threshold gives the
input pair drain room} -1200 1070 0 0 0.2 0.2 {}
T {output swings to 0.18 V
below VDD} -770 920 0 0 0.2 0.2 {}
T {weak inversion
at 1 uA} -1210 1190 0 0 0.2 0.2 {}
T {matched to MN1} -690 1180 0 0 0.2 0.2 {}
T {2 uA tail} -890 1526 0 0 0.2 0.2 {}
T {A high V_RWL pulls V_F down through MF0 to MF3
until both OTA inputs sit below its tail and the
output floats high. MDN keeps that state from
holding by pulling the output down whenever the
OTA stops driving it.} -640 1460 0 0 0.25 0.25 {}
T {about 0.1 uA, 3 mV
of input offset} -470 1386 0 0 0.2 0.2 {}
T {Output and compensation} -340 680 0 0 0.4 0.4 {}
T {RS is where a bench breaks the loop. The Miller RC from
V_RWL to IREF splits the poles, so the line's gate load
sets only the second pole.} -340 730 0 0 0.25 0.25 {}
T {2 kOhm, negligible
against the OTA output} -125 1270 0 0 0.2 0.2 {}
T {15 kOhm, above 1/gm
of 4 replica ports} 115 1410 0 0 0.2 0.2 {}
T {3 pF with CM2 for a
10 Mrad/s crossover} 115 1576 0 0 0.2 0.2 {}
T {second half
of CM} 315 1570 0 0 0.2 0.2 {}
T {Start-up} 760 680 0 0 0.4 0.4 {}
T {The comparator sees IREF above V_F whenever the ports sink less than
the pin delivers, and MSI then pulls the OTA output up. Only gates
touch IREF, and in regulation SUP rests at VDD, so MSI is off.} 760 730 0 0 0.25 0.25 {}
T {crude 0.1 to 0.5 uA,
runs before NBIAS} 990 1026 0 0 0.2 0.2 {}
T {diode of the
start-up currents} 990 1526 0 0 0.2 0.2 {}
T {mirror output, holds SUB
near VDD in regulation} 1140 920 0 0 0.2 0.2 {}
T {mirror diode} 1590 1026 0 0 0.2 0.2 {}
T {IREF side} 1160 1190 0 0 0.2 0.2 {}
T {V_F side, three times
MSA for the offset} 1660 1180 0 0 0.2 0.2 {}
T {comparator tail,
half of MSB} 1470 1526 0 0 0.2 0.2 {}
T {second stage, SUB swings only
down to about 0.5 V} 2090 1026 0 0 0.2 0.2 {}
T {four times the
crude current} 2090 1526 0 0 0.2 0.2 {}
T {crude pull-up,
as MSP} 2490 1026 0 0 0.2 0.2 {}
T {third stage} 2490 1326 0 0 0.2 0.2 {}
T {3 to 7 uA into the OTA
output while SUP is low} 2790 1280 0 0 0.2 0.2 {}
N -980 -180 -980 -210 {lab=VDD}
N -980 -210 -980 -520 {lab=VDD}
N -980 0 -980 30 {lab=VSS}
N -980 30 -980 340 {lab=VSS}
N -980 -150 -980 -30 {lab=RANGEB}
N -1020 -180 -1020 0 {lab=RANGE}
N -1500 -90 -1020 -90 {lab=RANGE}
N -980 -90 -860 -90 {lab=RANGEB}
N -1300 30 -1300 60 {lab=RANGE}
N -1300 60 -1360 60 {lab=RANGE}
N -1360 60 -1360 -90 {lab=RANGE}
N -1300 -30 -1300 -50 {lab=VRWL}
N -1300 -50 -1340 -50 {lab=VRWL}
N -650 -300 2730 -300 {lab=IREF}
N -370 -210 -370 -300 {lab=IREF}
N -370 -150 -370 -30 {lab=RM0}
N -370 0 -370 30 {lab=VSS}
N -370 30 -370 340 {lab=VSS}
N -370 -180 -500 -180 {lab=VSS}
N -500 -180 -500 340 {lab=VSS}
N -210 -210 -210 -300 {lab=IREF}
N -210 -150 -210 -30 {lab=RM1}
N -210 0 -210 30 {lab=VSS}
N -210 30 -210 340 {lab=VSS}
N -210 -180 -80 -180 {lab=VSS}
N -80 -180 -80 340 {lab=VSS}
N -330 -180 -250 -180 {lab=VDD}
N -330 0 -250 0 {lab=VRWL}
N 50 -210 50 -300 {lab=IREF}
N 50 -150 50 -30 {lab=RM2}
N 50 0 50 30 {lab=VSS}
N 50 30 50 340 {lab=VSS}
N 50 -180 -80 -180 {lab=VSS}
N -80 -180 -80 340 {lab=VSS}
N 210 -210 210 -300 {lab=IREF}
N 210 -150 210 -30 {lab=RM3}
N 210 0 210 30 {lab=VSS}
N 210 30 210 340 {lab=VSS}
N 210 -180 340 -180 {lab=VSS}
N 340 -180 340 340 {lab=VSS}
N 90 -180 170 -180 {lab=VDD}
N 90 0 170 0 {lab=VRWL}
N 470 -210 470 -300 {lab=IREF}
N 470 -150 470 -30 {lab=RM4}
N 470 0 470 30 {lab=VSS}
N 470 30 470 340 {lab=VSS}
N 470 -180 340 -180 {lab=VSS}
N 340 -180 340 340 {lab=VSS}
N 630 -210 630 -300 {lab=IREF}
N 630 -150 630 -30 {lab=RM5}
N 630 0 630 30 {lab=VSS}
N 630 30 630 340 {lab=VSS}
N 630 -180 760 -180 {lab=VSS}
N 760 -180 760 340 {lab=VSS}
N 510 -180 590 -180 {lab=RANGEB}
N 510 0 590 0 {lab=VRWL}
N 890 -210 890 -300 {lab=IREF}
N 890 -150 890 -30 {lab=RM6}
N 890 0 890 30 {lab=VSS}
N 890 30 890 340 {lab=VSS}
N 890 -180 760 -180 {lab=VSS}
N 760 -180 760 340 {lab=VSS}
N 1050 -210 1050 -300 {lab=IREF}
N 1050 -150 1050 -30 {lab=RM7}
N 1050 0 1050 30 {lab=VSS}
N 1050 30 1050 340 {lab=VSS}
N 1050 -180 1180 -180 {lab=VSS}
N 1180 -180 1180 340 {lab=VSS}
N 930 -180 1010 -180 {lab=RANGEB}
N 930 0 1010 0 {lab=VRWL}
N 1310 -210 1310 -300 {lab=IREF}
N 1310 -150 1310 -30 {lab=RM8}
N 1310 0 1310 30 {lab=VSS}
N 1310 30 1310 340 {lab=VSS}
N 1310 -180 1180 -180 {lab=VSS}
N 1180 -180 1180 340 {lab=VSS}
N 1470 -210 1470 -300 {lab=IREF}
N 1470 -150 1470 -30 {lab=RM9}
N 1470 0 1470 30 {lab=VSS}
N 1470 30 1470 340 {lab=VSS}
N 1470 -180 1600 -180 {lab=VSS}
N 1600 -180 1600 340 {lab=VSS}
N 1350 -180 1430 -180 {lab=RANGEB}
N 1350 0 1430 0 {lab=VRWL}
N 1730 -210 1730 -300 {lab=IREF}
N 1730 -150 1730 -30 {lab=RM10}
N 1730 0 1730 30 {lab=VSS}
N 1730 30 1730 340 {lab=VSS}
N 1730 -180 1600 -180 {lab=VSS}
N 1600 -180 1600 340 {lab=VSS}
N 1890 -210 1890 -300 {lab=IREF}
N 1890 -150 1890 -30 {lab=RM11}
N 1890 0 1890 30 {lab=VSS}
N 1890 30 1890 340 {lab=VSS}
N 1890 -180 2020 -180 {lab=VSS}
N 2020 -180 2020 340 {lab=VSS}
N 1770 -180 1850 -180 {lab=RANGEB}
N 1770 0 1850 0 {lab=VRWL}
N 2150 -210 2150 -300 {lab=IREF}
N 2150 -150 2150 -30 {lab=RM12}
N 2150 0 2150 30 {lab=VSS}
N 2150 30 2150 340 {lab=VSS}
N 2150 -180 2020 -180 {lab=VSS}
N 2020 -180 2020 340 {lab=VSS}
N 2310 -210 2310 -300 {lab=IREF}
N 2310 -150 2310 -30 {lab=RM13}
N 2310 0 2310 30 {lab=VSS}
N 2310 30 2310 340 {lab=VSS}
N 2310 -180 2440 -180 {lab=VSS}
N 2440 -180 2440 340 {lab=VSS}
N 2190 -180 2270 -180 {lab=RANGEB}
N 2190 0 2270 0 {lab=VRWL}
N 2570 -210 2570 -300 {lab=IREF}
N 2570 -150 2570 -30 {lab=RM14}
N 2570 0 2570 30 {lab=VSS}
N 2570 30 2570 340 {lab=VSS}
N 2570 -180 2440 -180 {lab=VSS}
N 2440 -180 2440 340 {lab=VSS}
N 2730 -210 2730 -300 {lab=IREF}
N 2730 -150 2730 -30 {lab=RM15}
N 2730 0 2730 30 {lab=VSS}
N 2730 30 2730 340 {lab=VSS}
N 2730 -180 2860 -180 {lab=VSS}
N 2860 -180 2860 340 {lab=VSS}
N 2610 -180 2690 -180 {lab=RANGEB}
N 2610 0 2690 0 {lab=VRWL}
N 3300 -430 3300 -520 {lab=VDD}
N 3300 -370 3300 -300 {lab=VFREF}
N 3300 -230 3300 -300 {lab=VFREF}
N 3300 -170 3300 340 {lab=VSS}
N 3280 -400 3280 340 {lab=VSS}
N 3500 -430 3500 -520 {lab=VDD}
N 3500 -370 3500 -300 {lab=VFREF}
N 3700 -430 3700 -520 {lab=VDD}
N 3700 -370 3700 -300 {lab=VFREF}
N 3300 -300 5060 -300 {lab=VFREF}
N 5060 -300 5220 -300 {lab=VFREF}
N 4080 -210 4080 -300 {lab=VFREF}
N 4080 -150 4080 -30 {lab=MFM0}
N 4080 30 4080 150 {lab=MFN0}
N 4080 180 4080 210 {lab=VSS}
N 4080 210 4080 340 {lab=VSS}
N 4080 -180 3950 -180 {lab=VSS}
N 4080 0 3950 0 {lab=VSS}
N 3950 -180 3950 340 {lab=VSS}
N 4440 -210 4440 -300 {lab=VFREF}
N 4440 -150 4440 -30 {lab=MFM1}
N 4440 30 4440 150 {lab=MFN1}
N 4440 180 4440 210 {lab=VSS}
N 4440 210 4440 340 {lab=VSS}
N 4440 -180 4570 -180 {lab=VSS}
N 4440 0 4570 0 {lab=VSS}
N 4570 -180 4570 340 {lab=VSS}
N 4120 -180 4160 -180 {lab=VDD}
N 4400 -180 4360 -180 {lab=RANGEB}
N 4120 0 4400 0 {lab=VRWL}
N 4120 180 4400 180 {lab=VRWL}
N 4160 0 4160 180 {lab=VRWL}
N 4700 -210 4700 -300 {lab=VFREF}
N 4700 -150 4700 -30 {lab=MFM2}
N 4700 30 4700 150 {lab=MFN2}
N 4700 180 4700 210 {lab=VSS}
N 4700 210 4700 340 {lab=VSS}
N 4700 -180 4570 -180 {lab=VSS}
N 4700 0 4570 0 {lab=VSS}
N 4570 -180 4570 340 {lab=VSS}
N 5060 -210 5060 -300 {lab=VFREF}
N 5060 -150 5060 -30 {lab=MFM3}
N 5060 30 5060 150 {lab=MFN3}
N 5060 180 5060 210 {lab=VSS}
N 5060 210 5060 340 {lab=VSS}
N 5060 -180 5190 -180 {lab=VSS}
N 5060 0 5190 0 {lab=VSS}
N 5190 -180 5190 340 {lab=VSS}
N 4740 -180 5020 -180 {lab=RANGEB}
N 4740 0 5020 0 {lab=VRWL}
N 4740 180 5020 180 {lab=VRWL}
N 4780 0 4780 180 {lab=VRWL}
N 5580 -300 6820 -300 {lab=PB}
N 5580 -210 5580 -300 {lab=PB}
N 5580 -150 5580 -30 {lab=MBM0}
N 5580 30 5580 150 {lab=MBN0}
N 5580 180 5580 210 {lab=VSS}
N 5580 210 5580 340 {lab=VSS}
N 5580 -180 5450 -180 {lab=VSS}
N 5580 0 5450 0 {lab=VSS}
N 5450 -180 5450 340 {lab=VSS}
N 5940 -210 5940 -300 {lab=PB}
N 5940 -150 5940 -30 {lab=MBM1}
N 5940 30 5940 150 {lab=MBN1}
N 5940 180 5940 210 {lab=VSS}
N 5940 210 5940 340 {lab=VSS}
N 5940 -180 6070 -180 {lab=VSS}
N 5940 0 6070 0 {lab=VSS}
N 6070 -180 6070 340 {lab=VSS}
N 5620 -180 5660 -180 {lab=VDD}
N 5900 -180 5860 -180 {lab=RANGEB}
N 5620 0 5900 0 {lab=VRWL}
N 5620 180 5900 180 {lab=VRWL}
N 5660 0 5660 180 {lab=VRWL}
N 6200 -210 6200 -300 {lab=PB}
N 6200 -150 6200 -30 {lab=MBM2}
N 6200 30 6200 150 {lab=MBN2}
N 6200 180 6200 210 {lab=VSS}
N 6200 210 6200 340 {lab=VSS}
N 6200 -180 6070 -180 {lab=VSS}
N 6200 0 6070 0 {lab=VSS}
N 6070 -180 6070 340 {lab=VSS}
N 6560 -210 6560 -300 {lab=PB}
N 6560 -150 6560 -30 {lab=MBM3}
N 6560 30 6560 150 {lab=MBN3}
N 6560 180 6560 210 {lab=VSS}
N 6560 210 6560 340 {lab=VSS}
N 6560 -180 6690 -180 {lab=VSS}
N 6560 0 6690 0 {lab=VSS}
N 6690 -180 6690 340 {lab=VSS}
N 6240 -180 6520 -180 {lab=RANGEB}
N 6240 0 6520 0 {lab=VRWL}
N 6240 180 6520 180 {lab=VRWL}
N 6280 0 6280 180 {lab=VRWL}
N 6820 -400 6820 -430 {lab=VDD}
N 6820 -430 6820 -520 {lab=VDD}
N 6820 -370 6820 -300 {lab=PB}
N 6780 -400 6780 -340 {lab=PB}
N 6780 -340 6820 -340 {lab=PB}
N 6820 -340 6980 -340 {lab=PB}
N 6980 -340 6980 -400 {lab=PB}
N 7020 -400 7020 -430 {lab=VDD}
N 7020 -430 7020 -520 {lab=VDD}
N 7020 -370 7020 70 {lab=NBIAS}
N 6980 100 6980 40 {lab=NBIAS}
N 6980 40 7020 40 {lab=NBIAS}
N 7020 100 7020 130 {lab=VSS}
N 7020 130 7020 340 {lab=VSS}
N 7020 -100 7220 -100 {lab=NBIAS}
N -1500 -520 7020 -520 {lab=VDD}
N -1500 340 7020 340 {lab=VSS}
N -1020 1000 -1020 970 {lab=VDD}
N -1020 970 -1020 880 {lab=VDD}
N -780 1000 -780 970 {lab=VDD}
N -780 970 -780 880 {lab=VDD}
N -980 1000 -820 1000 {lab=PD}
N -980 1000 -980 1060 {lab=PD}
N -980 1060 -1020 1060 {lab=PD}
N -1020 1030 -1020 1230 {lab=PD}
N -780 1030 -780 1230 {lab=OUT}
N -1020 1260 -780 1260 {lab=VSS}
N -1060 1260 -1100 1260 {lab=IREF}
N -740 1260 -700 1260 {lab=VFREF}
N -1020 1290 -1020 1340 {lab=TAIL}
N -1020 1340 -780 1340 {lab=TAIL}
N -780 1340 -780 1290 {lab=TAIL}
N -900 1470 -900 1340 {lab=TAIL}
N -900 1500 -900 1530 {lab=VSS}
N -900 1530 -900 1740 {lab=VSS}
N -940 1500 -980 1500 {lab=NBIAS}
N -780 1140 -480 1140 {lab=OUT}
N -480 1330 -480 1140 {lab=OUT}
N -480 1360 -480 1390 {lab=VSS}
N -480 1390 -480 1740 {lab=VSS}
N -520 1360 -560 1360 {lab=NBIAS}
N -480 1140 -140 1140 {lab=OUT}
N -140 1140 -140 1170 {lab=OUT}
N -140 1230 -140 1300 {lab=VRWL}
N -160 1200 -200 1200 {lab=VSS}
N -140 1300 100 1300 {lab=VRWL}
N 100 1300 460 1300 {lab=VRWL}
N 100 1350 100 1300 {lab=VRWL}
N 80 1380 40 1380 {lab=VSS}
N 100 1410 100 1460 {lab=Z}
N 100 1460 300 1460 {lab=Z}
N 100 1460 100 1510 {lab=Z}
N 300 1460 300 1510 {lab=Z}
N 100 1570 100 1620 {lab=IREF}
N 100 1620 300 1620 {lab=IREF}
N 300 1620 300 1570 {lab=IREF}
N 300 1620 400 1620 {lab=IREF}
N 980 1000 980 970 {lab=VDD}
N 980 970 980 880 {lab=VDD}
N 980 1500 980 1530 {lab=VSS}
N 980 1530 980 1740 {lab=VSS}
N 980 1030 980 1470 {lab=SB}
N 940 1500 940 1440 {lab=SB}
N 940 1440 980 1440 {lab=SB}
N 940 1000 900 1000 {lab=VSS}
N 1340 1000 1340 970 {lab=VDD}
N 1340 970 1340 880 {lab=VDD}
N 1580 1000 1580 970 {lab=VDD}
N 1580 970 1580 880 {lab=VDD}
N 1380 1000 1540 1000 {lab=SD}
N 1540 1000 1540 1060 {lab=SD}
N 1540 1060 1580 1060 {lab=SD}
N 1340 1030 1340 1230 {lab=SUB}
N 1580 1030 1580 1230 {lab=SD}
N 1340 1260 1580 1260 {lab=VSS}
N 1300 1260 1260 1260 {lab=IREF}
N 1620 1260 1660 1260 {lab=VFREF}
N 1340 1290 1340 1340 {lab=ST}
N 1340 1340 1580 1340 {lab=ST}
N 1580 1340 1580 1290 {lab=ST}
N 1460 1470 1460 1340 {lab=ST}
N 1460 1500 1460 1530 {lab=VSS}
N 1460 1530 1460 1740 {lab=VSS}
N 1420 1500 1380 1500 {lab=SB}
N 1340 1140 1260 1140 {lab=SUB}
N 2080 1000 2080 970 {lab=VDD}
N 2080 970 2080 880 {lab=VDD}
N 2080 1500 2080 1530 {lab=VSS}
N 2080 1530 2080 1740 {lab=VSS}
N 2080 1030 2080 1470 {lab=SU}
N 2040 1000 2000 1000 {lab=SUB}
N 2040 1500 2000 1500 {lab=SB}
N 2480 1000 2480 970 {lab=VDD}
N 2480 970 2480 880 {lab=VDD}
N 2480 1300 2480 1330 {lab=VSS}
N 2480 1330 2480 1740 {lab=VSS}
N 2480 1030 2480 1270 {lab=SUP}
N 2080 1300 2440 1300 {lab=SU}
N 2440 1000 2400 1000 {lab=VSS}
N 2780 1160 2780 1130 {lab=VDD}
N 2780 1130 2780 880 {lab=VDD}
N 2480 1160 2740 1160 {lab=SUP}
N 2780 1190 2780 1240 {lab=OUT}
N 2780 1240 2880 1240 {lab=OUT}
N -1500 880 2780 880 {lab=VDD}
N -1500 1740 2480 1740 {lab=VSS}
C {devices/ipin.sym} -650 -300 0 0 {name=p0 lab=IREF}
C {devices/ipin.sym} -1500 -90 0 0 {name=p1 lab=RANGE}
C {devices/opin.sym} 460 1300 0 0 {name=p2 lab=VRWL}
C {devices/opin.sym} 5220 -300 0 0 {name=p3 lab=VFREF}
C {devices/opin.sym} 7220 -100 0 0 {name=p4 lab=NBIAS}
C {devices/iopin.sym} -1500 -520 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -1500 340 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -180 0 0 {name=MPR model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} -1000 0 0 0 {name=MNR model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} -860 -90 0 1 {name=l1 sig_type=std_logic lab=RANGEB}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1300 0 0 0 {name=CK model=cap_mim_m3_1 spiceprefix=X W=27 L=27 MF=1}
C {devices/lab_pin.sym} -1340 -50 0 0 {name=l2 sig_type=std_logic lab=VRWL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -350 -180 0 1 {name=MU0 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} -350 0 0 1 {name=ML0 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} -370 -90 0 0 {name=l3 sig_type=std_logic lab=RM0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -230 -180 0 0 {name=MU1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} -230 0 0 0 {name=ML1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} -210 -90 0 1 {name=l4 sig_type=std_logic lab=RM1}
C {devices/lab_wire.sym} -256 -180 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} -256 0 0 0 {name=l6 sig_type=std_logic lab=VRWL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 70 -180 0 1 {name=MU2 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 70 0 0 1 {name=ML2 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 50 -90 0 0 {name=l7 sig_type=std_logic lab=RM2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 190 -180 0 0 {name=MU3 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 190 0 0 0 {name=ML3 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 210 -90 0 1 {name=l8 sig_type=std_logic lab=RM3}
C {devices/lab_wire.sym} 164 -180 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 164 0 0 0 {name=l10 sig_type=std_logic lab=VRWL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 490 -180 0 1 {name=MU4 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 490 0 0 1 {name=ML4 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 470 -90 0 0 {name=l11 sig_type=std_logic lab=RM4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 610 -180 0 0 {name=MU5 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 610 0 0 0 {name=ML5 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 630 -90 0 1 {name=l12 sig_type=std_logic lab=RM5}
C {devices/lab_wire.sym} 584 -180 0 0 {name=l13 sig_type=std_logic lab=RANGEB}
C {devices/lab_wire.sym} 584 0 0 0 {name=l14 sig_type=std_logic lab=VRWL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 910 -180 0 1 {name=MU6 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 910 0 0 1 {name=ML6 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 890 -90 0 0 {name=l15 sig_type=std_logic lab=RM6}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1030 -180 0 0 {name=MU7 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1030 0 0 0 {name=ML7 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 1050 -90 0 1 {name=l16 sig_type=std_logic lab=RM7}
C {devices/lab_wire.sym} 1004 -180 0 0 {name=l17 sig_type=std_logic lab=RANGEB}
C {devices/lab_wire.sym} 1004 0 0 0 {name=l18 sig_type=std_logic lab=VRWL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1330 -180 0 1 {name=MU8 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1330 0 0 1 {name=ML8 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 1310 -90 0 0 {name=l19 sig_type=std_logic lab=RM8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 -180 0 0 {name=MU9 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1450 0 0 0 {name=ML9 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 1470 -90 0 1 {name=l20 sig_type=std_logic lab=RM9}
C {devices/lab_wire.sym} 1424 -180 0 0 {name=l21 sig_type=std_logic lab=RANGEB}
C {devices/lab_wire.sym} 1424 0 0 0 {name=l22 sig_type=std_logic lab=VRWL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 -180 0 1 {name=MU10 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1750 0 0 1 {name=ML10 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 1730 -90 0 0 {name=l23 sig_type=std_logic lab=RM10}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1870 -180 0 0 {name=MU11 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1870 0 0 0 {name=ML11 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 1890 -90 0 1 {name=l24 sig_type=std_logic lab=RM11}
C {devices/lab_wire.sym} 1844 -180 0 0 {name=l25 sig_type=std_logic lab=RANGEB}
C {devices/lab_wire.sym} 1844 0 0 0 {name=l26 sig_type=std_logic lab=VRWL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2170 -180 0 1 {name=MU12 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2170 0 0 1 {name=ML12 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 2150 -90 0 0 {name=l27 sig_type=std_logic lab=RM12}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2290 -180 0 0 {name=MU13 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2290 0 0 0 {name=ML13 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 2310 -90 0 1 {name=l28 sig_type=std_logic lab=RM13}
C {devices/lab_wire.sym} 2264 -180 0 0 {name=l29 sig_type=std_logic lab=RANGEB}
C {devices/lab_wire.sym} 2264 0 0 0 {name=l30 sig_type=std_logic lab=VRWL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2590 -180 0 1 {name=MU14 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2590 0 0 1 {name=ML14 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 2570 -90 0 0 {name=l31 sig_type=std_logic lab=RM14}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2710 -180 0 0 {name=MU15 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2710 0 0 0 {name=ML15 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 2730 -90 0 1 {name=l32 sig_type=std_logic lab=RM15}
C {devices/lab_wire.sym} 2684 -180 0 0 {name=l33 sig_type=std_logic lab=RANGEB}
C {devices/lab_wire.sym} 2684 0 0 0 {name=l34 sig_type=std_logic lab=VRWL}
C {sky130_fd_pr/res_high_po.sym} 3300 -400 0 0 {name=R1 model=res_high_po spiceprefix=X W=0.35 L=51 mult=1}
C {sky130_fd_pr/res_high_po.sym} 3300 -200 0 0 {name=R2 model=res_high_po spiceprefix=X W=0.35 L=616 mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -400 0 0 {name=CF model=cap_mim_m3_1 spiceprefix=X W=27 L=27 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -400 0 0 {name=CF2 model=cap_mim_m3_1 spiceprefix=X W=27 L=27 MF=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4100 -180 0 1 {name=MFU0 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 4100 0 0 1 {name=MFA0 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 4100 180 0 1 {name=MFB0 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 4080 -90 0 0 {name=l35 sig_type=std_logic lab=MFM0}
C {devices/lab_wire.sym} 4080 90 0 0 {name=l36 sig_type=std_logic lab=MFN0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4420 -180 0 0 {name=MFU1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 4420 0 0 0 {name=MFA1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 4420 180 0 0 {name=MFB1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 4440 -90 0 1 {name=l37 sig_type=std_logic lab=MFM1}
C {devices/lab_wire.sym} 4440 90 0 1 {name=l38 sig_type=std_logic lab=MFN1}
C {devices/lab_pin.sym} 4160 -180 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4360 -180 0 0 {name=l40 sig_type=std_logic lab=RANGEB}
C {devices/lab_wire.sym} 4394 0 0 0 {name=l41 sig_type=std_logic lab=VRWL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4720 -180 0 1 {name=MFU2 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 4720 0 0 1 {name=MFA2 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 4720 180 0 1 {name=MFB2 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 4700 -90 0 0 {name=l42 sig_type=std_logic lab=MFM2}
C {devices/lab_wire.sym} 4700 90 0 0 {name=l43 sig_type=std_logic lab=MFN2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5040 -180 0 0 {name=MFU3 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 5040 0 0 0 {name=MFA3 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 5040 180 0 0 {name=MFB3 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 5060 -90 0 1 {name=l44 sig_type=std_logic lab=MFM3}
C {devices/lab_wire.sym} 5060 90 0 1 {name=l45 sig_type=std_logic lab=MFN3}
C {devices/lab_wire.sym} 5014 -180 0 0 {name=l46 sig_type=std_logic lab=RANGEB}
C {devices/lab_wire.sym} 5014 0 0 0 {name=l47 sig_type=std_logic lab=VRWL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 -180 0 1 {name=MBU0 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 5600 0 0 1 {name=MBA0 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 5600 180 0 1 {name=MBB0 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 5580 -90 0 0 {name=l48 sig_type=std_logic lab=MBM0}
C {devices/lab_wire.sym} 5580 90 0 0 {name=l49 sig_type=std_logic lab=MBN0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5920 -180 0 0 {name=MBU1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 5920 0 0 0 {name=MBA1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 5920 180 0 0 {name=MBB1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 5940 -90 0 1 {name=l50 sig_type=std_logic lab=MBM1}
C {devices/lab_wire.sym} 5940 90 0 1 {name=l51 sig_type=std_logic lab=MBN1}
C {devices/lab_pin.sym} 5660 -180 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5860 -180 0 0 {name=l53 sig_type=std_logic lab=RANGEB}
C {devices/lab_wire.sym} 5894 0 0 0 {name=l54 sig_type=std_logic lab=VRWL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6220 -180 0 1 {name=MBU2 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 6220 0 0 1 {name=MBA2 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 6220 180 0 1 {name=MBB2 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 6200 -90 0 0 {name=l55 sig_type=std_logic lab=MBM2}
C {devices/lab_wire.sym} 6200 90 0 0 {name=l56 sig_type=std_logic lab=MBN2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6540 -180 0 0 {name=MBU3 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 6540 0 0 0 {name=MBA3 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 6540 180 0 0 {name=MBB3 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=6.5 nf=1}
C {devices/lab_wire.sym} 6560 -90 0 1 {name=l57 sig_type=std_logic lab=MBM3}
C {devices/lab_wire.sym} 6560 90 0 1 {name=l58 sig_type=std_logic lab=MBN3}
C {devices/lab_wire.sym} 6514 -180 0 0 {name=l59 sig_type=std_logic lab=RANGEB}
C {devices/lab_wire.sym} 6514 0 0 0 {name=l60 sig_type=std_logic lab=VRWL}
C {devices/lab_wire.sym} 6760 -300 0 0 {name=l61 sig_type=std_logic lab=PB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6800 -400 0 0 {name=MP0 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=2 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7000 -400 0 0 {name=MP1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=2 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 7000 100 0 0 {name=MN0 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=2 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 1000 0 1 {name=MP2 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=1 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 1000 0 0 {name=MP3 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 W=4 L=1 nf=1}
C {devices/lab_wire.sym} -880 1000 0 0 {name=l62 sig_type=std_logic lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} -1040 1260 0 0 {name=MN1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=1 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} -760 1260 0 1 {name=MN2 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=1 nf=1}
C {devices/lab_wire.sym} -880 1260 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1100 1260 0 0 {name=l64 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -700 1260 0 1 {name=l65 sig_type=std_logic lab=VFREF}
C {devices/lab_wire.sym} -940 1340 0 0 {name=l66 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} -920 1500 0 0 {name=MT model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=2 nf=1}
C {devices/lab_pin.sym} -980 1500 0 0 {name=l67 sig_type=std_logic lab=NBIAS}
C {devices/lab_wire.sym} -640 1140 0 0 {name=l68 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} -500 1360 0 0 {name=MDN model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=8 nf=1}
C {devices/lab_pin.sym} -560 1360 0 0 {name=l69 sig_type=std_logic lab=NBIAS}
C {sky130_fd_pr/res_high_po.sym} -140 1200 0 0 {name=RS model=res_high_po spiceprefix=X W=0.35 L=1.3 mult=1}
C {devices/lab_pin.sym} -200 1200 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 1380 0 0 {name=RZ model=res_high_po spiceprefix=X W=0.35 L=15 mult=1}
C {devices/lab_pin.sym} 40 1380 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 180 1460 0 0 {name=l72 sig_type=std_logic lab=Z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1540 0 0 {name=CM model=cap_mim_m3_1 spiceprefix=X W=27 L=27 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1540 0 0 {name=CM2 model=cap_mim_m3_1 spiceprefix=X W=27 L=27 MF=1}
C {devices/lab_pin.sym} 400 1620 0 1 {name=l73 sig_type=std_logic lab=IREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1000 0 0 {name=MSP model=pfet_01v8_lvt spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=20 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 960 1500 0 0 {name=MSB model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=4 nf=1}
C {devices/lab_wire.sym} 980 1300 0 1 {name=l74 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 900 1000 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1000 0 1 {name=MSM model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=1 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1000 0 0 {name=MSL model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=1 nf=1}
C {devices/lab_wire.sym} 1480 1000 0 0 {name=l76 sig_type=std_logic lab=SD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1260 0 0 {name=MSA model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=1 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1260 0 1 {name=MSC model=nfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 W=3 L=1 nf=1}
C {devices/lab_wire.sym} 1480 1260 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 1260 0 0 {name=l78 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1660 1260 0 1 {name=l79 sig_type=std_logic lab=VFREF}
C {devices/lab_wire.sym} 1420 1340 0 0 {name=l80 sig_type=std_logic lab=ST}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1500 0 0 {name=MST model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=8 nf=1}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l81 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1260 1140 0 0 {name=l82 sig_type=std_logic lab=SUB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 1000 0 0 {name=MS2 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 W=2 L=0.5 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2060 1500 0 0 {name=MSK model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=1 nf=1}
C {devices/lab_pin.sym} 2000 1000 0 0 {name=l83 sig_type=std_logic lab=SUB}
C {devices/lab_pin.sym} 2000 1500 0 0 {name=l84 sig_type=std_logic lab=SB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 1000 0 0 {name=MSQ model=pfet_01v8_lvt spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=20 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2460 1300 0 0 {name=MS3 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 W=0.42 L=0.5 nf=1}
C {devices/lab_wire.sym} 2160 1300 0 0 {name=l85 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 2400 1000 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 1160 0 0 {name=MSI model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 W=1 L=2 nf=1}
C {devices/lab_wire.sym} 2560 1160 0 0 {name=l87 sig_type=std_logic lab=SUP}
C {devices/lab_pin.sym} 2880 1240 0 1 {name=l88 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -1500 880 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1500 1740 0 0 {name=l90 sig_type=std_logic lab=VSS}
