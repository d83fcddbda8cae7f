wisbit word-line decoder testbench
* ============================================================================
* wl_decoder.sp                Word-line decoder function, edges and energy
* ============================================================================


* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Each cycle is two supply periods long. WLEN rises 50 ns into the cycle and
* falls 100 ns later. Address and DSEL change at the cycle start.

.param lead  = 300n
.param cycle = 200n
.csparam lead        = {lead}
.csparam cycle       = {cycle}
.csparam vdd_nominal = {vdd}

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
* The ammeter sits between the decap and the block, so the decap ripple
* current stays out of the energy figure. The square wave rises
* 25 ns before each cycle starts, so both WLEN edges meet its low half, where
* the word-line edges are slowest, and no input edge meets a supply edge.

vsupply  supply   0        pulse({vdd-0.03} {vdd+0.03} 75n 1n 1n 49n 100n)
rsupply  supply   vdd_pin  10
xdecap   vdd_pin  0        cparasitic c=1p
vsense   vdd_pin  vdd_blk  0

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Cycles 0 to 13 address rows 22 6 31 13 21 8, then DSEL, then rows
* 0 25 9 17 14 30 and DSEL again. Rows 17 to 14 toggle all five address
* bits. The dummy line falls in every cycle, alone in the two DSEL cycles.

vwlen    wlen_src  0  pulse(0 {vdd} {lead+50n}      0.5n 0.5n {100n-0.5n}     {cycle})
vdsel    dsel_src  0  pulse(0 {vdd} {lead+6*cycle}  0.5n 0.5n {cycle-0.5n}    {7*cycle})
va0      a0_src    0  pulse(0 {vdd} {lead+2*cycle}  0.5n 0.5n {3*cycle-0.5n}  {6*cycle})
va1      a1_src    0  pulse(0 {vdd} {lead}          0.5n 0.5n {3*cycle-0.5n}  {11*cycle})
va2      a2_src    0  pulse(0 {vdd} {lead}          0.5n 0.5n {5*cycle-0.5n}  {11*cycle})
va3      a3_src    0  pulse(0 {vdd} {lead+2*cycle}  0.5n 0.5n {2*cycle-0.5n}  {3*cycle})
va4      a4_src    0  pulse(0 {vdd} {lead}          0.5n 0.5n {cycle-0.5n}    {2*cycle})

rwlen    wlen_src  wlen  1k
rdsel    dsel_src  dsel  1k
ra0      a0_src    a0    1k
ra1      a1_src    a1    1k
ra2      a2_src    a2    1k
ra3      a3_src    a3    1k
ra4      a4_src    a4    1k

* ----------------------------------------------------------------------------
* Decoder
* ----------------------------------------------------------------------------
* The dummy word line is net wlb32, so the checks can index it with the rows.

xdut vdd_blk 0 wlen dsel a0 a1 a2 a3 a4
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13
+ wlb14 wlb15 wlb16 wlb17 wlb18 wlb19 wlb20 wlb21 wlb22 wlb23 wlb24 wlb25
+ wlb26 wlb27 wlb28 wlb29 wlb30 wlb31 wlb32
+ puf_wl_decoder

* ----------------------------------------------------------------------------
* Word-line loads
* ----------------------------------------------------------------------------
* Cell selector gate plus wire on every output

xsel0   vdd_blk wlb0  vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel1   vdd_blk wlb1  vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel2   vdd_blk wlb2  vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel3   vdd_blk wlb3  vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel4   vdd_blk wlb4  vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel5   vdd_blk wlb5  vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel6   vdd_blk wlb6  vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel7   vdd_blk wlb7  vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel8   vdd_blk wlb8  vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel9   vdd_blk wlb9  vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel10  vdd_blk wlb10 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel11  vdd_blk wlb11 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel12  vdd_blk wlb12 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel13  vdd_blk wlb13 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel14  vdd_blk wlb14 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel15  vdd_blk wlb15 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel16  vdd_blk wlb16 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel17  vdd_blk wlb17 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel18  vdd_blk wlb18 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel19  vdd_blk wlb19 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel20  vdd_blk wlb20 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel21  vdd_blk wlb21 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel22  vdd_blk wlb22 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel23  vdd_blk wlb23 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel24  vdd_blk wlb24 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel25  vdd_blk wlb25 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel26  vdd_blk wlb26 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel27  vdd_blk wlb27 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel28  vdd_blk wlb28 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel29  vdd_blk wlb29 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel30  vdd_blk wlb30 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel31  vdd_blk wlb31 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u
xsel32  vdd_blk wlb32 vdd_blk vdd_blk sg13_hv_pmos w=0.3u l=0.45u

xc0     wlb0  0 cparasitic c=5f
xc1     wlb1  0 cparasitic c=5f
xc2     wlb2  0 cparasitic c=5f
xc3     wlb3  0 cparasitic c=5f
xc4     wlb4  0 cparasitic c=5f
xc5     wlb5  0 cparasitic c=5f
xc6     wlb6  0 cparasitic c=5f
xc7     wlb7  0 cparasitic c=5f
xc8     wlb8  0 cparasitic c=5f
xc9     wlb9  0 cparasitic c=5f
xc10    wlb10 0 cparasitic c=5f
xc11    wlb11 0 cparasitic c=5f
xc12    wlb12 0 cparasitic c=5f
xc13    wlb13 0 cparasitic c=5f
xc14    wlb14 0 cparasitic c=5f
xc15    wlb15 0 cparasitic c=5f
xc16    wlb16 0 cparasitic c=5f
xc17    wlb17 0 cparasitic c=5f
xc18    wlb18 0 cparasitic c=5f
xc19    wlb19 0 cparasitic c=5f
xc20    wlb20 0 cparasitic c=5f
xc21    wlb21 0 cparasitic c=5f
xc22    wlb22 0 cparasitic c=5f
xc23    wlb23 0 cparasitic c=5f
xc24    wlb24 0 cparasitic c=5f
xc25    wlb25 0 cparasitic c=5f
xc26    wlb26 0 cparasitic c=5f
xc27    wlb27 0 cparasitic c=5f
xc28    wlb28 0 cparasitic c=5f
xc29    wlb29 0 cparasitic c=5f
xc30    wlb30 0 cparasitic c=5f
xc31    wlb31 0 cparasitic c=5f
xc32    wlb32 0 cparasitic c=5f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.tran 0.1n 3.1u 0 0.5n

.control
run

* Levels
* Every check adds to a pass count, and the wrong count is the fixed number
* of checks less the passes, so a meas or a line that fails to evaluate
* counts as wrong. A failed meas leaves its vector untouched, so every result
* is preset first. A window past the end of the data is never measured,
* because ngspice then returns 0 without an error.
* Each meas sends its result line to /dev/null, so the figures at the end are
* the only name = value lines in the log. A failed meas still reports itself.
let half        = vdd_nominal/2
let tend        = time[length(time)-1]
let levels      = 33*15
let edges       = 4*14
let passed      = 0
let timed       = 0
let worst_fall  = 0
let worst_rise  = 0
let worst_delay = 0

* Lead-in, every output high
foreach out 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let sample = -1
  if lead le tend
    meas tran sample min v(wlb$out) from=0 to=$&lead > /dev/null
  end
  if sample gt half
    let passed = passed + 1
  end
end

* Cycle walk
let index = 0
foreach row 22 6 31 13 21 8 32 0 25 9 17 14 30 32
  let start    = lead + index*cycle
  let enable   = start + 50e-9
  let settled  = start + 65e-9
  let disable  = start + 150e-9
  let restored = start + 165e-9
  let finish   = start + cycle
  let inside   = finish le tend

  foreach out 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    if $out eq $row or $out eq 32
      let good   = 0
      let sample = -1
      if inside
        meas tran sample min v(wlb$out) from=$&start to=$&enable > /dev/null
      end
      if sample gt half
        let good = good + 1
      end
      let sample = 2*vdd_nominal
      if inside
        meas tran sample max v(wlb$out) from=$&settled to=$&disable > /dev/null
      end
      if sample lt half
        let good = good + 1
      end
      let sample = -1
      if inside
        meas tran sample min v(wlb$out) from=$&restored to=$&finish > /dev/null
      end
      if sample gt half
        let good = good + 1
      end
      if good eq 3
        let passed = passed + 1
      end
    else
      let sample = -1
      if inside
        meas tran sample min v(wlb$out) from=$&start to=$&finish > /dev/null
      end
      if sample gt half
        let passed = passed + 1
      end
    end
  end

* Selected line edges, worst kept
* Crossings are taken as absolute times and must fall in this cycle's own
* windows, so an edge from a later cycle is never measured by mistake. The
* levels are fractions of the block supply at each WLEN edge, because the
* square wave moves the word-line swing by about 5 %.
  let rail_on  = -1
  let rail_off = -1
  if inside
    meas tran rail_on  find v(vdd_blk) at=$&enable  > /dev/null
    meas tran rail_off find v(vdd_blk) at=$&disable > /dev/null
  end
  let upper_on   = 0.9*rail_on
  let middle_on  = 0.5*rail_on
  let lower_on   = 0.1*rail_on
  let upper_off  = 0.9*rail_off
  let middle_off = 0.5*rail_off
  let lower_off  = 0.1*rail_off

  let wlen_on   = -1
  let wlen_off  = -1
  let fall_high = -1
  let fall_half = -1
  let fall_low  = -1
  let rise_low  = -1
  let rise_half = -1
  let rise_high = -1
  if inside and rail_on gt 0 and rail_off gt 0
    meas tran wlen_on   when v(wlen)=$&half         rise=1 td=$&start > /dev/null
    meas tran wlen_off  when v(wlen)=$&half         fall=1 td=$&start > /dev/null
    meas tran fall_high when v(wlb$row)=$&upper_on   fall=1 td=$&start > /dev/null
    meas tran fall_half when v(wlb$row)=$&middle_on  fall=1 td=$&start > /dev/null
    meas tran fall_low  when v(wlb$row)=$&lower_on   fall=1 td=$&start > /dev/null
    meas tran rise_low  when v(wlb$row)=$&lower_off  rise=1 td=$&start > /dev/null
    meas tran rise_half when v(wlb$row)=$&middle_off rise=1 td=$&start > /dev/null
    meas tran rise_high when v(wlb$row)=$&upper_off  rise=1 td=$&start > /dev/null
  end
  if fall_high gt start and fall_low gt fall_high and fall_low lt settled
    let timed = timed + 1
    if fall_low - fall_high gt worst_fall
      let worst_fall = fall_low - fall_high
    end
  end
  if rise_low gt settled and rise_high gt rise_low and rise_high lt restored
    let timed = timed + 1
    if rise_high - rise_low gt worst_rise
      let worst_rise = rise_high - rise_low
    end
  end
  if wlen_on gt start and fall_half gt wlen_on and fall_half lt settled
    let timed = timed + 1
    if fall_half - wlen_on gt worst_delay
      let worst_delay = fall_half - wlen_on
    end
  end
  if wlen_off gt settled and rise_half gt wlen_off and rise_half lt restored
    let timed = timed + 1
    if rise_half - wlen_off gt worst_delay
      let worst_delay = rise_half - wlen_off
    end
  end
  let index = index + 1
end
let wrong = levels - passed + edges - timed

* Energy
* Both windows are two whole supply periods. The quiet one lies in the
* lead-in with WLEN low, and its energy is the static part that is taken off
* the energy of cycle 11, where all five address bits toggle. No leakage
* figure is printed, because the square wave's charge residue in a quiet
* window came out larger than the 0.4 nA of leakage at tt.
let quiet_start  = lead - cycle
let active_start = lead + 11*cycle
let active_end   = active_start + cycle
let power        = v(vdd_blk)*i(vsense)
let static       = -1
let active       = -1
if quiet_start ge 0 and active_end le tend
  meas tran static integ power     from=$&quiet_start  to=$&lead       > /dev/null
  meas tran active integ power     from=$&active_start to=$&active_end > /dev/null
end

* Figures
* An addressed line that never falls has no edges, and it already counts
* as wrong. The edge figures are then left out, so their rows fail for
* want of a value instead of the run stopping before wrong_outputs.
echo "wrong_outputs = $&wrong"
if timed ne edges
  echo "edges not measured: $&timed of $&edges word-line edges timed"
else
  let fall_ns  = worst_fall*1e9
  let rise_ns  = worst_rise*1e9
  let delay_ns = worst_delay*1e9
  echo "wlb_fall_ns = $&fall_ns"
  echo "wlb_rise_ns = $&rise_ns"
  echo "wlen_to_wlb_ns = $&delay_ns"
end

* The energy window lies in a fixed part of the run, so a missing one is a
* fault of the bench itself.
if static eq -1 or active le 0
  echo "wl_decoder stopped, energy window not measured"
  quit 1
end
let energy_fj = (active - static)*1e15
echo "energy_fj = $&energy_fj"

* Simulator counts
let counted_iterations = 0
let counted_points = 0
source benches/sim_counts.ngscript
source benches/sim_counts_total.ngscript
.endc

.end
