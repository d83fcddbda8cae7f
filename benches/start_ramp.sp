start_ramp: trim DAC start latches on a 100 us supply ramp
* ============================================================================
* start_ramp.sp                Start latches on a slow supply ramp
* ============================================================================

.param tramp=100u
.csparam tramp={tramp}
.csparam tsplit={tramp*0.2/vdd}

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
* The ramp of a slow regulator, with the square wave of every bench. IREF
* starts with the ramp, as on the power-up bench.
vramp  vmid   0      pwl(0 0 {tramp} {vdd})
vsup   vsrc   vmid   pulse(-0.03 0.03 0 1n 1n 49n 100n)
rsup   vsrc   vdd    10
cdec   vdd    0      1p
iref   vdd    iref   pulse(0 20n 0 1n 1n 1 2)

* ----------------------------------------------------------------------------
* Logic inputs
* ----------------------------------------------------------------------------
* CLK is held high from the supply itself, as logic on the same supply would
* hold it before the first read, so the set device of primed sees no more
* than zero gate drive. DONE and the trim code stay low.
rclk   vdd    clk    1k
rdone  0      done   1k
rt0    0      t0     1k
rt1    0      t1     1k
rt2    0      t2     1k
rt3    0      t3     1k

* ----------------------------------------------------------------------------
* Trim DAC and line loads
* ----------------------------------------------------------------------------
* The precharge loads VBP as in the column, and its hv clamp diodes are the
* only DC path of each line. 27 fF is the line of the short bench.
xtrim  vdd    0      iref   t0   t1   t2   t3   bl   blb  vbp  clk  done
+      puf_trim_dac
xpre   vdd    0      vbp    bl   blb  puf_bl_precharge
xlbl   bl     0      cparasitic c=27f
xlblb  blb    0      cparasitic c=27f

.save v(vdd) v(xtrim.start) v(xtrim.run) v(xtrim.armed) v(xtrim.armed_n)
+     v(xtrim.primed) v(xtrim.primed_n)

.control
set num_threads=1
echo "view: schematic trim DAC and precharge, no block drawn yet"
tran 50n 110.1u uic

* ----------------------------------------------------------------------------
* Latch levels
* ----------------------------------------------------------------------------
* Each level is the 100 ns average, one supply period, that ends at the end
* of the ramp (end) and 10 us later (after). A failed measure keeps its old
* value, so every one is preset and checked.
let measured = 1
let tend = time[length(time) - 1]
if tend lt tramp + 10u
  echo "run stopped early at $&tend s, before the last sample"
  let measured = 0
end

let vdd_end_v = -1e3
let start_end_v = -1e3
let run_end_v = -1e3
let armed_end_v = -1e3
let primed_end_v = -1e3
let vdd_after_v = -1e3
let start_after_v = -1e3
let run_after_v = -1e3
let armed_after_v = -1e3
let primed_after_v = -1e3

let tto = tramp
let tfrom = tto - 100n
meas tran vdd_end_v avg v(vdd) from=$&tfrom to=$&tto
meas tran start_end_v avg v(xtrim.start) from=$&tfrom to=$&tto
meas tran run_end_v avg v(xtrim.run) from=$&tfrom to=$&tto
meas tran armed_end_v avg v(xtrim.armed) from=$&tfrom to=$&tto
meas tran primed_end_v avg v(xtrim.primed) from=$&tfrom to=$&tto
let tto = tramp + 10u
let tfrom = tto - 100n
meas tran vdd_after_v avg v(vdd) from=$&tfrom to=$&tto
meas tran start_after_v avg v(xtrim.start) from=$&tfrom to=$&tto
meas tran run_after_v avg v(xtrim.run) from=$&tfrom to=$&tto
meas tran armed_after_v avg v(xtrim.armed) from=$&tfrom to=$&tto
meas tran primed_after_v avg v(xtrim.primed) from=$&tfrom to=$&tto

if vdd_end_v eq -1e3 or start_end_v eq -1e3 or run_end_v eq -1e3
  let measured = 0
end
if armed_end_v eq -1e3 or primed_end_v eq -1e3
  let measured = 0
end
if vdd_after_v eq -1e3 or start_after_v eq -1e3 or run_after_v eq -1e3
  let measured = 0
end
if armed_after_v eq -1e3 or primed_after_v eq -1e3
  let measured = 0
end

* ----------------------------------------------------------------------------
* Split on the ramp
* ----------------------------------------------------------------------------
* The latches decide while the supply is a few hundred millivolts, long
* before the end of the ramp. Each split is the smallest difference between
* the node that starts high and its complement from the time the ramp passes
* 0.2 V to the end of the run, ripple included.
let run_split = v(xtrim.start) - v(xtrim.run)
let armed_split = v(xtrim.armed_n) - v(xtrim.armed)
let primed_split = v(xtrim.primed_n) - v(xtrim.primed)
let start_split_v = -1e3
let armed_split_v = -1e3
let primed_split_v = -1e3
meas tran start_split_v min run_split from=$&tsplit to=$&tend
meas tran armed_split_v min armed_split from=$&tsplit to=$&tend
meas tran primed_split_v min primed_split from=$&tsplit to=$&tend
if start_split_v eq -1e3 or armed_split_v eq -1e3 or primed_split_v eq -1e3
  let measured = 0
end

* ----------------------------------------------------------------------------
* Margins
* ----------------------------------------------------------------------------
* A node's margin is its distance from half the supply on the side of the
* start state (start above it, run, armed and primed below it), the smaller
* of the two samples. A negative margin is a latch out of its start state.
if measured eq 0
  echo "margins not measured: a level has no data"
else
  let start_margin = start_end_v - vdd_end_v / 2
  let other = start_after_v - vdd_after_v / 2
  if other lt start_margin
    let start_margin = other
  end
  let run_margin = vdd_end_v / 2 - run_end_v
  let other = vdd_after_v / 2 - run_after_v
  if other lt run_margin
    let run_margin = other
  end
  let armed_margin = vdd_end_v / 2 - armed_end_v
  let other = vdd_after_v / 2 - armed_after_v
  if other lt armed_margin
    let armed_margin = other
  end
  let primed_margin = vdd_end_v / 2 - primed_end_v
  let other = vdd_after_v / 2 - primed_after_v
  if other lt primed_margin
    let primed_margin = other
  end

  let latch_margin = start_margin
  if run_margin lt latch_margin
    let latch_margin = run_margin
  end
  if armed_margin lt latch_margin
    let latch_margin = armed_margin
  end
  if primed_margin lt latch_margin
    let latch_margin = primed_margin
  end

  let flipped = 0
  if start_margin lt 0 or run_margin lt 0
    let flipped = flipped + 1
    echo "run latch came up in its run state"
  end
  if armed_margin lt 0
    let flipped = flipped + 1
    echo "armed latch came up armed"
  end
  if primed_margin lt 0
    let flipped = flipped + 1
    echo "primed latch came up primed"
  end

  echo "start_margin_v = $&start_margin"
  echo "run_margin_v = $&run_margin"
  echo "armed_margin_v = $&armed_margin"
  echo "primed_margin_v = $&primed_margin"
  echo "latch_margin_v = $&latch_margin"
  echo "latches_flipped = $&flipped"
end
.endc
.end
