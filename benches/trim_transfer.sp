trim_transfer: trim DAC transfer as the latch sees it
* ============================================================================
* trim_transfer.sp             Trim transfer over all 16 codes
* ============================================================================

.include benches/sa_core.sp

.csparam tfall={tfall}
.csparam vlogic={vdd}
.csparam vhalf={vdd/2}
.csparam tsense=2.2u

.save v(clk) v(done) v(xsa.vl) v(xsa.vr)

.control
* Each code is read as VR - VL a quarter of t0 into the race and turned into
* nA with a known test current at code 0. A toggle search at every code would
* cost about a hundred full reads, and the race is still linear there.

* Vectors made after a tran belong to its plot and vanish silently at the
* next tran, so everything kept across runs is made here, in the const plot.
let tstop = tfall + tsense
let tlook = 0
let tsample = 0
let tafter = 0
let gain = 0
let split = vector(2)
let race = vector(2)
let seen = vector(16)
let k = 0
let code = 0
let index = 0

* ----------------------------------------------------------------------------
* Race time at code 0
* ----------------------------------------------------------------------------
tran 1n $&tstop
let tclk = -1
let tdone = -1
meas tran tclk when v(clk)=$&vhalf fall=1
meas tran tdone when v(done)=$&vhalf rise=1
if tclk lt 0 or tdone lt 0
  echo "error: the code 0 race did not end inside the sense phase"
  quit 1
end
let tlook = (tdone - tclk) / 4
let tsample = tclk + tlook
* the last time point can fall a rounding step short of the stop time, so
* every read runs 5 ns past its sample
let tafter = tsample + 5n
let lookns = tlook * 1e9
echo "trim_look_ns = $&lookns"

* ----------------------------------------------------------------------------
* Calibration
* ----------------------------------------------------------------------------
let split[0] = -0.5n
let split[1] = 0.5n
while k lt 2
  let half = split[k]
  alter itbl dc = $&half
  alter itblb dc = $&half
  tran 1n $&tafter
  let vl = -1e3
  let vr = -1e3
  let vdone = -1e3
  meas tran vl find v(xsa.vl) at=$&tsample
  meas tran vr find v(xsa.vr) at=$&tsample
  meas tran vdone max v(done) from=0 to=$&tsample
  if vl eq -1e3 or vr eq -1e3 or vdone eq -1e3
    echo "error: no race sample in the calibration read"
    quit 1
  end
  if vdone gt vhalf
    echo "error: the latch decided before the sample in the calibration read"
    quit 1
  end
  let race[k] = vr - vl
  let k = k + 1
end
alter itbl dc = 0
alter itblb dc = 0
let gain = (race[1] - race[0]) / 2n
if gain le 0
  echo "error: the test current does not move the race"
  quit 1
end
let gainmv = gain * 1e-6
echo "trim_gain_mv_per_na = $&gainmv"

* ----------------------------------------------------------------------------
* Codes -8 to +7
* ----------------------------------------------------------------------------
let code = -8
while code lt 8
  let word = code
  if code lt 0
    let word = code + 16
  end
  let bit3 = word ge 8
  let word = word - 8 * bit3
  let bit2 = word ge 4
  let word = word - 4 * bit2
  let bit1 = word ge 2
  let bit0 = word - 2 * bit1
  let level0 = bit0 * vlogic
  let level1 = bit1 * vlogic
  let level2 = bit2 * vlogic
  let level3 = bit3 * vlogic
  alter vtb0 dc = $&level0
  alter vtb1 dc = $&level1
  alter vtb2 dc = $&level2
  alter vtb3 dc = $&level3

  tran 1n $&tafter
  let vl = -1e3
  let vr = -1e3
  let vdone = -1e3
  meas tran vl find v(xsa.vl) at=$&tsample
  meas tran vr find v(xsa.vr) at=$&tsample
  meas tran vdone max v(done) from=0 to=$&tsample
  if vl eq -1e3 or vr eq -1e3 or vdone eq -1e3
    echo "error: no race sample at code $&code"
    quit 1
  end
  if vdone gt vhalf
    echo "error: the latch decided before the sample at code $&code"
    quit 1
  end

  let index = code + 8
  let seen[index] = (vr - vl) / gain * 1e9
  let current = seen[index]
  echo "code $&code seen_na $&current"
  let code = code + 1
end

* ----------------------------------------------------------------------------
* Steps
* ----------------------------------------------------------------------------
let index = 1
let stepmin = seen[1] - seen[0]
let stepmax = stepmin
while index lt 16
  let step = seen[index] - seen[index - 1]
  if step lt stepmin
    let stepmin = step
  end
  if step gt stepmax
    let stepmax = step
  end
  let index = index + 1
end
let span = seen[15] - seen[0]
echo "trim_step_min_na = $&stepmin"
echo "trim_step_max_na = $&stepmax"
echo "trim_span_na = $&span"

* ----------------------------------------------------------------------------
* Simulator counts
* ----------------------------------------------------------------------------
let counted_iterations = 0
let counted_points = 0
source benches/sim_counts.ngscript
source benches/sim_counts_total.ngscript
.endc
.end
