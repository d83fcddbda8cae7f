weak_read: wisbit column reads the 2 nA stretch cells
* ============================================================================
* weak_read.sp                 Stretch pattern, weakest cells only
* ============================================================================

.include circuits/puf_bitline_pair.sp
.include circuits/wisbit_column.sp
.include tests/cases/pattern_stretch.sp

.param tcyc=2.5u thigh=0.3u tadr=20n
.csparam tcyc={tcyc}
.csparam thigh={thigh}
.csparam vhalf={vdd/2}

.param iref0=0 tiref=1u
.include benches/column_fixture.sp

* ----------------------------------------------------------------------------
* Clock, address and dummy select
* ----------------------------------------------------------------------------
* reads 0 to 3 are the warm-up reads on the dummy row, and reads 4 to 7
* address cells 0, 1, 16 and 17, so each weak cell follows a 200 nA cell of
* the other value
vclk   clks   0      pulse({vdd} 0 {thigh} 0.5n 0.5n {tcyc-thigh-1n} {tcyc})
rclk   clks   clk    1k

vsel   sels   0      pulse({vdd} 0 {4*tcyc+tadr} 0.5n 0.5n 1 2)
va0    a0s    0      pulse(0 {vdd} {1*tcyc+tadr} 0.5n 0.5n {tcyc} {2*tcyc})
va4    a4s    0      pulse(0 {vdd} {6*tcyc+tadr} 0.5n 0.5n 1 2)
rsel   sels   dsel   1k
ra0    a0s    a0     1k
ra4    a4s    a4     1k
ra1    0      a1     1k
ra2    0      a2     1k
ra3    0      a3     1k

.save v(dout) v(done) v(xcol.wlbd)
+     v(xcol.wlb0) v(xcol.wlb1) v(xcol.wlb16) v(xcol.wlb17)

.control
if weak_bl ne 1 or weak_blb ne 17
  echo "error: the pattern's weakest cells are not cells 1 and 17"
  quit 1
end

* The internal step is held to 2 ns. With the 10 ns print step alone, the
* transient stopped with "timestep too small" at the latch snap of the first
* 200 nA read at ss_cold, 70 C.
let tstop = 8 * tcyc + 50n
tran 10n $&tstop 0 2n uic

* ----------------------------------------------------------------------------
* Reads
* ----------------------------------------------------------------------------
* Each read is sampled 5 ns before CLK rises, and a read without DONE is
* wrong. A failed measure keeps its old value, so every one is preset, and
* an edge must fall inside its own cycle, or it belongs to another read.
let cells = vector(4)
let cells[0] = 0
let cells[1] = 1
let cells[2] = 16
let cells[3] = 17
let weaktime = vector(2)
let weaktime[0] = -1
let weaktime[1] = -1

let sampled = 1
let wrong = 0
let undecided = 0
let read = 0
while read lt 8
  let tstart = read * tcyc + thigh - 10n
  let tend = (read + 1) * tcyc
  let tsample = tend - 5n
  let cell = -1

  let vd = -1e3
  let vn = -1e3
  meas tran vd find v(dout) at=$&tsample
  meas tran vn find v(done) at=$&tsample
  if vd eq -1e3 or vn eq -1e3
    echo "bits not measured: no sample of DOUT and DONE in read $&read"
    let sampled = 0
  end
  let got = vd gt vhalf
  let decided = vn gt vhalf

  let twl = -1
  let tdn = -1
  if read lt 4
    meas tran twl when v(xcol.wlbd)=$&vhalf fall=1 td=$&tstart
  else
    let cell = cells[read - 4]
    meas tran twl when v(xcol.wlb$&cell)=$&vhalf fall=1 td=$&tstart
  end
  meas tran tdn when v(done)=$&vhalf rise=1 td=$&tstart
  let timed = twl gt 0 and tdn gt twl and tdn lt tend
  let tdecide = (tdn - twl) * 1e9

  * warm-up
  if read lt 4
    if timed
      echo "read $&read dummy read $&got done $&decided decision_ns $&tdecide"
    else
      echo "read $&read dummy read $&got done $&decided decision_ns none"
    end
  end

  * pattern cells
  if read ge 4
    let expected = pbit$&cell
    if decided eq 0
      let undecided = undecided + 1
      let wrong = wrong + 1
    else
      if got ne expected
        let wrong = wrong + 1
      end
    end
    if timed
      echo "read $&read cell $&cell expected $&expected read $&got done $&decided decision_ns $&tdecide"
    else
      echo "read $&read cell $&cell expected $&expected read $&got done $&decided decision_ns none"
    end
  end

  * weak cells, word line to DOUT, for right and decided reads only
  let counted = read ge 4 and decided ne 0
  if counted
    let counted = got eq expected
  end
  if counted and (cell eq weak_bl or cell eq weak_blb)
    let tdo = -1
    if cell eq weak_bl
      meas tran tdo when v(dout)=$&vhalf rise=1 td=$&tstart
    else
      meas tran tdo when v(dout)=$&vhalf fall=1 td=$&tstart
    end
    if twl gt 0 and tdo gt twl and tdo lt tend
      let side = cell eq weak_blb
      let weaktime[side] = (tdo - twl) * 1e9
    end
  end

  let read = read + 1
end

if sampled eq 1
  echo "undecided_reads = $&undecided"
  echo "bits_wrong = $&wrong"
end

if weaktime[0] lt 0 or weaktime[1] lt 0
  echo "weak read time not measured: a weak read is wrong, undecided or without its edges in its cycle"
else
  let timebl = weaktime[0]
  let timeblb = weaktime[1]
  echo "weak_read_time_bl_ns = $&timebl"
  echo "weak_read_time_blb_ns = $&timeblb"
end
.endc
.end
