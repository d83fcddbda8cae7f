* ============================================================================
* sa_standin.sp                Behavioural stand-in for the sense-amp bench
* ============================================================================
* Test input only, so B-sources and ideal elements are used freely. The
* amplifier is a regenerative node X that integrates the net input current
* after CLK falls and raises DONE once |V(X)| passes 0.3 V.

* ----------------------------------------------------------------------------
* Stand-in settings
* ----------------------------------------------------------------------------
* sa_ioff is the input offset at 27 C and 1.2 V as a current that pushes the
* reading towards 1, so the toggle point of the test current at code 0 is
* -sa_ioff. It is kept off the 0.05 nA grid of the searches, because a read
* exactly at the toggle never decides.
.param sa_ioff=1.33n
.param sa_ioff_tc=0.02n
.param sa_ioff_vc=3n
.param sa_lsb=0.5n

* sa_stuck=1 stops the regeneration, so DONE never rises.
.param sa_stuck=0

* sa_sigma=1 adds a seeded mismatch draw of 0.3 nA sigma to the offset.
.param sa_draw='agauss(0, 0.3n, 1)'
.param sa_sigma=0

* ----------------------------------------------------------------------------
* Sources that the trim search alters
* ----------------------------------------------------------------------------
vsup  vdd  0 'vdd'
vclk  clki 0 pulse('vdd' 0 100n 0.5n 0.5n 10u 20u)
rclk  clki clk 1k
cclk  clk  0 10f

vtb0  t0   0 0
vtb1  t1   0 0
vtb2  t2   0 0
vtb3  t3   0 0

* each half of the test current across 1 ohm, so v(bl) - v(blb) is itest
itbl  0    bl  0
rbl   bl   0   1
itblb blb  0   0
rblb  blb  0   1

* spots at 0.9 V into 0 V sources, scaled by a 1 nA reference spot
.model puf_spot_model puf_spot
vgs    gs   0    0.9
nspbl  gs   sbl  puf_spot_model i600=0
vsbl   sbl  0    0
nspblb gs   sblb puf_spot_model i600=0
vsblb  sblb 0    0
nref   gs   sref puf_spot_model i600=1n
vsref  sref 0    0

* ----------------------------------------------------------------------------
* Net input current
* ----------------------------------------------------------------------------
* The offset drifts with temperature and supply so that a trim done at the
* wrong temperature or supply gives a different code.
bcode code 0 v = '(v(t0) + 2*v(t1) + 4*v(t2) - 8*v(t3))/v(vdd)'
bin iin 0 v = '1e9*(v(bl) - v(blb) + sa_lsb*v(code) + sa_sigma*sa_draw)
+ + 1e9*1n*(i(vsbl) - i(vsblb))/i(vsref)
+ + 1e9*(sa_ioff + sa_ioff_tc*(temper - 27) + sa_ioff_vc*(v(vdd) - 1.2))'

* ----------------------------------------------------------------------------
* Regenerative decision node
* ----------------------------------------------------------------------------
* The time constant is 50 ns and 1 nA gives 1 mV of initial imbalance. While
* CLK is high the node is held at zero.
cx x 0 1p
bx 0 x i = 'v(clk) > v(vdd)/2 ? -v(x)/1k :
+ (1 - sa_stuck)*((2*tanh(v(x)) - v(x))/50k + 20e-9*v(iin))'

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
bdone donei 0 v = 'v(vdd)*(0.5 + 0.5*tanh((abs(v(x)) - 0.3)/0.02))'
rdone donei done 1k
cdone done  0    10f
bdout douti 0 v = 'v(vdd)*(0.5 + 0.5*tanh(v(x)/0.02))'
rdout douti dout 1k
cdout dout  0    10f
