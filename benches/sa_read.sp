sa_read: short sense-amplifier bench, race and weak reads over the supply phase
* ============================================================================
* sa_read.sp                   Race, weak reads and line settling
* ============================================================================

.include benches/sa_core.sp

.csparam vddc={vdd}
.csparam vhalf={vdd/2}

* small step into BL for the line time constant, off in the reads
istepbl 0      bl     pulse(0 0 1.5u 1n 1n 10u 20u)

* ----------------------------------------------------------------------------
* Second cell
* ----------------------------------------------------------------------------
* The weak reads alternate between the dummy with a spot on BL and this cell
* with a spot on BLB, so each weak read follows one of the opposite value.
* It adds one cell's oxides to the 27 fF of line load.
vsel2  sel2s  0      0
rsel2  sel2s  sel2   1k
xw2pl  w2p    0      vdd    vdd  sg13_lv_pmos w=0.15u l=4u
xw2p1  wlb2   wlen   w2p    vdd  sg13_lv_pmos w=0.30u l=0.13u
xw2p2  wlb2   sel2   w2p    vdd  sg13_lv_pmos w=0.30u l=0.13u
xw2n1  wlb2   wlen   w2m    0    sg13_lv_nmos w=0.30u l=0.13u
xw2n2  w2m    sel2   0      0    sg13_lv_nmos w=0.30u l=0.13u
xww2   wlb2   0      cparasitic c=5f

xcell2 vdd    0      wlb2   bl   blb  puf_bitcell
nspb2  xcell2.g blb  puf_spot_model i600=0

.save v(bl) v(blb) v(clk) v(done) v(dout) v(xsa.q) v(xsa.qb) v(wlbd) v(wlb2)
.save v(xcell.g) v(xcell2.g) v(iref)

.control
* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* The balanced race reads the dummy at code 0 with no spot eight times at a
* period of 2.5125 us, so each CLK fall lands 12.5 ns later on the 100 ns
* square wave. The weak transient starts with one BLB read and then
* alternates BL and BLB reads at 2.50625 us, so each side steps 12.5 ns a
* read as well.
let periodrace = 2.5125u
let periodweak = 2.50625u
let fallrace   = 100n
let fallweak   = 93.75n
let nrace      = 8
let nweak      = 17
let spotweak   = 5n
let stepcap    = 5n
let sqperiod   = 100n
let vhigh      = 0.9 * vddc
let vlow       = 0.1 * vddc

let t0worst      = -1
let t0phase      = -1
let weakbl       = -1
let weakblphase  = -1
let weakblb      = -1
let weakblbphase = -1
let afterworst   = 1
let afterphase   = -1
let racecount    = 0
let weakcount    = 0
let aftercount   = 0
let crosscount   = 0
let crossings    = 0
let oxworst      = -10
let oxmissing    = 0

let pass = 0
while pass lt 2
  * --------------------------------------------------------------------------
  * Transients
  * --------------------------------------------------------------------------
  if pass eq 0
    let first  = fallrace
    let period = periodrace
    let nread  = nrace
  else
    let first  = fallweak
    let period = periodweak
    let nread  = nweak
  end
  let tstop = first + nread * period - 5n
  alter @vclk[pulse] = [ $&vddc 0 $&first 0.5n 0.5n 2.2u $&period ]

  if pass eq 1
    * selects change 280 ns before each CLK fall, 25 ns after CLK rises
    let tsel  = first + period - 280n
    let pwsel = period - 1n
    let psel  = 2 * period
    let vneg  = -1 * vddc
    alter @vdsel[pulse] = [ $&vneg 0 $&tsel 0.5n 0.5n $&pwsel $&psel ]
    alter @vsel2[pulse] = [ $&vddc 0 $&tsel 0.5n 0.5n $&pwsel $&psel ]
    alter @nspbl[i600] = $&spotweak
    alter @nspb2[i600] = $&spotweak
  end
  tran $&stepcap $&tstop 0 $&stepcap

  if pass eq 0
    let vbl = -10
    let vblb = -10
    meas tran vbl find v(bl) at=80n
    meas tran vblb find v(blb) at=80n
    if vbl lt -5 or vblb lt -5
      echo "rest voltage not measured"
    else
      echo "bl_rest_v = $&vbl"
      echo "blb_rest_v = $&vblb"
    end

    * ------------------------------------------------------------------------
    * VBN after the first read
    * ------------------------------------------------------------------------
    * VBN (iref here) carries the square wave as a ripple centred on its DC
    * level, so it is averaged over one supply period ending 1 ns before the
    * second CLK fall. A single sample differs by the ripple's amplitude
    * depending on the half of the wave it falls in.
    let vbnop = -10
    let vbnread = -10
    let tvbnto = first + period - 1n
    let tvbnfrom = tvbnto - sqperiod
    meas tran vbnop find v(iref) at=0
    meas tran vbnread avg v(iref) from=$&tvbnfrom to=$&tvbnto
    if vbnop lt -5 or vbnread lt -5
      echo "VBN move not measured"
    else
      let vbnmove = abs(vbnread - vbnop) * 1e3
      echo "vbn_move_mv = $&vbnmove"
    end
  end

  * --------------------------------------------------------------------------
  * Unbroken oxides
  * --------------------------------------------------------------------------
  * In the race neither cell has a spot. In the weak reads the dummy's spot
  * is on BL and the second cell's on BLB.
  * A failed let keeps the preset, so a missing gate node leaves no figure.
  if pass eq 0
    let oxides = vector(4) * 0 - 1e3
    let oxides[0] = vecmax(v(xcell.g) - v(bl))
    let oxides[1] = vecmax(v(xcell.g) - v(blb))
    let oxides[2] = vecmax(v(xcell2.g) - v(bl))
    let oxides[3] = vecmax(v(xcell2.g) - v(blb))
  else
    let oxides = vector(2) * 0 - 1e3
    let oxides[0] = vecmax(v(xcell.g) - v(blb))
    let oxides[1] = vecmax(v(xcell2.g) - v(bl))
  end
  if vecmin(oxides) lt -5
    let oxmissing = 1
  else
    if vecmax(oxides) gt oxworst
      let oxworst = vecmax(oxides)
    end
  end

  let tm   = time
  let npt  = length(tm)
  let tnext = tm[1,npt-1]
  let above = v(dout) gt vhalf
  let flips = abs(above[1,npt-1] - above[0,npt-2])

  let k = 0
  if pass eq 1
    let k = 1
  end
  while k lt nread
    * ------------------------------------------------------------------------
    * Edges of one read
    * ------------------------------------------------------------------------
    * kind 0 is the balanced race, 1 the BL read and 2 the BLB read
    let kind = 0
    if pass eq 1
      let kind = 2 - (k - 2 * floor(k / 2))
    end
    let tnominal = first + k * period
    let phase = (tnominal - sqperiod * floor(tnominal / sqperiod + 1e-6)) * 1e9
    let tend = tnominal + period
    if k eq nread - 1
      let tend = tstop
    end
    let tfrom = tnominal - 20n
    let good = 1

    let tck = -1
    let tcr = -1
    let tdn = -1
    meas tran tck when v(clk)=$&vhalf fall=1 td=$&tfrom
    if tck lt tfrom or tck gt tnominal + 20n
      let good = 0
      let tck = tnominal
    end
    meas tran tcr when v(clk)=$&vhalf rise=1 td=$&tck
    if tcr lt tck or tcr gt tend
      let good = 0
    end
    meas tran tdn when v(done)=$&vhalf rise=1 td=$&tck
    if tdn lt tck or tdn gt tcr
      echo "read at $&tck s raised no DONE in its sense phase"
      let good = 0
    end

    * ------------------------------------------------------------------------
    * Race time and weak read time
    * ------------------------------------------------------------------------
    let dbefore = -10
    meas tran dbefore find v(dout) at=$&tck
    if good eq 1 and kind eq 0
      let t0 = (tdn - tck) * 1e9
      let racecount = racecount + 1
      echo "race at phase $&phase ns: $&t0 ns"
      if t0 gt t0worst
        let t0worst = t0
        let t0phase = phase
      end
    end
    if good eq 1 and kind gt 0
      * a weak read counts only when DOUT starts at the opposite value
      let twl = -1
      let tdo = -1
      if kind eq 1
        meas tran twl when v(wlbd)=$&vhalf fall=1 td=$&tck
        meas tran tdo when v(dout)=$&vhalf rise=1 td=$&tck
        let opposite = dbefore lt vlow and dbefore gt -5
      else
        meas tran twl when v(wlb2)=$&vhalf fall=1 td=$&tck
        meas tran tdo when v(dout)=$&vhalf fall=1 td=$&tck
        let opposite = dbefore gt vhigh
      end
      if opposite eq 0 or twl lt tck or tdo lt twl or tdo gt tcr
        echo "weak read at $&tck s has no DOUT edge after its word line"
      else
        let tweak = (tdo - twl) * 1e9
        let weakcount = weakcount + 1
        echo "weak read of side $&kind at phase $&phase ns: $&tweak ns"
        if kind eq 1 and tweak gt weakbl
          let weakbl = tweak
          let weakblphase = phase
        end
        if kind eq 2 and tweak gt weakblb
          let weakblb = tweak
          let weakblbphase = phase
        end
      end
    end

    * ------------------------------------------------------------------------
    * DOUT settled, and DONE after it
    * ------------------------------------------------------------------------
    * DOUT has settled once it, q and qb all stay within 10 % of their final
    * rails until CLK rises. The settling time is the sample after the last
    * one outside, so it is never early.
    if good eq 1
      let dend = -10
      let qend = -10
      let qbend = -10
      meas tran dend find v(dout) at=$&tcr
      meas tran qend find v(xsa.q) at=$&tcr
      meas tran qbend find v(xsa.qb) at=$&tcr
      let dhigh = dend gt vhalf
      let qhigh = qend gt vhalf
      let qbhigh = qbend gt vhalf
      if dend lt -5 or qend lt -5 or qbend lt -5 or dhigh ne qhigh or qbhigh eq qhigh
        echo "read at $&tck s ends with DOUT, q and qb not at opposite rails"
      else
        let outside = (v(dout) lt vhigh) * dhigh + (v(dout) gt vlow) * (1 - dhigh)
        let outside = outside + (v(xsa.q) lt vhigh) * qhigh + (v(xsa.q) gt vlow) * (1 - qhigh)
        let outside = outside + (v(xsa.qb) lt vhigh) * qbhigh + (v(xsa.qb) gt vlow) * (1 - qbhigh)
        let outside = (outside gt 0) * (tm ge tck) * (tm le tcr)
        let tsettle = vecmax(tnext * outside[0,npt-2])
        if tsettle lt tck
          let tsettle = tck
        end
        let after = (tdn - tsettle) * 1e9
        let aftercount = aftercount + 1
        if after lt afterworst or aftercount eq 1
          let afterworst = after
          let afterphase = phase
        end
      end
    end

    * ------------------------------------------------------------------------
    * DOUT crossings
    * ------------------------------------------------------------------------
    let inread = (tnext ge tck) * (tnext lt tend)
    let count = floor(mean(flips * inread) * length(flips) + 0.5)
    if kind gt 0 and count lt 1
      echo "weak read at $&tck s did not move DOUT"
    else
      if good eq 1
        let crosscount = crosscount + 1
      end
    end
    if count gt 1
      echo "read at $&tck s crossed VDD/2 $&count times"
      let crossings = crossings + count - 1
    end

    let k = k + 1
  end
  let pass = pass + 1
end

* ----------------------------------------------------------------------------
* Worst phases
* ----------------------------------------------------------------------------
* A figure with any of its reads unmeasured is left out, so its row fails.
let nall = nrace + nweak - 1
if racecount eq nrace
  echo "t0_ns = $&t0worst"
  echo "t0_phase_ns = $&t0phase"
else
  echo "race time not measured in every read"
end
if weakcount eq nweak - 1
  let weakworst = weakbl
  let weakphase = weakblphase
  if weakblb gt weakbl
    let weakworst = weakblb
    let weakphase = weakblbphase
  end
  echo "weak_read_time_bl_ns = $&weakbl"
  echo "weak_read_bl_phase_ns = $&weakblphase"
  echo "weak_read_time_blb_ns = $&weakblb"
  echo "weak_read_blb_phase_ns = $&weakblbphase"
  echo "weak_read_time_ns = $&weakworst"
  echo "weak_read_phase_ns = $&weakphase"
else
  echo "weak read time not measured in every weak read"
end
if aftercount eq nall
  echo "done_after_dout_ns = $&afterworst"
  echo "done_after_dout_phase_ns = $&afterphase"
else
  echo "DONE after DOUT not measured in every read"
end
if crosscount eq nall
  echo "dout_crossings = $&crossings"
else
  echo "DOUT crossings not counted in every read"
end

* The bound on an unbroken oxide is the top of the supply square wave.
if oxworst gt -5 and oxmissing eq 0
  let headroom = vddc + 0.03 - oxworst
  echo "intact_oxide_max_v = $&oxworst"
  echo "oxide_headroom_v = $&headroom"
else
  echo "intact oxide bias not measured"
end

* ----------------------------------------------------------------------------
* Line time constant at IB
* ----------------------------------------------------------------------------
* a 0.5 nA step into BL with CLK held high. The line carries the square
* wave's ripple, so every level is a 100 ns average, one supply period.
alter @vclk[pulse] = [ $&vddc 0 20u 0.5n 0.5n 2.2u 30u ]
alter @vdsel[pulse] = [ 0 0 0 0.5n 0.5n 1u 2u ]
alter @vsel2[pulse] = [ 0 0 0 0.5n 0.5n 1u 2u ]
alter @nspbl[i600] = 0
alter @nspb2[i600] = 0
alter @istepbl[pulse] = [ 0 0.5n 1.5u 1n 1n 10u 20u ]
tran 5n 6.5u
let vstart = -10
let vend = -10
meas tran vstart avg v(bl) from=1.4u to=1.5u
meas tran vend avg v(bl) from=6.3u to=6.4u
let v63 = vstart + 0.632 * (vend - vstart)
let window = 0
let tau = -1
while window lt 200
  let wfrom = 1.45u + window * 10n
  let wto = wfrom + 100n
  let vwin = -10
  meas tran vwin avg v(bl) from=$&wfrom to=$&wto
  if vwin ge v63
    let tau = (wfrom + 50n - 1.5u) * 1e9
    break
  end
  let window = window + 1
end
if tau lt 0 or vstart lt -5 or vend le vstart
  echo "line time constant not measured: the line did not reach 63 % of its step"
else
  let dvmv = (vend - vstart) * 1e3
  echo "line_step_mv = $&dvmv"
  echo "line_tau_ns = $&tau"
end

* Simulator counts, for sa_read.tcl
rusage totiter accept
.endc
.end
