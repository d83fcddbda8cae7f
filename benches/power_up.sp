power_up: wisbit column from a supply ramp, warm-up and first weak reads
* ============================================================================
* power_up.sp                  Column start-up and first weak reads
* ============================================================================

.include circuits/puf_bitline_pair.sp
.include circuits/wisbit_column.sp

.param tcyc=2.5u thigh=0.3u tadr=20n
.csparam tcyc={tcyc}
.csparam thigh={thigh}
.csparam vhalf={vdd/2}

* IREF starts with the supply ramp
.param iref0=0 tiref=0
.include benches/column_fixture.sp

* ----------------------------------------------------------------------------
* Weak cells
* ----------------------------------------------------------------------------
.model puf_spot_model puf_spot
nspot1 xcol.xpair.xc1.g xcol.bl  puf_spot_model i600=5n
nspot2 xcol.xpair.xc2.g xcol.blb puf_spot_model i600=5n

* ----------------------------------------------------------------------------
* Clock, address and dummy select
* ----------------------------------------------------------------------------
* Reads 0 to 3 are the warm-up reads on the dummy row, read 4 is cell 1 (BL)
* and read 5 is cell 2 (BLB). Reads 6 and 7 go back to the dummy, and the
* line levels before read 7 are taken as rest.
vclk   clks   0      pulse({vdd} 0 {thigh} 0.5n 0.5n {tcyc-thigh-1n} {tcyc})
rclk   clks   clk    1k

vsel   sels   0      pwl(0 {vdd} {4*tcyc+tadr} {vdd} {4*tcyc+tadr+0.5n} 0
+                        {6*tcyc+tadr} 0 {6*tcyc+tadr+0.5n} {vdd})
va0    a0s    0      pulse(0 {vdd} {4*tcyc+tadr} 0.5n 0.5n {tcyc-1n} 1)
va1    a1s    0      pulse(0 {vdd} {5*tcyc+tadr} 0.5n 0.5n {tcyc-1n} 1)
rsel   sels   dsel   1k
ra0    a0s    a0     1k
ra1    a1s    a1     1k
ra2    0      a2     1k
ra3    0      a3     1k
ra4    0      a4     1k

.save v(dout) v(done) v(xcol.bl) v(xcol.blb) v(xcol.vbp) v(iref_c)

.control
echo "view: schematic column, no block drawn yet"
tran 10n 17.85u uic

* ----------------------------------------------------------------------------
* Reads
* ----------------------------------------------------------------------------
* Each read is sampled 5 ns before CLK rises. A warm-up read is wrong without
* DONE, and a weak read is wrong without DONE or with the wrong DOUT. A
* failed measure keeps its old value, so every one is preset.
let sampled = 1
let wrong = 0
let read = 0
while read lt 6
  let tsample = (read + 1) * tcyc - 5n
  let vd = -1e3
  let vn = -1e3
  meas tran vd find v(dout) at=$&tsample
  meas tran vn find v(done) at=$&tsample
  if vd eq -1e3 or vn eq -1e3
    echo "reads not measured: no sample of DOUT and DONE in read $&read"
    let sampled = 0
  end
  let got = vd gt vhalf
  let decided = vn gt vhalf
  let expected = -1
  if read eq 4
    let expected = 1
  end
  if read eq 5
    let expected = 0
  end
  if decided eq 0
    let wrong = wrong + 1
  else
    if expected ge 0 and got ne expected
      let wrong = wrong + 1
    end
  end
  echo "read $&read expected $&expected read $&got done $&decided"
  let read = read + 1
end
if sampled eq 1
  echo "wrong_reads = $&wrong"
end

* a transient that stopped early leaves the rest window empty
let tend = time[length(time) - 1]
let complete = tend ge 7 * tcyc + thigh
if complete eq 0
  echo "run stopped early at $&tend s, before the rest window"
end

let tdone = -1
meas tran tdone when v(done)=$&vhalf rise=1
if tdone lt 0 or tdone gt 4 * tcyc
  echo "first DONE not measured: no DONE in the warm-up reads"
else
  let tdoneus = tdone * 1e6
  echo "first_done_us = $&tdoneus"
end

* ----------------------------------------------------------------------------
* Distance from rest
* ----------------------------------------------------------------------------
* Each level is the 100 ns average, one supply period, that ends as CLK
* falls. Rest is the level before read 7, two reads after the weak reads.
let bl4 = -1e3
let blb4 = -1e3
let vbp4 = -1e3
let vbn4 = -1e3
let bl7 = -1e3
let blb7 = -1e3
let vbp7 = -1e3
let vbn7 = -1e3
let tto = 4 * tcyc + thigh
let tfrom = tto - 100n
meas tran bl4 avg v(xcol.bl) from=$&tfrom to=$&tto
meas tran blb4 avg v(xcol.blb) from=$&tfrom to=$&tto
meas tran vbp4 avg v(xcol.vbp) from=$&tfrom to=$&tto
meas tran vbn4 avg v(iref_c) from=$&tfrom to=$&tto
let tto = 7 * tcyc + thigh
let tfrom = tto - 100n
meas tran bl7 avg v(xcol.bl) from=$&tfrom to=$&tto
meas tran blb7 avg v(xcol.blb) from=$&tfrom to=$&tto
meas tran vbp7 avg v(xcol.vbp) from=$&tfrom to=$&tto
meas tran vbn7 avg v(iref_c) from=$&tfrom to=$&tto

if complete eq 0 or bl4 eq -1e3 or blb4 eq -1e3 or bl7 eq -1e3 or blb7 eq -1e3
  echo "distance from rest not measured: a line level has no data"
else
  let dbl = abs(bl4 - bl7) * 1e3
  let dblb = abs(blb4 - blb7) * 1e3
  let dworst = dbl
  if dblb gt dworst
    let dworst = dblb
  end
  echo "bl_rest_distance_mv = $&dbl"
  echo "blb_rest_distance_mv = $&dblb"
  echo "rest_distance_mv = $&dworst"
end
if complete eq 0 or vbp4 eq -1e3 or vbn4 eq -1e3 or vbp7 eq -1e3 or vbn7 eq -1e3
  echo "bias distance from rest not measured: a bias level has no data"
else
  let dvbp = (vbp4 - vbp7) * 1e3
  let dvbn = (vbn4 - vbn7) * 1e3
  echo "vbp_rest_offset_mv = $&dvbp"
  echo "vbn_rest_offset_mv = $&dvbn"
end
.endc
.end
