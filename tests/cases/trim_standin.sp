* ============================================================================
* trim_standin.sp              Behavioural stand-in for sa_core
* ============================================================================
* Test input only, so B-sources and ideal elements are used freely. It has
* the sources, nodes and parameters of sa_core that trim_transfer uses.

* ----------------------------------------------------------------------------
* Stand-in settings
* ----------------------------------------------------------------------------
* Every code step is lsb, except the steps into small_code and large_code,
* which are small_step and large_step. A code of 99 is never reached.
.param tfall=100n
.param lsb=0.5n ioff=0.7n
.param small_code=99 small_step=0.5n
.param large_code=99 large_step=0.5n

* VR - VL grows linearly from the CLK edge, and at a quarter of race_time
* it is gain_mv_na times the net input current. A test_sign of -1 reverses
* the test current.
.param gain_mv_na=3
.param race_time=800n
.param test_sign=1

* A race_never of 1 stops every race. The race runs ten times faster at
* fast_code, and whenever the test current exceeds fast_test.
.param race_never=0
.param fast_code=99
.param fast_test=1

* ----------------------------------------------------------------------------
* Sources that the bench alters
* ----------------------------------------------------------------------------
vclk   clks   0      pulse({vdd} 0 {tfall} 0.5n 0.5n 2.2u 10u)
rclk   clks   clk    1k
cclk   clk    0      10f

vtb0   t0     0      0
vtb1   t1     0      0
vtb2   t2     0      0
vtb3   t3     0      0

* each half of the test current across 1 Mohm
itbl   0      bl     0
rbl    bl     0      1meg
itblb  blb    0      0
rblb   blb    0      1meg

xsa    clk    t0     t1     t2     t3     bl     blb    done   standin_sa
cdone  done   0      5f

.subckt standin_sa CLK T0 T1 T2 T3 BL BLB DONE

* ----------------------------------------------------------------------------
* Net input current, in nA as volts
* ----------------------------------------------------------------------------
bcode  code   0      v = (v(T0) > 0.5*vdd) + 2*(v(T1) > 0.5*vdd)
+                      + 4*(v(T2) > 0.5*vdd) - 8*(v(T3) > 0.5*vdd)
btest  itest  0      v = 1e9 * test_sign * (v(BL) - v(BLB)) / 1e6
bnet   inet   0      v = v(itest) + 1e9 * (ioff + lsb*v(code)
+                      + (v(code) > small_code - 0.5) * (small_step - lsb)
+                      + (v(code) > large_code - 0.5) * (large_step - lsb))

* ----------------------------------------------------------------------------
* Race
* ----------------------------------------------------------------------------
* a ramp of 1 V over the race time while CLK is low
bfast  fast   0      v = 1 + 9 * ((abs(v(code) - fast_code) < 0.5)
+                      + (abs(v(itest)) > 1e9 * fast_test) > 0)
brace  0      race   i = (v(CLK) < 0.5*vdd) * (1 - race_never) * v(fast)
+                      * 1e-12 / race_time - (v(CLK) > 0.5*vdd) * v(race) * 1e-3
crace  race   0      1p
rrace  race   0      1e12

bvl    vl     0      v = 0.5*vdd - 2e-3 * gain_mv_na * v(inet) * v(race)
bvr    vr     0      v = 0.5*vdd + 2e-3 * gain_mv_na * v(inet) * v(race)

bdone  donei  0      v = vdd * (v(race) > 1)
rdone  donei  DONE   1k

.ends standin_sa
