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
* The integrator and the comparator are drawn, so their plates and their
* own routing come with their extractions. What stays here is wiring
* between blocks, estimated until the column's top level is drawn: the V_TH
* tap to the comparator, and the latched decision to the phase generator
* and the output buffer.
cwvth    V_TH   VSS  10f
cwdec    DECL   VSS  10f

.ends beryl_backend
