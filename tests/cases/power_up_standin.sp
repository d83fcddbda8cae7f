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
* holds until 50 ns after the first weak read starts, and every level
* carries a 10 MHz square ripple that a 100 ns average removes.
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

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
vsq    sq     VSS    pulse({-ripple/2} {ripple/2} 0 0.1n 0.1n 49.9n 100n)
bstep  early  VSS    v = time < {4*tcyc + thigh + 50n} ? 1 : 0
bbl    bl     VSS    v = {vbl} + {step_bl} * v(early) + v(sq)
bblb   blb    VSS    v = {vblb} + {step_blb} * v(early) + v(sq)
bvbp   vbp    VSS    v = {vvbp} + {step_vbp} * v(early) + v(sq)
bvbn   IREF   VSS    v = {vvbn} + {step_vbn} * v(early) + v(sq)
xpair  VSS    standin_pair

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------
vdec   dec    VSS    pulse(0 1 {thigh+dly} 0.1n 0.1n {tcyc-thigh-dly-1n} {tcyc})
bread  read   VSS    v = floor(time / {tcyc})
bgate  gate   VSS    v = v(dec) * (1 - {done_never})
+                      * (abs(v(read) - {nodone}) > 0.5)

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
