* ============================================================================
* power_up_standin.sp          Behavioural stand-in for the column at power-up
* ============================================================================
* Test input only, so B-sources and ideal elements are used freely. It has
* the ports and the probed inner nodes of wisbit_column and gives answers
* that the power_up measurements must reproduce.

* ----------------------------------------------------------------------------
* Stand-in settings
* ----------------------------------------------------------------------------
* Every read decides dly after CLK falls. Read nodone never raises DONE, and
* done_never stops every decision. flip_bl and flip_blb invert the reads of
* the BL and the BLB cell. Each level is its rest value plus a step that
* holds until 50 ns after the first read off the dummy starts, and every
* level carries a square ripple that a 100 ns average removes.
.param dly=800n
.param nodone=-1 done_never=0
.param flip_bl=0 flip_blb=0
.param vbl=0.2 vblb=0.25 vvbp=0.9 vvbn=0.5
.param step_bl=3m step_blb=-1.5m step_vbp=2m step_vbn=-0.5m
.param ripple=5m

.subckt standin_cell VSS
vg     g      VSS    0.9
.ends standin_cell

.subckt standin_pair VSS
xc1    VSS    standin_cell
xc2    VSS    standin_cell
.ends standin_pair

.subckt wisbit_column VDD VPUF VSS IREF CLK A0 A1 A2 A3 A4 DSEL T0 T1 T2 T3
+ DOUT DONE

* Every decision follows the circuit's state and never the simulator's
* time, because a segmented run restarts the time in each segment.
bclk   low    VSS    v = v(CLK) < 0.5*v(VDD)
bdum   dum    VSS    v = v(DSEL) > 0.5*v(VDD)

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* The ripple is the supply's square wave clipped at 20 mV each way and
* scaled to ripple peak to peak. It is flat between the supply's edges, so
* a handed-over segment starts on it exactly. The step timer counts 1 V a microsecond while CLK is low
* with the dummy deselected, and never clears.
bsq    sq     VSS    v = {ripple/2} * max(-1, min(1, (v(VDD) - {vdd}) / 20m))
bsteps VSS    steps  i = v(low) * (1 - v(dum)) * 1e-6
csteps steps  VSS    1p
rsteps steps  VSS    1e12
bearly early  VSS    v = v(steps) < 0.05
bbl    bl     VSS    v = {vbl} + {step_bl} * v(early) + v(sq)
bblb   blb    VSS    v = {vblb} + {step_blb} * v(early) + v(sq)
bvbp   vbp    VSS    v = {vvbp} + {step_vbp} * v(early) + v(sq)
bvbn   IREF   VSS    v = {vvbn} + {step_vbn} * v(early) + v(sq)
xpair  VSS    standin_pair

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------
* The timer counts 1 V a microsecond from the CLK fall and is cleared while
* CLK is high. The read counter holds the read number plus one from each
* CLK fall: next settles to count plus one while CLK is high, and count
* settles to next while CLK is low.
btimer VSS    timer  i = v(low) > 0.5 ? 1e-6 : -1e-3*v(timer)
ctimer timer  VSS    1p
rtimer timer  VSS    1e12
bnext  VSS    next   i = (1 - v(low)) * (v(count) + 1 - v(next)) * 1e-3
cnext  next   VSS    1p
rnext  next   VSS    1e12
bcount VSS    count  i = v(low) * (v(next) - v(count)) * 1e-3
ccount count  VSS    1p
rcount count  VSS    1e12
bdec   dec    VSS    v = v(timer) > {dly*1e6}
bgate  gate   VSS    v = v(dec) * (1 - {done_never})
+                      * (abs(v(count) - 1 - {nodone}) > 0.5)

* BL cell on A0 reads 1, BLB cell on A1 reads 0, the dummy reads 0
bbit   bit    VSS    v = v(A0) > 0.5*v(VDD) ? 1 - {flip_bl} :
+                      (v(A1) > 0.5*v(VDD) ? {flip_blb} : 0)
bout   VSS    douti  i = (v(gate) > 0.5) * (v(VDD) * v(bit) - v(douti)) * 1e-3
cout   douti  VSS    10f
rhold  douti  VSS    1e12
bdone  donei  VSS    v = v(VDD) * (v(gate) > 0.5)
rout   douti  DOUT   1k
rdone  donei  DONE   1k

rdd    VDD    VSS    1meg
rpuf   VPUF   VSS    1meg

.ends wisbit_column
