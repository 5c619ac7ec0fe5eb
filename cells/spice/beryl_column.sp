* ---------------------------------------------------------------------------
* beryl_column.sp  compute-in-memory column, analog top level
* ---------------------------------------------------------------------------
.include beryl_array.sp
.include beryl_mirror.sp
.include beryl_backend.sp

.subckt beryl_column IREF VREF RANGE
+ ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL WBLB CLK QRST RST_INT INTEGRATE DEC VDD VSS

* Kit buffers between the logic and the analog switches
xbuf_clk   CLK       VSS VSS VDD VDD CLK_B       sky130_fd_sc_hd__buf_2
xbuf_qrst  QRST      VSS VSS VDD VDD QRST_B      sky130_fd_sc_hd__buf_2
xbuf_rst   RST_INT   VSS VSS VDD VDD RST_INT_B   sky130_fd_sc_hd__buf_2
xbuf_int   INTEGRATE VSS VSS VDD VDD INTEGRATE_B sky130_fd_sc_hd__buf_2
xbuf_range RANGE     VSS VSS VDD VDD RANGE_B     sky130_fd_sc_hd__buf_2
xbuf_dec   DEC_I     VSS VSS VDD VDD DEC         sky130_fd_sc_hd__buf_2

* Array, bias and mirror
xarray RBL VRWL
+ ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL WBLB VDD VSS beryl_array
xreplica IREF RANGE_B VRWL VFREF NBIAS VDD VSS beryl_replica
xmirror  RBL IOUT VFREF NBIAS QRST_B RANGE_B VDD VSS beryl_mirror

* Integrator, comparator and packet
xbackend IOUT VREF CLK_B INTEGRATE_B RST_INT_B DEC_I NBIAS VDD VSS beryl_backend

* Wire loads, estimated
* IOUT runs from the mirror output to the integrator switches.
ciout IOUT VSS 60f

.ends beryl_column
