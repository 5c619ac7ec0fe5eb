* ---------------------------------------------------------------------------
* beryl_backend.sp  integrator, comparator, divider and phase generator
* ---------------------------------------------------------------------------

.include beryl_phase.sp

.subckt beryl_backend IOUT VREF CLK INTEGRATE RST_INT DEC NBIAS VDD VSS

* blocks
xdiv     VREF V_TH V_RST VSS beryl_vref_divider
xint     IOUT V_INT DUMP DUMP TOP BOTTOM VREF V_RST NBIAS
+        INTG INTGB DMPS DMPSB RSTS RSTSB TOPI TOPIB TOPV BOTV BOTRB VDD VSS
+        beryl_integrator
xcmp     V_INT V_TH CLK_CMP RST_INT DECL VDD VSS beryl_strongarm
xphase   CLK INTEGRATE RST_INT DECL
+        CLK_CMP INTG INTGB DMPS DMPSB RSTS RSTSB TOPI TOPIB TOPV BOTV BOTRB VDD VSS
+        beryl_phase
xdec     DECL VSS VSS VDD VDD DEC sky130_fd_sc_hd__buf_2

* wire loads
* The MIM model has no bottom-plate parasitic, so the met3 plates of C_PK
* (894 um2, on BOTTOM) and of the Miller capacitor (1806 um2, on DUMP) are
* added here. C_INT has its met3 plate on VSS, where it loads nothing, and
* V_INT carries the routing around its 40 500 um2.
* The comparator is drawn and carries its own wiring in its extraction.
* V_TH and DECL keep their estimates for the wires from the divider to the
* comparator and from the comparator to the phase generator and the output
* buffer, which stay estimates until the top level is drawn.
cwint    V_INT  VSS  100f
cwtop    TOP    VSS  20f
cwbottom BOTTOM VSS  60f
cwdump   DUMP   VSS  150f
cwvth    V_TH   VSS  10f
cwdec    DECL   VSS  10f

.ends beryl_backend
