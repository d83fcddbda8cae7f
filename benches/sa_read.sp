sa_read: short sense-amplifier bench, race time and line time constant
* ============================================================================
* sa_read.sp                   Race time and line settling on the dummy pair
* ============================================================================

.include benches/sa_core.sp

.param istep=0
.csparam tfall={tfall}
.csparam vhalf={vdd/2}

* small step into BL for the line time constant, off in the reads
istepbl 0 bl pulse(0 {istep} 1.5u 1n 1n 10u 20u)

.save v(bl) v(blb) v(done) v(dout) v(clk) v(xsa.vl) v(xsa.vr) v(wlbd)

.control
* ----------------------------------------------------------------------------
* Zero-difference race
* ----------------------------------------------------------------------------
* the dummy with no spot and code 0 is decided by IB and the offset alone,
* so CLK fall to DONE is t0 plus regeneration
tran 2n 2.5u
meas tran tclk when v(clk)=$&vhalf fall=1
meas tran tdone when v(done)=$&vhalf rise=1
let t0 = (tdone - tclk) * 1e9
echo "t0_ns = $&t0"
meas tran vbl find v(bl) at=100n
meas tran vblb find v(blb) at=100n
echo "bl_rest_v = $&vbl"
echo "blb_rest_v = $&vblb"

* ----------------------------------------------------------------------------
* Weak cell on each line
* ----------------------------------------------------------------------------
alterparam spot_bl = 5n
reset
tran 2n 2.5u
meas tran twl when v(wlbd)=$&vhalf fall=1
meas tran tout when v(dout)=$&vhalf rise=1
let tweakbl = (tout - twl) * 1e9
echo "weak_read_time_bl_ns = $&tweakbl"

* DOUT starts low, so the BLB read is timed to DONE
alterparam spot_bl = 0
alterparam spot_blb = 5n
reset
tran 2n 2.5u
meas tran twl when v(wlbd)=$&vhalf fall=1
meas tran tdone when v(done)=$&vhalf rise=1
meas tran vout find v(dout) at=2.4u
let tweakblb = (tdone - twl) * 1e9
echo "weak_done_time_blb_ns = $&tweakblb"
echo "weak_blb_dout_v = $&vout"

* ----------------------------------------------------------------------------
* Line time constant at IB
* ----------------------------------------------------------------------------
* a 0.5 nA step into BL with CLK held high. The line carries the square
* wave's ripple, so every level is a 100 ns average, one supply period.
alterparam spot_blb = 0
alterparam tfall = 20u
alterparam istep = 0.5n
reset
tran 5n 6.5u
meas tran vstart avg v(bl) from=1.4u to=1.5u
meas tran vend avg v(bl) from=6.3u to=6.4u
let v63 = vstart + 0.632 * (vend - vstart)
let window = 0
let tau = -1
while window lt 200
  let wfrom = 1.45u + window * 10n
  let wto = wfrom + 100n
  meas tran vwin avg v(bl) from=$&wfrom to=$&wto
  if vwin ge v63
    let tau = (wfrom + 50n - 1.5u) * 1e9
    break
  end
  let window = window + 1
end
if tau lt 0
  echo "error: the line did not reach 63 % of its step"
  quit 1
end
let dvmv = (vend - vstart) * 1e3
echo "line_step_mv = $&dvmv"
echo "line_tau_ns = $&tau"
.endc
.end
