read_noise: weak-read noise margin, estimated from .noise
* ============================================================================
* read_noise.sp                Read noise margin of the weakest read
* ============================================================================

.include benches/sa_core.sp

* The margin is the weak cell's 5 nA, less the 2.4 nA held by the other terms
* of the weak-read error budget, divided by the rms input noise of a read in
* which the weak cell carries exactly 5 nA.
.param iweak=5n ibudget=2.4n
.param hold_vl={vdd-0.1} hold_vr={vdd-0.1} rhold=1m
.param fnoise_lo=1n fnoise_hi=1g fnoise_points=20

.csparam iweak={iweak}
.csparam ibudget={ibudget}
.csparam fnoise_lo={fnoise_lo}
.csparam fnoise_hi={fnoise_hi}
.csparam fnoise_points={fnoise_points}
.csparam vhalf={vdd/2}

* KLU gives wrong .noise results
.options sparse

* ----------------------------------------------------------------------------
* Race hold
* ----------------------------------------------------------------------------
* 1 GH inductors from bench sources hold VL and VR in the operating points
* and are open in the noise band. They are noiseless, and the load on the
* race nodes drops out of the input-referred density. In the transient the
* series resistors open the holds. Alone the inductors stalled the
* transient at the supply edges.
vholdl  holdl   0       {hold_vl}
vholdr  holdr   0       {hold_vr}
rholdl  holdl   seriesl {rhold} noisy=0
rholdr  holdr   seriesr {rhold} noisy=0
lholdl  seriesl xsa.vl  1g
lholdr  seriesr xsa.vr  1g

* noise input, a test current into BL
iin     0       bl      dc 0 ac 1

* ----------------------------------------------------------------------------
* Resistor noise check
* ----------------------------------------------------------------------------
xrcheck rcheck  0       0    rppd w=0.5u l=5u
ircheck 0       rcheck  dc 0 ac 1
btemp   tcelsius 0      v=temper

.save v(clk) v(vdd) v(bl) v(xcell.g) v(wlen) v(xsa.en) v(xsa.vl) v(xsa.vr)

.control
echo "read_noise: the margin is an estimate from .noise in the race, since ngspice has no periodic noise analysis"

* Simulator counts, added up before every reset
let counted_iterations = 0
let counted_points = 0

* ----------------------------------------------------------------------------
* Weak cell at 5 nA
* ----------------------------------------------------------------------------
* The spot is rated at 0.6 V and the read bias is higher, so its rating is
* scaled until it carries 5 nA in the race state. The line moves with the
* current, hence the loop.
let i600 = iweak
let icell = 0
let pass = 0
while pass lt 8
  source benches/sim_counts.ngscript
  alterparam spot_bl = $&i600
  reset
  alter @vclk[pulse] = [ 0 0 0 0.5n 0.5n 2.2u 10u ]
  op
  set opplot = $curplot
  * An if on a missing vector only warns and skips its block, so the
  * vector is looked up by a let first, which leaves the flag at 0.
  let en_found = 0
  let en_found = length(v(xsa.en))
  if en_found eq 0
    echo "error: no vector v(xsa.en) at the race-state operating point"
    quit 1
  end
  if v(xsa.en) ge vhalf
    echo "error: the race state has tripped the detector"
    quit 1
  end
  let vox = v(xcell.g) - v(bl)
  setplot const
  let vox = {$opplot}.vox
  let icell = i600 * (exp((vox - 0.6) / 0.15) - exp(-4))
  if abs(icell / iweak - 1) lt 0.005
    break
  end
  let i600 = i600 * iweak / icell
  let pass = pass + 1
end
let weak_na = icell * 1e9
if abs(icell / iweak - 1) ge 0.005
  echo "error: the weak cell did not settle at 5 nA ($&weak_na nA)"
  quit 1
end

* ----------------------------------------------------------------------------
* Race
* ----------------------------------------------------------------------------
source benches/sim_counts.ngscript
alterparam spot_bl = $&i600
alterparam rhold = 1e15
reset
tran 5n 2.4u
set tranplot = $curplot
let tclk = -1
let ten = -1
meas tran tclk when v(clk)=$&vhalf fall=1
meas tran ten when v(xsa.en)=$&vhalf rise=1
if tclk lt 0
  echo "error: CLK did not fall"
  quit 1
end
if ten lt 0
  echo "error: the race did not end inside the sense phase"
  quit 1
end
let race_time = ten - tclk
let tmid = tclk + race_time / 2

let vl_mid = -1
let vr_mid = -1
let vdd_mid = -1
let vl_end = -1
let vr_end = -1
meas tran vl_mid find v(xsa.vl) at=$&tmid
meas tran vr_mid find v(xsa.vr) at=$&tmid
meas tran vdd_mid find v(vdd) at=$&tmid
meas tran vl_end find v(xsa.vl) at=$&ten
meas tran vr_end find v(xsa.vr) at=$&ten
if vl_end ge vr_end
  echo "error: the weak cell on BL did not lead the race"
  quit 1
end
if vl_mid ge vdd_mid
  echo "error: VL had not left VDD at mid-race"
  quit 1
end

setplot const
let race_time = {$tranplot}.race_time
let vl_mid = {$tranplot}.vl_mid
let vr_mid = {$tranplot}.vr_mid
let drop_l = {$tranplot}.vdd_mid - vl_mid
let drop_r = {$tranplot}.vdd_mid - vr_mid

* ----------------------------------------------------------------------------
* Noise at mid-race
* ----------------------------------------------------------------------------
source benches/sim_counts.ngscript
alterparam spot_bl = $&i600
alterparam rhold = 1m
alterparam hold_vl = $&vl_mid
alterparam hold_vr = $&vr_mid
reset
save all
alter @vclk[pulse] = [ 0 0 0 0.5n 0.5n 2.2u 10u ]
op
set opplot = $curplot
if abs(v(xsa.vl) - vl_mid) gt 1m
  echo "error: VL is not held at its mid-race level"
  quit 1
end
if v(xsa.en) ge vhalf
  echo "error: the race state has tripped the detector"
  quit 1
end
if v(wlen) lt vhalf
  echo "error: the word line and mirrors are off in the race state"
  quit 1
end
let tkelvin = v(tcelsius) + 273.15
setplot const
let tkelvin = {$opplot}.tkelvin

ac dec $&fnoise_points $&fnoise_lo $&fnoise_hi
set acplot = $curplot
let line = mag(v(bl))

noise v(xsa.vl, xsa.vr) iin dec $&fnoise_points $&fnoise_lo $&fnoise_hi
setplot previous
set noiseplot = $curplot

* ----------------------------------------------------------------------------
* Window over the race
* ----------------------------------------------------------------------------
* The race integrates the mirror current over race_time, a sinc^2 window of
* noise bandwidth 1/(2 race_time), so each input density is weighted by the
* line's own response. Past the first null the window is replaced by its
* mean, which the log grid can follow. Flicker counts down to 1 nHz (about 30
* years), because the trim code is found once and kept.
setplot const
let freq = {$noiseplot}.frequency
let density = {$noiseplot}.inoise_spectrum
let line = {$acplot}.line
let points = length(freq)
if length(line) ne points
  echo "error: the ac and noise grids differ"
  quit 1
end
let line = line / line[0]
let x = pi * freq * race_time
let window = (x le pi) * (sin(x) / x)^2 + (x gt pi) * 0.5 / (x * x)
let last = points - 1
let before = points - 2
let step = freq[1,$&last] - freq[0,$&before]

let weight = window * line * line
let band = 0.5 * mean((weight[1,$&last] + weight[0,$&before]) * step) * length(step)
let power = density * density * weight
let variance = 0.5 * mean((power[1,$&last] + power[0,$&before]) * step) * length(step)

* grid check, the bare window must integrate to 1/(2 race_time)
let bare = 0.5 * mean((window[1,$&last] + window[0,$&before]) * step) * length(step)
let bare_error = abs(bare * 2 * race_time - 1)
if bare_error gt 0.03
  echo "error: the frequency grid does not resolve the race window"
  quit 1
end

* The two IB sources alone give at least 2q x 8 nA over the band. A model
* that dropped its channel noise would fall below it.
let floor = 2 * 1.602e-19 * 8n * band
if variance lt floor
  echo "error: the noise is below the shot noise of IB, so a device is silent"
  quit 1
end

* ----------------------------------------------------------------------------
* Resistor noise check
* ----------------------------------------------------------------------------
* a lone rppd against 4kT/R, at 1 MHz where it carries no current
noise v(rcheck) ircheck dec 1 1meg 1meg
set checkplot = $curplot
let rcheck = onoise_spectrum / inoise_spectrum
let resistor_ratio = onoise_spectrum * inoise_spectrum / (4 * 1.380649e-23 * tkelvin)
setplot const
let rcheck = {$checkplot}.rcheck
let resistor_ratio = {$checkplot}.resistor_ratio
if resistor_ratio lt 0.5
  echo "error: the kit poly resistor is silent in .noise"
  quit 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
setplot const
let sigma = sqrt(variance)
let noise_rms_na = sigma * 1e9
let noise_6sigma_na = 6 * sigma * 1e9
let margin_sigma = (iweak - ibudget) / sigma
let race_ns = race_time * 1e9
let band_khz = band * 1e-3
let vl_drop_mv = drop_l * 1e3
let vr_drop_mv = drop_r * 1e3
let rcheck_kohm = rcheck * 1e-3
echo "weak_cell_na = $&weak_na"
echo "race_ns = $&race_ns"
echo "vl_mid_drop_mv = $&vl_drop_mv"
echo "vr_mid_drop_mv = $&vr_drop_mv"
echo "noise_band_khz = $&band_khz"
echo "noise_rms_na = $&noise_rms_na"
echo "noise_6sigma_na = $&noise_6sigma_na"
echo "margin_sigma = $&margin_sigma"
echo "rppd_kohm = $&rcheck_kohm"
echo "rppd_noise_ratio = $&resistor_ratio"

* Simulator counts
source benches/sim_counts.ngscript
source benches/sim_counts_total.ngscript
.endc
.end
