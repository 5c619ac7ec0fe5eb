cell8t: read current of the cell against the unit current, 16 uA range
* ---------------------------------------------------------------------------
* cell8t.sp  read current of one cell against a replica port
* ---------------------------------------------------------------------------

* One replica read port, with the replica's own devices, is held at V_F
* below VDD, and an ideal loop sets its gate so that it sinks exactly the
* unit current IREF/16. That gate is V_RWL, which drives the drawn cell's
* read wordline, so the row reads the cell alone against the replica's unit.
* The cell is written with a 0 and then a 1, so it must flip, and RBL is held
* at V_F below VDD too.
.param iref  = 16u
.csparam iref = {iref}
.param vf    = 0.18

* Supplies
vdd    vdd   0 {vdd}

* Replica port and its ideal loop
vport  rport 0    {vdd-vf}
xport1 rport vdd  pmid 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xport2 pmid  vrwl 0    0 sky130_fd_pr__nfet_01v8     L=6.5  W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The loop integrates the current error on 1 pF, so the operating point
* holds the port at exactly IREF/16 and the transient stays there.
brwl   0     vrwl i = 'iref / 16 + i(vport)'
crwl   vrwl  0    1p

* Write 0 at 0.2 us, then 1 at 0.6 us, 1 ns edges
vwwl   wwl   0 pwl(0 0 0.2u 0 0.201u {vdd} 0.3u {vdd} 0.301u 0
+                  0.6u 0 0.601u {vdd} 0.7u {vdd} 0.701u 0)
vwbl   wbl   0 pwl(0 0 0.5u 0 0.501u {vdd})
vwblb  wblb  0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

* Bitline held at the well servo's level
vrbl   rbl   0 {vdd-vf}

xdut     wwl wbl wblb vrwl rbl vdd 0 beryl_cell8t

.control
set num_threads=1
save vdd vrwl rport vport#branch rbl vrbl#branch xdut.q xdut.qb
tran 2n 6u 0 10n

* Readings over the last 0.5 us, and a second window 1 us earlier to show
* that the cell has settled
let missing = 1e30
foreach name vrwl_avg port_avg icell early q_end qb_end
  let $name = missing
end
let icell_t = -i(vrbl)
meas tran vrwl_avg avg vrwl    from=5.5u to=6u
meas tran port_avg  avg rport  from=5.5u to=6u
meas tran icell   avg icell_t  from=5.5u to=6u
meas tran early   avg icell_t  from=4.5u to=5u
meas tran q_end   find xdut.q  at=6u
meas tran qb_end  find xdut.qb at=6u

* Failed measures void the run
let failed = 0
foreach name vrwl_avg port_avg icell early q_end qb_end
  if $name >= missing
    echo "error: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

* The 1 must be held, or the read is of the wrong state
if q_end - qb_end < 0.8 * v(vdd)[0]
  echo "error: the cell does not hold the written 1"
  quit 1
end

* Figures
let iunit         = iref / 16
let vrwl_v        = vrwl_avg
let vf_v          = v(vdd)[0] - port_avg
let icell_a       = icell
let error_pct     = 100 * (icell / iunit - 1)
let drift_pct     = 100 * (icell - early) / iunit
echo "vrwl_v = $&vrwl_v"
echo "vf_v = $&vf_v"
echo "icell_a = $&icell_a"
echo "drift_pct = $&drift_pct"
echo "error_pct = $&error_pct"
.endc
.end
