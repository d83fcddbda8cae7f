column_read: wisbit column reads the default pattern
* ============================================================================
* column_read.sp               Whole-column read of the default pattern
* ============================================================================

.include circuits/puf_bitline_pair.sp
.include circuits/wisbit_column.sp
.include tests/cases/pattern_default.sp

.param tcyc=2.5u thigh=0.3u tadr=20n
.csparam tcyc={tcyc}
.csparam thigh={thigh}
.csparam vhalf={vdd/2}

.param iref0=0 tiref=1u
.include benches/column_fixture.sp

* ----------------------------------------------------------------------------
* Clock, address and dummy select
* ----------------------------------------------------------------------------
* reads 0 to 3 are the warm-up reads on the dummy row, reads 4 to 35 address
* cells 0 to 31, and CLK stays high for 1 us after the last read
vclkp  clkp   0      pulse({vdd} 0 {thigh} 0.5n 0.5n {tcyc-thigh-1n} {tcyc})
bclk   clks   0      v = time > {36*tcyc+0.1u} ? {vdd} : v(clkp)
rclk   clks   clk    1k

vsel   sels   0      pulse({vdd} 0 {4*tcyc+tadr} 0.5n 0.5n 1 2)
va0    a0s    0      pulse(0 {vdd} {1*tcyc+tadr} 0.5n 0.5n {tcyc}   {2*tcyc})
va1    a1s    0      pulse(0 {vdd} {2*tcyc+tadr} 0.5n 0.5n {2*tcyc} {4*tcyc})
va2    a2s    0      pulse({vdd} 0 {4*tcyc+tadr} 0.5n 0.5n {4*tcyc} {8*tcyc})
va3    a3s    0      pulse({vdd} 0 {4*tcyc+tadr} 0.5n 0.5n {8*tcyc} {16*tcyc})
va4    a4s    0      pulse({vdd} 0 {4*tcyc+tadr} 0.5n 0.5n {16*tcyc} {32*tcyc})
rsel   sels   dsel   1k
ra0    a0s    a0     1k
ra1    a1s    a1     1k
ra2    a2s    a2     1k
ra3    a3s    a3     1k
ra4    a4s    a4     1k

.save v(dout) v(done) v(vpin) i(vmdd) i(vmpuf) i(vmref)
+     v(xcol.wlb1) v(xcol.wlb17) v(xcol.xpair.xc1.g) v(xcol.xpair.xc17.g)
+     v(xcol.bl) v(xcol.blb)

.control
echo "view: schematic column, no block drawn yet"
tran 10n 91u uic

* ----------------------------------------------------------------------------
* Bits
* ----------------------------------------------------------------------------
* Each read is sampled 5 ns before CLK rises, and a read without DONE is
* wrong. A failed measure keeps its old value, so every one is preset. A
* figure that cannot be measured is not printed, so its row has no value
* and fails, while the other figures of the run still count.
let sampled = 1
let wrong = 0
let undecided = 0
let cell = 0
while cell lt 32
  let tsample = (cell + 5) * tcyc - 5n
  let vd = -1e3
  let vn = -1e3
  meas tran vd find v(dout) at=$&tsample
  meas tran vn find v(done) at=$&tsample
  if vd eq -1e3 or vn eq -1e3
    echo "bits not measured: no sample of DOUT and DONE for cell $&cell"
    let sampled = 0
  end
  let expected = pbit$&cell
  let got = vd gt vhalf
  let decided = vn gt vhalf
  if decided eq 0
    let undecided = undecided + 1
    let wrong = wrong + 1
  else
    if got ne expected
      let wrong = wrong + 1
    end
  end
  echo "cell $&cell expected $&expected read $&got done $&decided"
  let cell = cell + 1
end
if sampled eq 1
  echo "undecided_reads = $&undecided"
  echo "bits_wrong = $&wrong"
end

* ----------------------------------------------------------------------------
* Weak reads
* ----------------------------------------------------------------------------
* Read time runs from the selected WLB at VDD/2 to DOUT at VDD/2. The oxide
* bias is the lowest seen from 50 ns after the word line opens until DONE.
let twl1 = -1
let tdo1 = -1
let tdn1 = -1
let twl17 = -1
let tdo17 = -1
let tdn17 = -1
let tstart = (weak_bl + 4) * tcyc + thigh - 10n
meas tran twl1 when v(xcol.wlb1)=$&vhalf fall=1 td=$&tstart
meas tran tdo1 when v(dout)=$&vhalf rise=1 td=$&tstart
meas tran tdn1 when v(done)=$&vhalf rise=1 td=$&tstart
let tstart = (weak_blb + 4) * tcyc + thigh - 10n
meas tran twl17 when v(xcol.wlb17)=$&vhalf fall=1 td=$&tstart
meas tran tdo17 when v(dout)=$&vhalf fall=1 td=$&tstart
meas tran tdn17 when v(done)=$&vhalf rise=1 td=$&tstart
* an edge found in a later cycle belongs to another read
let tend1 = (weak_bl + 5) * tcyc
let tend17 = (weak_blb + 5) * tcyc
let edges = 1
if twl1 lt 0 or tdo1 lt 0 or tdn1 lt 0 or twl17 lt 0 or tdo17 lt 0 or tdn17 lt 0
  let edges = 0
end
if twl1 gt tend1 or tdn1 gt tend1 or tdo1 gt tend1 or twl17 gt tend17 or tdn17 gt tend17 or tdo17 gt tend17
  let edges = 0
end

if edges eq 0
  echo "weak reads not measured: a weak read has no word-line, DOUT or DONE edge"
else
  let tread1 = (tdo1 - twl1) * 1e9
  let tread17 = (tdo17 - twl17) * 1e9
  let tmax = tread1
  if tread17 gt tmax
    let tmax = tread17
  end
  echo "weak_read_time_bl_ns = $&tread1"
  echo "weak_read_time_blb_ns = $&tread17"
  echo "weak_read_time_ns = $&tmax"

  let oxide1 = v(xcol.xpair.xc1.g) - v(xcol.bl)
  let oxide17 = v(xcol.xpair.xc17.g) - v(xcol.blb)
  let vox1 = -10
  let vox17 = -10
  let tfrom = twl1 + 50n
  meas tran vox1 min oxide1 from=$&tfrom to=$&tdn1
  let tfrom = twl17 + 50n
  meas tran vox17 min oxide17 from=$&tfrom to=$&tdn17
  if vox1 eq -10 or vox17 eq -10
    echo "oxide bias not measured on a weak read"
  else
    let voxmin = vox1
    if vox17 lt voxmin
      let voxmin = vox17
    end
    echo "weak_oxide_min_v = $&voxmin"
  end
end

* ----------------------------------------------------------------------------
* Energy
* ----------------------------------------------------------------------------
* The 32 pattern reads span exactly 800 periods of the square wave. The bias
* share is the idle power over the last 0.5 us, with CLK high.
let pvdd = v(vpin) * i(vmdd)
let ppuf = v(vpin) * i(vmpuf)
let pref = v(vpin) * i(vmref)
let ptotal = pvdd + ppuf + pref
let etot = -1
let evdd = -1
let epuf = -1
let eref = -1
let pidle = -1
let tfrom = 4 * tcyc
let tto = 36 * tcyc
meas tran etot integ ptotal from=$&tfrom to=$&tto
meas tran evdd integ pvdd from=$&tfrom to=$&tto
meas tran epuf integ ppuf from=$&tfrom to=$&tto
meas tran eref integ pref from=$&tfrom to=$&tto
let tfrom = 36 * tcyc + 0.5u
let tto = 36 * tcyc + 1u
meas tran pidle avg ptotal from=$&tfrom to=$&tto
if etot eq -1 or evdd eq -1 or epuf eq -1 or eref eq -1 or pidle eq -1
  echo "energy not measured: the energy window has no data"
else
  let epj = etot / 32 * 1e12
  let evddpj = evdd / 32 * 1e12
  let epufpj = epuf / 32 * 1e12
  let erefpj = eref / 32 * 1e12
  let ebias = pidle * tcyc * 1e12
  let edyn = epj - ebias
  echo "energy_pj = $&epj"
  echo "energy_vdd_pj = $&evddpj"
  echo "energy_vpuf_pj = $&epufpj"
  echo "energy_iref_pj = $&erefpj"
  echo "energy_bias_pj = $&ebias"
  echo "energy_dynamic_pj = $&edyn"
end
.endc
.end
