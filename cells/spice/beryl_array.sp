* ---------------------------------------------------------------------------
* beryl_array.sp  16-row 8T column with drivers and standing ports
* ---------------------------------------------------------------------------
.subckt beryl_array RBL VRWL ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL WBLB VDD VSS

* Rows
Xdrv0  ACT0  VRWL RWL0  VDD VSS beryl_rwl_driver
Xcell0  WWL0  WBL WBLB RWL0  RBL VDD VSS beryl_cell8t
Xdrv1  ACT1  VRWL RWL1  VDD VSS beryl_rwl_driver
Xcell1  WWL1  WBL WBLB RWL1  RBL VDD VSS beryl_cell8t
Xdrv2  ACT2  VRWL RWL2  VDD VSS beryl_rwl_driver
Xcell2  WWL2  WBL WBLB RWL2  RBL VDD VSS beryl_cell8t
Xdrv3  ACT3  VRWL RWL3  VDD VSS beryl_rwl_driver
Xcell3  WWL3  WBL WBLB RWL3  RBL VDD VSS beryl_cell8t
Xdrv4  ACT4  VRWL RWL4  VDD VSS beryl_rwl_driver
Xcell4  WWL4  WBL WBLB RWL4  RBL VDD VSS beryl_cell8t
Xdrv5  ACT5  VRWL RWL5  VDD VSS beryl_rwl_driver
Xcell5  WWL5  WBL WBLB RWL5  RBL VDD VSS beryl_cell8t
Xdrv6  ACT6  VRWL RWL6  VDD VSS beryl_rwl_driver
Xcell6  WWL6  WBL WBLB RWL6  RBL VDD VSS beryl_cell8t
Xdrv7  ACT7  VRWL RWL7  VDD VSS beryl_rwl_driver
Xcell7  WWL7  WBL WBLB RWL7  RBL VDD VSS beryl_cell8t
Xdrv8  ACT8  VRWL RWL8  VDD VSS beryl_rwl_driver
Xcell8  WWL8  WBL WBLB RWL8  RBL VDD VSS beryl_cell8t
Xdrv9  ACT9  VRWL RWL9  VDD VSS beryl_rwl_driver
Xcell9  WWL9  WBL WBLB RWL9  RBL VDD VSS beryl_cell8t
Xdrv10 ACT10 VRWL RWL10 VDD VSS beryl_rwl_driver
Xcell10 WWL10 WBL WBLB RWL10 RBL VDD VSS beryl_cell8t
Xdrv11 ACT11 VRWL RWL11 VDD VSS beryl_rwl_driver
Xcell11 WWL11 WBL WBLB RWL11 RBL VDD VSS beryl_cell8t
Xdrv12 ACT12 VRWL RWL12 VDD VSS beryl_rwl_driver
Xcell12 WWL12 WBL WBLB RWL12 RBL VDD VSS beryl_cell8t
Xdrv13 ACT13 VRWL RWL13 VDD VSS beryl_rwl_driver
Xcell13 WWL13 WBL WBLB RWL13 RBL VDD VSS beryl_cell8t
Xdrv14 ACT14 VRWL RWL14 VDD VSS beryl_rwl_driver
Xcell14 WWL14 WBL WBLB RWL14 RBL VDD VSS beryl_cell8t
Xdrv15 ACT15 VRWL RWL15 VDD VSS beryl_rwl_driver
Xcell15 WWL15 WBL WBLB RWL15 RBL VDD VSS beryl_cell8t

* Standing read ports
* Same devices as the cell's read port with the switch held on, so zero
* active rows still draw 4 I_u.
XMS0a RBL VDD SM0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS0b SM0 VRWL VSS VSS sky130_fd_pr__nfet_01v8 L=6.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1a RBL VDD SM1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1b SM1 VRWL VSS VSS sky130_fd_pr__nfet_01v8 L=6.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2a RBL VDD SM2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2b SM2 VRWL VSS VSS sky130_fd_pr__nfet_01v8 L=6.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3a RBL VDD SM3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3b SM3 VRWL VSS VSS sky130_fd_pr__nfet_01v8 L=6.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads
* The cell is drawn at 3.1 um pitch, and its share of RBL, WBL and WBLB is
* in its extraction. The wires outside the cells stay estimates at
* 0.15 fF/um of metal until the array is drawn: RBL past the four standing
* ports (12 um) and 100 um to the mirror, VRWL along the 16 drivers and the
* standing ports (62 um) and 150 um from the replica, WBL and WBLB 50 um to
* the pins.
Cw_rbl   RBL  VSS 17f
Cw_vrwl  VRWL VSS 32f
Cw_wbl   WBL  VSS 7.5f
Cw_wblb  WBLB VSS 7.5f

.ends beryl_array
