* ---------------------------------------------------------------------------
* array_bias.inc  array, replica and IREF source, every row written
* ---------------------------------------------------------------------------
* The deck defines vdd, range, the activations act0 to act15 and whatever
* holds the bitline rbl.

.include iref_source.inc
.include ../cells/spice/beryl_array.sp

* IREF
iiref  iref_gate 0 16u
xiref  iref iref_gate vdd iref_source

* Write port
* WWL is asserted from the operating point on, because an operating point
* leaves the latches metastable whatever a nodeset says.
vwwl   wwl_source  0 pwl(0 {vdd} 140n {vdd} 141n 0)
rwwl   wwl_source  wwl  1k
vwbl   wbl_source  0 {vdd}
rwbl   wbl_source  wbl  1k
vwblb  wblb_source 0 0
rwblb  wblb_source wblb 1k

* Array and bias
xbuf_range range 0 0 vdd vdd range_b sky130_fd_sc_hd__buf_2
xarray rbl vrwl
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ wbl wblb vdd 0 beryl_array
xreplica iref range_b vrwl vfref nbias vdd 0 beryl_replica
