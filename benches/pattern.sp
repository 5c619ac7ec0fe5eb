pattern: write 16 rows, read each alone as a single-cell current
* ---------------------------------------------------------------------------
* pattern.sp  memory write and row-by-row read-back
* ---------------------------------------------------------------------------
.include iref_source.inc
.include ../cells/spice/beryl_array.sp

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdd     vdd    0      pwl(0 0 1u {vdd})
Iref    iref_gate 0 pwl(0 0 1u 16u)
Xiref   iref iref_gate vdd iref_source
Vrange  rangs  0      pwl(0 0 1u {range64*vdd})
Rrange  rangs  range  1k

* Bitline held at the well servo's level
Vrbl    rbls   0      pwl(0 0 1u {vdd-0.18})
Rrbl    rbls   rbl    100

* ---------------------------------------------------------------------------
* Write
* ---------------------------------------------------------------------------
* The first pass writes every row with the inverse of its bit and the second
* with the bit, so every cell must flip. Bits from row 0: 1011 0010 1110 0101.
Vwbl    wbls  0 pwl(
+ 0 0  1.2000u 0  1.2010u 0  1.2500u 0
+ 1.2510u {vdd}  1.3000u {vdd}  1.3010u 0  1.3500u 0
+ 1.3510u 0  1.4000u 0  1.4010u {vdd}  1.4500u {vdd}
+ 1.4510u {vdd}  1.5000u {vdd}  1.5010u 0  1.5500u 0
+ 1.5510u {vdd}  1.6000u {vdd}  1.6010u 0  1.6500u 0
+ 1.6510u 0  1.7000u 0  1.7010u 0  1.7500u 0
+ 1.7510u {vdd}  1.8000u {vdd}  1.8010u {vdd}  1.8500u {vdd}
+ 1.8510u 0  1.9000u 0  1.9010u {vdd}  1.9500u {vdd}
+ 1.9510u 0  2.1000u 0  2.1010u {vdd}  2.1500u {vdd}
+ 2.1510u 0  2.2000u 0  2.2010u {vdd}  2.2500u {vdd}
+ 2.2510u {vdd}  2.3000u {vdd}  2.3010u 0  2.3500u 0
+ 2.3510u 0  2.4000u 0  2.4010u {vdd}  2.4500u {vdd}
+ 2.4510u 0  2.5000u 0  2.5010u {vdd}  2.5500u {vdd}
+ 2.5510u {vdd}  2.6000u {vdd}  2.6010u {vdd}  2.6500u {vdd}
+ 2.6510u 0  2.7000u 0  2.7010u 0  2.7500u 0
+ 2.7510u {vdd}  2.8000u {vdd}  2.8010u 0  2.8500u 0
+ 2.8510u {vdd}
+ )
Rwbl    wbls  wbl 1k
Vwblb   wblbs  0 pwl(
+ 0 0  1.2000u 0  1.2010u {vdd}  1.2500u {vdd}
+ 1.2510u 0  1.3000u 0  1.3010u {vdd}  1.3500u {vdd}
+ 1.3510u {vdd}  1.4000u {vdd}  1.4010u 0  1.4500u 0
+ 1.4510u 0  1.5000u 0  1.5010u {vdd}  1.5500u {vdd}
+ 1.5510u 0  1.6000u 0  1.6010u {vdd}  1.6500u {vdd}
+ 1.6510u {vdd}  1.7000u {vdd}  1.7010u {vdd}  1.7500u {vdd}
+ 1.7510u 0  1.8000u 0  1.8010u 0  1.8500u 0
+ 1.8510u {vdd}  1.9000u {vdd}  1.9010u 0  1.9500u 0
+ 1.9510u {vdd}  2.1000u {vdd}  2.1010u 0  2.1500u 0
+ 2.1510u {vdd}  2.2000u {vdd}  2.2010u 0  2.2500u 0
+ 2.2510u 0  2.3000u 0  2.3010u {vdd}  2.3500u {vdd}
+ 2.3510u {vdd}  2.4000u {vdd}  2.4010u 0  2.4500u 0
+ 2.4510u {vdd}  2.5000u {vdd}  2.5010u 0  2.5500u 0
+ 2.5510u 0  2.6000u 0  2.6010u 0  2.6500u 0
+ 2.6510u {vdd}  2.7000u {vdd}  2.7010u {vdd}  2.7500u {vdd}
+ 2.7510u 0  2.8000u 0  2.8010u {vdd}  2.8500u {vdd}
+ 2.8510u 0
+ )
Rwblb   wblbs  wblb 1k
Vwwl0   wwls0   0 pwl(0 0 1.2100u 0 1.2110u {vdd} 1.2300u {vdd} 1.2310u 0 2.1100u 0 2.1110u {vdd} 2.1300u {vdd} 2.1310u 0)
Rwwl0   wwls0   wwl0   1k
Vwwl1   wwls1   0 pwl(0 0 1.2600u 0 1.2610u {vdd} 1.2800u {vdd} 1.2810u 0 2.1600u 0 2.1610u {vdd} 2.1800u {vdd} 2.1810u 0)
Rwwl1   wwls1   wwl1   1k
Vwwl2   wwls2   0 pwl(0 0 1.3100u 0 1.3110u {vdd} 1.3300u {vdd} 1.3310u 0 2.2100u 0 2.2110u {vdd} 2.2300u {vdd} 2.2310u 0)
Rwwl2   wwls2   wwl2   1k
Vwwl3   wwls3   0 pwl(0 0 1.3600u 0 1.3610u {vdd} 1.3800u {vdd} 1.3810u 0 2.2600u 0 2.2610u {vdd} 2.2800u {vdd} 2.2810u 0)
Rwwl3   wwls3   wwl3   1k
Vwwl4   wwls4   0 pwl(0 0 1.4100u 0 1.4110u {vdd} 1.4300u {vdd} 1.4310u 0 2.3100u 0 2.3110u {vdd} 2.3300u {vdd} 2.3310u 0)
Rwwl4   wwls4   wwl4   1k
Vwwl5   wwls5   0 pwl(0 0 1.4600u 0 1.4610u {vdd} 1.4800u {vdd} 1.4810u 0 2.3600u 0 2.3610u {vdd} 2.3800u {vdd} 2.3810u 0)
Rwwl5   wwls5   wwl5   1k
Vwwl6   wwls6   0 pwl(0 0 1.5100u 0 1.5110u {vdd} 1.5300u {vdd} 1.5310u 0 2.4100u 0 2.4110u {vdd} 2.4300u {vdd} 2.4310u 0)
Rwwl6   wwls6   wwl6   1k
Vwwl7   wwls7   0 pwl(0 0 1.5600u 0 1.5610u {vdd} 1.5800u {vdd} 1.5810u 0 2.4600u 0 2.4610u {vdd} 2.4800u {vdd} 2.4810u 0)
Rwwl7   wwls7   wwl7   1k
Vwwl8   wwls8   0 pwl(0 0 1.6100u 0 1.6110u {vdd} 1.6300u {vdd} 1.6310u 0 2.5100u 0 2.5110u {vdd} 2.5300u {vdd} 2.5310u 0)
Rwwl8   wwls8   wwl8   1k
Vwwl9   wwls9   0 pwl(0 0 1.6600u 0 1.6610u {vdd} 1.6800u {vdd} 1.6810u 0 2.5600u 0 2.5610u {vdd} 2.5800u {vdd} 2.5810u 0)
Rwwl9   wwls9   wwl9   1k
Vwwl10  wwls10  0 pwl(0 0 1.7100u 0 1.7110u {vdd} 1.7300u {vdd} 1.7310u 0 2.6100u 0 2.6110u {vdd} 2.6300u {vdd} 2.6310u 0)
Rwwl10  wwls10  wwl10  1k
Vwwl11  wwls11  0 pwl(0 0 1.7600u 0 1.7610u {vdd} 1.7800u {vdd} 1.7810u 0 2.6600u 0 2.6610u {vdd} 2.6800u {vdd} 2.6810u 0)
Rwwl11  wwls11  wwl11  1k
Vwwl12  wwls12  0 pwl(0 0 1.8100u 0 1.8110u {vdd} 1.8300u {vdd} 1.8310u 0 2.7100u 0 2.7110u {vdd} 2.7300u {vdd} 2.7310u 0)
Rwwl12  wwls12  wwl12  1k
Vwwl13  wwls13  0 pwl(0 0 1.8600u 0 1.8610u {vdd} 1.8800u {vdd} 1.8810u 0 2.7600u 0 2.7610u {vdd} 2.7800u {vdd} 2.7810u 0)
Rwwl13  wwls13  wwl13  1k
Vwwl14  wwls14  0 pwl(0 0 1.9100u 0 1.9110u {vdd} 1.9300u {vdd} 1.9310u 0 2.8100u 0 2.8110u {vdd} 2.8300u {vdd} 2.8310u 0)
Rwwl14  wwls14  wwl14  1k
Vwwl15  wwls15  0 pwl(0 0 1.9600u 0 1.9610u {vdd} 1.9800u {vdd} 1.9810u 0 2.8600u 0 2.8610u {vdd} 2.8800u {vdd} 2.8810u 0)
Rwwl15  wwls15  wwl15  1k

* ---------------------------------------------------------------------------
* Read, one row at a time
* ---------------------------------------------------------------------------
Vact0   acts0   0 pwl(0 0 4.0000u 0 4.0010u {vdd} 4.4000u {vdd} 4.4010u 0)
Ract0   acts0   act0   1k
Vact1   acts1   0 pwl(0 0 4.5000u 0 4.5010u {vdd} 4.9000u {vdd} 4.9010u 0)
Ract1   acts1   act1   1k
Vact2   acts2   0 pwl(0 0 5.0000u 0 5.0010u {vdd} 5.4000u {vdd} 5.4010u 0)
Ract2   acts2   act2   1k
Vact3   acts3   0 pwl(0 0 5.5000u 0 5.5010u {vdd} 5.9000u {vdd} 5.9010u 0)
Ract3   acts3   act3   1k
Vact4   acts4   0 pwl(0 0 6.0000u 0 6.0010u {vdd} 6.4000u {vdd} 6.4010u 0)
Ract4   acts4   act4   1k
Vact5   acts5   0 pwl(0 0 6.5000u 0 6.5010u {vdd} 6.9000u {vdd} 6.9010u 0)
Ract5   acts5   act5   1k
Vact6   acts6   0 pwl(0 0 7.0000u 0 7.0010u {vdd} 7.4000u {vdd} 7.4010u 0)
Ract6   acts6   act6   1k
Vact7   acts7   0 pwl(0 0 7.5000u 0 7.5010u {vdd} 7.9000u {vdd} 7.9010u 0)
Ract7   acts7   act7   1k
Vact8   acts8   0 pwl(0 0 8.0000u 0 8.0010u {vdd} 8.4000u {vdd} 8.4010u 0)
Ract8   acts8   act8   1k
Vact9   acts9   0 pwl(0 0 8.5000u 0 8.5010u {vdd} 8.9000u {vdd} 8.9010u 0)
Ract9   acts9   act9   1k
Vact10  acts10  0 pwl(0 0 9.0000u 0 9.0010u {vdd} 9.4000u {vdd} 9.4010u 0)
Ract10  acts10  act10  1k
Vact11  acts11  0 pwl(0 0 9.5000u 0 9.5010u {vdd} 9.9000u {vdd} 9.9010u 0)
Ract11  acts11  act11  1k
Vact12  acts12  0 pwl(0 0 10.0000u 0 10.0010u {vdd} 10.4000u {vdd} 10.4010u 0)
Ract12  acts12  act12  1k
Vact13  acts13  0 pwl(0 0 10.5000u 0 10.5010u {vdd} 10.9000u {vdd} 10.9010u 0)
Ract13  acts13  act13  1k
Vact14  acts14  0 pwl(0 0 11.0000u 0 11.0010u {vdd} 11.4000u {vdd} 11.4010u 0)
Ract14  acts14  act14  1k
Vact15  acts15  0 pwl(0 0 11.5000u 0 11.5010u {vdd} 11.9000u {vdd} 11.9010u 0)
Ract15  acts15  act15  1k

* ---------------------------------------------------------------------------
* Column
* ---------------------------------------------------------------------------
Xrep iref range vrwl vfref nbias vdd 0 beryl_replica
Xarr rbl vrwl act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl wblb vdd 0 beryl_array

.control
set num_threads=1
save i(vrbl) v(vdd)
let k = 0
while k lt 16
  set row = "$&k"
  save v(xarr.xcell{$row}.q) v(xarr.xcell{$row}.qb)
  let k = k + 1
end
tran 2n 12.1u

* ---------------------------------------------------------------------------
* Written bits and checkpoints
* ---------------------------------------------------------------------------
* States are sampled after the inverse pass, after the pattern pass and after
* the last read. A failed find keeps the value of missing, and an average
* outside the run returns 0, so both count as failed measures.
compose bits        values 1 0 1 1 0 0 1 0 1 1 1 0 0 1 0 1
compose checkpoints values 2.05e-6 3.9e-6 12.05e-6
let missing  = 1e30
let vsupply  = vecmax(v(vdd))
let irbl     = -i(vrbl)
let failed_measures = 0

* Unit current from the standing ports
let istand = missing
meas tran istand avg irbl from=3.8e-6 to=4e-6
let iu = istand/4
let unit_valid = (istand gt 0) and (istand lt missing)
if not unit_valid
  let failed_measures = failed_measures + 1
end

* ---------------------------------------------------------------------------
* Rows
* ---------------------------------------------------------------------------
let errors         = 0
let flips          = 0
let write_failures = 0
let read_disturbs  = 0
let one_min_iu     = missing
let zero_max_iu    = -missing
let k = 0
while k lt 16
  set row = "$&k"
  let bit = bits[k]
  let row_error = not unit_valid

  * Cell state, 0.5 while unresolved
  let diff  = v(xarr.xcell{$row}.q) - v(xarr.xcell{$row}.qb)
  let state = 0.5*unitvec(3)
  let j = 0
  while j lt 3
    let tcheck = checkpoints[j]
    let level  = missing
    meas tran level find diff at=$&tcheck
    if level ge missing
      let failed_measures = failed_measures + 1
      let row_error = 1
    else
      if level gt vsupply/2
        let state[j] = 1
      end
      if level lt -vsupply/2
        let state[j] = 0
      end
    end
    let j = j + 1
  end
  let write_failed = (state[0] ne (1 - bit)) or (state[1] ne bit)
  let disturbed    = state[2] ne state[1]
  let flipped      = state[2] ne bit
  let write_failures = write_failures + write_failed
  let read_disturbs  = read_disturbs + disturbed
  let flips          = flips + flipped
  let row_error = row_error or write_failed or disturbed or flipped

  * Single-cell current
  let tstart = 4.25e-6 + k*0.5e-6
  let tstop  = tstart + 0.15e-6
  let irow   = missing
  meas tran irow avg irbl from=$&tstart to=$&tstop
  let icell = missing
  if (irow le 0) or (irow ge missing)
    let failed_measures = failed_measures + 1
    let row_error = 1
  else
    if unit_valid
      let icell = (irow - istand)/iu
      let read  = icell gt 0.5
      let row_error = row_error or (read ne bit)
      if bit
        let one_min_iu = min(one_min_iu, icell)
      else
        let zero_max_iu = max(zero_max_iu, icell)
      end
    end
  end

  echo row $row bit $&bit states $&state cell $&icell error $&row_error
  let errors = errors + row_error
  let k = k + 1
end

let iu_ua = 1e6*iu
echo "errors = $&errors"
echo "flips = $&flips"
echo "write_failures = $&write_failures"
echo "read_disturbs = $&read_disturbs"
echo "failed_measures = $&failed_measures"
echo "iu_ua = $&iu_ua"
echo "one_min_iu = $&one_min_iu"
echo "zero_max_iu = $&zero_max_iu"
.endc
.end
