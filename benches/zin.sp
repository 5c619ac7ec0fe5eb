* ---------------------------------------------------------------------------
* zin.sp  bitline input impedance of the mirror, QRST open
* ---------------------------------------------------------------------------
.include sequence.inc
.include frontend.inc

* Zero cells until tstep, then 16 cells with QRST asserted for SETTLE, then a
* 100 kHz test current of 0.5 uA on top of the array's current with QRST open.
* The fit reads two periods from tfrom.
.param tstep = 2u
.param tsine = {tstep + tsettle + 0.2u}
.param ftest = 100k
.param atest = 0.5u
.param tfrom = {tsine + 2u}
.param tto   = {tfrom + 2/ftest}
.csparam ftest = {ftest}
.csparam atest = {atest}
.csparam tsine = {tsine}
.csparam tfrom = {tfrom}
.csparam tto   = {tto}
.csparam trelease = {tstep + tsettle}

* Supplies and control, 1 ns edges through 1 kOhm
vdd    vdd     0 {vdd}
vrange rangein 0 {range64*vdd}
rrange rangein range 1k
vqrst  qrstin  0 pwl(0 {vdd} {tstep+tsettle} {vdd} {tstep+tsettle+1n} 0)
rqrst  qrstin  qrst 1k

* Activations, every row together
vact   act_s   0 pwl(0 0 {tstep+10n} 0 {tstep+11n} {vdd})
.include activations.inc

* Test current
* The test runs in a transient because G floats once QRST opens, and an
* operating point with it open finds G wherever the gate leakage leaves it.
itest  rbl 0 sin(0 {atest} {ftest} {tsine})

* Integrator node held mid-window
vint out 0 0.5

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
save vdd rbl out
option method=gear
tran 10n $&tto 0 20n

meas tran rbl_release find v(rbl) at=$&trelease
let vf_release_v = v(vdd)[0] - rbl_release
echo "vf_release_v = $&vf_release_v"
meas tran rbl_read avg v(rbl) from=$&tfrom to=$&tto
let vf_read_v = v(vdd)[0] - rbl_read
echo "vf_read_v = $&vf_read_v"
meas tran vint_read_v avg v(out) from=$&tfrom to=$&tto
echo "vint_read_v = $&vint_read_v"

* Stimulus and bitline for the fit
print ftest atest tsine tfrom tto > zin_stimulus.txt
wrdata zin_wave.txt v(rbl)
.endc
.end
