* ---------------------------------------------------------------------------
* beryl_phase.sp  comparator clock, packet and reset phases
* ---------------------------------------------------------------------------

.subckt beryl_phase CLK INTEGRATE RST_INT DEC
+ CLK_CMP INTG INTGB DMPS DMPSB RSTS RSTSB TOPI TOPIB TOPV BOTV BOTRB VDD VSS

* comparator clock
xclkcmp  CLK INTEGRATE VSS VSS VDD VDD CLK_CMP sky130_fd_sc_hd__and2_1
xclkn    CLK VSS VSS VDD VDD CLKN sky130_fd_sc_hd__inv_1

* packet request, low half of the clock after a decision of 1
xpt      DEC CLKN INTEGRATE VSS VSS VDD VDD PT sky130_fd_sc_hd__and3_1

* delay line
* PT1 sets the break-before-make gap of the top plate. PT2 trails PT1 long
* enough for the top plate to reach V_INT before the bottom plate falls.
* Short and medium delay gates, because five long ones take most of the
* 50 ns half clock at 1.1 V and 0 C, and the bottom plate then falls after
* the top plate has left V_INT.
xd1      PT  VSS VSS VDD VDD PT1 sky130_fd_sc_hd__dlygate4sd1_1
xd2      PT1 VSS VSS VDD VDD PD1 sky130_fd_sc_hd__dlygate4sd2_1
xd3      PD1 VSS VSS VDD VDD PD2 sky130_fd_sc_hd__dlygate4sd2_1
xd4      PD2 VSS VSS VDD VDD PT2 sky130_fd_sc_hd__dlygate4sd2_1
xd5      PT2 VSS VSS VDD VDD PT3 sky130_fd_sc_hd__dlygate4sd1_1

* top plate
xtopi    PT  PT1 VSS VSS VDD VDD TOPI  sky130_fd_sc_hd__and2_1
xtopib   PT  PT1 VSS VSS VDD VDD TOPIB sky130_fd_sc_hd__nand2_1
xtopv    PT  PT1 VSS VSS VDD VDD TOPV  sky130_fd_sc_hd__nor2_1

* bottom plate
xbotv    PT2 PT3 VSS VSS VDD VDD BOTV  sky130_fd_sc_hd__and2_1
xbotrb   PT2 PT3 VSS VSS VDD VDD BOTRB sky130_fd_sc_hd__or2_1

* reset steering, make before break on both edges
xrd      RST_INT VSS VSS VDD VDD RSTD sky130_fd_sc_hd__dlygate4sd3_1
xdmps    RST_INT RSTD VSS VSS VDD VDD DMPS  sky130_fd_sc_hd__or2_1
xdmpsb   RST_INT RSTD VSS VSS VDD VDD DMPSB sky130_fd_sc_hd__nor2_1
xintg    RST_INT RSTD VSS VSS VDD VDD INTG  sky130_fd_sc_hd__nand2_1
xintgb   RST_INT RSTD VSS VSS VDD VDD INTGB sky130_fd_sc_hd__and2_1
xrsts    RST_INT VSS VSS VDD VDD RSTS  sky130_fd_sc_hd__buf_1
xrstsb   RST_INT VSS VSS VDD VDD RSTSB sky130_fd_sc_hd__inv_1

.ends beryl_phase
