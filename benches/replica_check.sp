replica_check: replica bias with the array at 0 and 16 active rows
* ---------------------------------------------------------------------------
* replica_check.sp  unit current, V_F, NBIAS and V_RWL loop margin
* ---------------------------------------------------------------------------
.include ../cells/spice/beryl_array.sp

* ---------------------------------------------------------------------------
* Supplies and bench sources
* ---------------------------------------------------------------------------
Vdd     vdd   0 dc {vdd} pwl(0 0 1u {vdd})
Iref    vdd   iref dc 16u pwl(0 0 1u 16u)
Rref    vdd   iref 10Meg
Vrange  rangs 0 dc {range64*vdd} pwl(0 0 1u {range64*vdd})
Rrange  rangs range 1k
Vrbl    rbls  0 dc {vdd-0.18} pwl(0 0 1u {vdd-0.18})
Rrbl    rbls  rbl 100

* Write every row to 1, then activate all 16 rows at 6 us
Vwwl    wwls  0 pwl(0 0 2u 0 2.001u {vdd} 2.1u {vdd} 2.101u 0)
Rwwl    wwls  wwl 1k
Vwbl    wbls  0 dc {vdd} pwl(0 0 1u {vdd})
Rwbl    wbls  wbl 1k
Vwblb   wblbs 0 0
Rwblb   wblbs wblb 1k
Vact    acts  0 dc 0 pwl(0 0 6u 0 6.001u {vdd})
Ract    acts  act 1k

* NBIAS load, the size every NBIAS user mirrors
Vnb     nbd   0 dc {vdd/2} pwl(0 0 1u {vdd/2})
XMnb    nbd   nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Nominal unit current as a node, for the control section
Vnom    iunom 0 {16e-6/(16-12*range64)}

* Loop-gain injections at the two ends of RS, idle in the transient
Ix      xrep.out vrwl dc 0 ac 0
Iy      0     vrwl dc 0 ac 0

* RS on its own, to read its value at this corner
Vrs     rst   0 1
XRt     0     rst 0 sky130_fd_pr__res_high_po W=0.35 L=1.3 mult=1

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
Vmrep   vdd   vddrep 0
Xrep iref range vrwl vfref nbias vddrep 0 beryl_replica
Xarr rbl vrwl act act act act act act act act act act act act act act act act
+ wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ wbl wblb vdd 0 beryl_array

* Written state of every cell, for the operating point of the loop-gain runs
.nodeset v(xarr.xcell0.q)={vdd} v(xarr.xcell0.qb)=0
.nodeset v(xarr.xcell1.q)={vdd} v(xarr.xcell1.qb)=0
.nodeset v(xarr.xcell2.q)={vdd} v(xarr.xcell2.qb)=0
.nodeset v(xarr.xcell3.q)={vdd} v(xarr.xcell3.qb)=0
.nodeset v(xarr.xcell4.q)={vdd} v(xarr.xcell4.qb)=0
.nodeset v(xarr.xcell5.q)={vdd} v(xarr.xcell5.qb)=0
.nodeset v(xarr.xcell6.q)={vdd} v(xarr.xcell6.qb)=0
.nodeset v(xarr.xcell7.q)={vdd} v(xarr.xcell7.qb)=0
.nodeset v(xarr.xcell8.q)={vdd} v(xarr.xcell8.qb)=0
.nodeset v(xarr.xcell9.q)={vdd} v(xarr.xcell9.qb)=0
.nodeset v(xarr.xcell10.q)={vdd} v(xarr.xcell10.qb)=0
.nodeset v(xarr.xcell11.q)={vdd} v(xarr.xcell11.qb)=0
.nodeset v(xarr.xcell12.q)={vdd} v(xarr.xcell12.qb)=0
.nodeset v(xarr.xcell13.q)={vdd} v(xarr.xcell13.qb)=0
.nodeset v(xarr.xcell14.q)={vdd} v(xarr.xcell14.qb)=0
.nodeset v(xarr.xcell15.q)={vdd} v(xarr.xcell15.qb)=0

.control
set num_threads=1
save i(vmrep) i(vrs) v(iunom) v(xrep.out) v(vrwl) v(vfref) v(vdd) v(iref) i(vrbl) i(vnb) v(nbias)
tran 5n 10u
let vf = v(vdd) - v(vfref)
let irbl = -i(vrbl)
let inbias = -i(vnb)
let iu_nom = v(iunom)[0]
meas tran irbl0 avg irbl from=5.5u to=6u
meas tran irbl16 avg irbl from=9.5u to=10u
meas tran vf0 avg vf from=5.5u to=6u
meas tran vf16 avg vf from=9.5u to=10u
meas tran inb avg inbias from=9.5u to=10u
meas tran irep avg i(vmrep) from=9.5u to=10u
meas tran vrwl0 find v(vrwl) at=5.9u
meas tran vrwl16 find v(vrwl) at=9.9u
let dv0 = abs(v(vrwl) - vrwl0)
let dv16 = abs(v(vrwl) - vrwl16)
meas tran tstart when dv0=1m cross=last from=0 to=5.9u
meas tran tact when dv16=1m cross=last from=6u to=9.9u
meas tran vmin min v(vrwl) from=6u to=7u
let dip_mv = 1000*(vrwl0 - vmin)
let startup_us = 1e6*tstart
let act_settle_us = 1e6*(tact - 6u)
let isupply_ua = 1e6*(irep + 16u)
let iu_ua = 1e6*(irbl16 - irbl0)/16
let iu_err_pct = 100*((irbl16 - irbl0)/16/iu_nom - 1)
let istand_err_pct = 100*(irbl0/4/iu_nom - 1)
let vf_v = vf16
let vf0_v = vf0
let inbias_ua = 1e6*inb
print iu_ua iu_err_pct istand_err_pct vf_v vf0_v inbias_ua isupply_ua startup_us act_settle_us dip_mv
set vrwl0t = $&vrwl0
set vrwl16t = $&vrwl16

* Loop gain by Tian's method at RS: a current pair across RS is a series
* voltage of i*RS, a current into V_RWL the shunt injection.
op
let rs = 1/abs(i(vrs))
let vrwl_op = v(vrwl)
let vddv = v(vdd)
set vddval = $&vddv
echo "vrwl_op = $&vrwl_op"

* Zero active rows
alter ix acmag = 1
ac dec 40 1k 1G
let vb1 = v(vrwl)
alter ix acmag = 0
alter iy acmag = 1
ac dec 40 1k 1G
let tv = op1.rs/ac1.vb1 - 1
let ia = (v(vrwl) - v(xrep.out))/op1.rs
let ti = ia/(1 - ia)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac fc0 when tdb=0 fall=1
meas ac ph0 find tph when tdb=0 fall=1

* All 16 rows active
alter vact dc = $vddval
op
let vrwl16_op = v(vrwl)
let op_check_mv = 1000*abs(op1.vrwl_op - $vrwl0t)
if 1000*abs(vrwl16_op - $vrwl16t) > op_check_mv
  let op_check_mv = 1000*abs(vrwl16_op - $vrwl16t)
end
alter iy acmag = 0
alter ix acmag = 1
ac dec 40 1k 1G
let vb1 = v(vrwl)
alter ix acmag = 0
alter iy acmag = 1
ac dec 40 1k 1G
let tv = op1.rs/ac3.vb1 - 1
let ia = (v(vrwl) - v(xrep.out))/op1.rs
let ti = ia/(1 - ia)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac fc16 when tdb=0 fall=1
meas ac ph16 find tph when tdb=0 fall=1

let pm0_deg = 180 + ac2.ph0
let pm16_deg = 180 + ph16
let pm_deg = pm0_deg
if pm16_deg < pm0_deg
  let pm_deg = pm16_deg
end
let fc0_mhz = ac2.fc0/1e6
let fc16_mhz = fc16/1e6
print pm_deg pm0_deg pm16_deg fc0_mhz fc16_mhz op2.op_check_mv
.endc
.end
