replica_check: replica bias against its IREF pin, and the pin's compliance
* ---------------------------------------------------------------------------
* replica_check.sp  unit current, supply and IREF pin compliance
* ---------------------------------------------------------------------------
.include iref_source.inc
.include ../cells/spice/beryl_array.sp

.param nports = {16 - 12*range64}
vnports nports 0 {nports}

* ---------------------------------------------------------------------------
* Supplies and bench sources
* ---------------------------------------------------------------------------
vdd     vdd    0 {vdd}
vmrep   vdd    vddrep 0
vrange  rangs  0 {range64*vdd}
rrange  rangs  range 1k

* IREF feeds, joined at FEED and metered into the pin
* The kit source is the normal feed. The ideal one is a Norton source whose
* resistor returns to VNORTON, which is set to the pin's own level, so that
* the resistor changes the pin's impedance and not its current.
iiref   iref_gate 0 16u
xiref   kit    iref_gate vdd iref_source
rkit    kit    feed 1
inorton vdd    feed dc 0
rsrc    feed   norton 1e12
vnorton norton 0 {vdd-0.18}
vpinm   feed   iref 0

* V_F forced from a bench source through RFORCE, open until the sweep
vforce  vfs    0 {vdd-0.18}
rforce  vfs    vfref 1e12

* Bitlines held at the well servo's level, one array with every row active
* and one with none, so that every analysis gives the unit current
vrbl    rbls   0 {vdd-0.18}
rrbl    rbls   rbl 100
vrbl0   rbls0  0 {vdd-0.18}
rrbl0   rbls0  rbl0 100

* Every row holds a 1. WWL stays asserted with WBL high, because an operating
* point leaves the latches at their metastable point. The write port carries
* no current in that state.
vact    act    0 {vdd}
vidle   idle   0 0
vwwl    wwl    0 {vdd}
vwbl    wbl    0 {vdd}
vwblb   wblb   0 0

* NBIAS load, about six users of the W=2 L=2 size, metered
vnb     nbd    0 {vdd/2}
xnb     nbd    nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Kit source alone with its output forced, for its output resistance
iprobe  probe_gate 0 16u
xprobe  probe  probe_gate vdd iref_source
vprobe  probe  0 {vdd-0.18}

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xbuf_range range 0 0 vdd vdd range_b sky130_fd_sc_hd__buf_2
xreplica iref range_b vrwl vfref nbias vddrep 0 beryl_replica
xarray  rbl vrwl act act act act act act act act act act act act act act act act
+       wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+       wbl wblb vdd 0 beryl_array
xidle   rbl0 vrwl idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+       wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+       wbl wblb vdd 0 beryl_array

.control
set num_threads=1
save all @m.xreplica.xmsi.msky130_fd_pr__pfet_01v8_lvt[id]

* Vectors belong to the plot of their analysis, so every figure that a later
* analysis needs is carried in a variable.

* ---------------------------------------------------------------------------
* Regulation, kit source
* ---------------------------------------------------------------------------
op
set nports = "$&v(nports)"
set vdd_v = "$&v(vdd)"
set vpin_v = "$&v(iref)"
let iu_pin         = i(vpinm)/$nports
let iu_ua          = 1e6*(i(vrbl0) - i(vrbl))/16
let iu_err_pct     = 100*((i(vrbl0) - i(vrbl))/16/iu_pin - 1)
let istand_err_pct = 100*(-i(vrbl0)/4/iu_pin - 1)
let ipin_ua        = 1e6*i(vpinm)
let replica_ua     = 1e6*(i(vmrep) + i(vpinm))
let headroom_v     = v(vdd) - v(iref)
let vf_v           = v(vdd) - v(vfref)
let nbias_ua       = -1e6*i(vnb)/6
let startup_gate_v = v(vdd) - v(xreplica.sup)
let startup_na     = 1e9*abs(@m.xreplica.xmsi.msky130_fd_pr__pfet_01v8_lvt[id])
set iu_ua = "$&iu_ua"
set iu_err_pct = "$&iu_err_pct"
set istand_err_pct = "$&istand_err_pct"
set ipin_ua = "$&ipin_ua"
set replica_ua = "$&replica_ua"
set headroom_v = "$&headroom_v"
set vf_v = "$&vf_v"
set vrwl_v = "$&v(vrwl)"
set nbias_ua = "$&nbias_ua"
set startup_gate_v = "$&startup_gate_v"
set startup_na = "$&startup_na"

* Kit source output resistance at the pin's level
alter vprobe dc = $vpin_v
op
set iprobe = "$&i(vprobe)"
let vlow = $vpin_v - 0.01
alter vprobe dc = $&vlow
op
let x = 0.01/abs(i(vprobe) - $iprobe)/1e6
set source_rout_mohm = "$&x"

* ---------------------------------------------------------------------------
* Pin voltage range, ideal 16 uA feed, V_F forced
* ---------------------------------------------------------------------------
* The loop holds the pin at the forced level, while the cells' drains stay
* at VDD - 0.18 V. Full scale holds where I_u stays within 0.25 % of the pin
* current over N, the unit current budget of the full-scale slope.
alter rkit = 1e12
alter inorton dc = 16u
alter rforce = 1
dc vforce 0.3 $vdd_v 0.02
let err_sweep = 100*((i(vrbl0) - i(vrbl))/16/(i(vpinm)/$nports) - 1)
let inside = abs(err_sweep) le 0.25
let x = vecmin(inside*v(iref) + (1 - inside)*10)
set vpin_min_v = "$&x"
* The sweep ends with V_F at VDD, so the upper end is at least VDD.
let x = vecmax(inside*v(iref))
if x gt $vdd_v
  let x = $vdd_v
end
set vpin_max_v = "$&x"
alter rforce = 1e12

* ---------------------------------------------------------------------------
* Source output resistance, ideal 16 uA feed with RSRC across it
* ---------------------------------------------------------------------------
alter vnorton dc = $vpin_v
set rsrc_min_kohm = -1
foreach r 1e9 1e8 1e7 1e6 1e5 1e4 1e3
  alter rsrc = $r
  op
  let e = 100*((i(vrbl0) - i(vrbl))/16/(i(vpinm)/$nports) - 1)
  echo "rsrc $r Ohm: iu_err_pct $&e"
  if abs(e) le 0.25
    let x = $r/1e3
    set rsrc_min_kohm = "$&x"
  end
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
echo "iu_ua = $iu_ua"
echo "iu_err_pct = $iu_err_pct"
echo "istand_err_pct = $istand_err_pct"
echo "ipin_ua = $ipin_ua"
echo "vpin_v = $vpin_v"
echo "headroom_v = $headroom_v"
echo "vf_v = $vf_v"
echo "vrwl_v = $vrwl_v"
echo "nbias_ua = $nbias_ua"
echo "replica_ua = $replica_ua"
echo "startup_gate_v = $startup_gate_v"
echo "startup_na = $startup_na"
echo "source_rout_mohm = $source_rout_mohm"
echo "vpin_min_v = $vpin_min_v"
echo "vpin_max_v = $vpin_max_v"
echo "rsrc_min_kohm = $rsrc_min_kohm"
.endc
.end
