* ============================================================================
* sa_read_standin.sp           Behavioural stand-in for the short bench blocks
* ============================================================================
* Test input only, so B-sources and ideal elements are used freely. It has
* the ports of the four blocks of the short sense-amplifier bench and gives
* a known race time, weak read time, DOUT and DONE delay and line time
* constant.

* ----------------------------------------------------------------------------
* Stand-in settings
* ----------------------------------------------------------------------------
* Each line is 10 Mohm in parallel with the bench's 27 fF and line_cap, so
* its time constant is 10 Mohm times their sum. A race lasts race_time, and
* runs at the weak_time pace once the lines differ by more than 5 mV.
* race_never stops every decision. A race whose CLK fell between slow_from
* and slow_to (in us) takes slow_scale times as long. DOUT follows the
* decision after dout_delay and DONE after done_delay, or after 0.415 times
* done_delay in the slow window when fast_done is set. dout_pulse adds a
* pulse on DOUT after each decision, and dout_stuck holds DOUT low.
* gate_hold, when above zero, holds every cell's gate node there.
* vbn_step (in nA) is drawn from IREF from 1 us on, which lowers it by 10 mV
* a nA.
.param line_cap=23f
.param race_time=800n weak_time=300n
.param race_never=0
.param slow_from=0 slow_to=0 slow_scale=1.25
.param dout_delay=0.2n done_delay=1.2n
.param dout_pulse=0 dout_stuck=0 fast_done=0
.param gate_hold=0
.param vbn_step=0

* A selected cell holds its gate 0.9 V above the higher line, so a 5 nA spot
* carries about 37 nA and moves its line by 5 mV within 10 ns. An unselected
* cell holds it at the lower line, where a spot carries nothing.
.subckt puf_bitcell VPUF VSS WLB BL BLB
bg     g      VSS    v = gate_hold > 0 ? gate_hold : v(WLB) < 0.5 * v(VPUF) ? 0.9 + max(v(BL), v(BLB)) : min(v(BL), v(BLB))
.ends puf_bitcell

.subckt puf_bl_precharge VDD VSS VBP BL BLB
ibl    VDD    BL     4n
iblb   VDD    BLB    4n
rvbp   VBP    VSS    1meg
.ends puf_bl_precharge

.subckt puf_trim_dac VDD VSS IREF T0 T1 T2 T3 BL BLB VBP CLK DONE
rref   IREF   VSS    10meg
ivbn   IREF   VSS    pulse(0 {vbn_step*1n} 1u 1n 1n 1 2)
rrun   run    VSS    1meg
.ends puf_trim_dac

.subckt puf_sense_amp VDD VSS CLK BL BLB VBN WLEN DOUT DONE

* lines
rbl    BL     VSS    10meg
rblb   BLB    VSS    10meg
cbl    BL     VSS    {line_cap}
cblb   BLB    VSS    {line_cap}

* CLK fall time in us, tracked while CLK is high and held while it is low
bhold  0      hold   i = (v(CLK) > 0.5*v(VDD)) * (time * 1e6 - v(hold)) * 1e-3
chold  hold   VSS    1p
rhold  hold   VSS    1e15

* race, a ramp of 1 V over the race time while CLK is low
brace  0      race   i = (v(CLK) < 0.5*v(VDD)) * (1 - race_never)
+                      * (abs(v(BL) - v(BLB)) > 5m ? 1p / weak_time : 1p / race_time)
+                      * ((v(hold) > slow_from && v(hold) < slow_to) ? 1 / slow_scale : 1)
+                      - (v(CLK) > 0.5*v(VDD)) * v(race) * 1e-3
crace  race   VSS    1p

* decision kept like an SR latch, taken from the lines as the race ends and
* never in reset
bstate 0      state  i = (v(CLK) < 0.5*v(VDD)) * (v(race) > 1 && v(race) < 1.02)
+                      * ((v(BL) > v(BLB) + 1m) - v(state)) * 0.1
cstate state  VSS    1p
rstate state  VSS    1e15

* DOUT path and DONE path, each an RC delay of its own
bqdel  qdeli  VSS    v = v(state) > 0.5
rqdel  qdeli  qdel   {dout_delay / 0.6931p}
cqdel  qdel   VSS    1p
bddel  ddeli  VSS    v = v(race) > 1
rddel  ddeli  ddel   {done_delay / 0.6931p}
cddel  ddel   VSS    1p

bq     qi     VSS    v = v(VDD) * (v(qdel) > 0.5)
bqb    qbi    VSS    v = v(VDD) * (v(qdel) < 0.5)
rq     qi     q      1k
rqb    qbi    qb     1k
cq     q      VSS    1f
cqb    qb     VSS    1f

bpulse pulse  VSS    v = dout_pulse * (v(CLK) < 0.5*v(VDD)) * (v(race) > 1.03) * (v(race) < 1.04)
bout   douti  VSS    v = v(VDD) * (1 - dout_stuck) * ((v(qdel) > 0.5) != (v(pulse) > 0.5))
bdone  donei  VSS    v = v(VDD) * (v(ddel) > ((fast_done > 0 && v(hold) > slow_from
+                      && v(hold) < slow_to) ? 0.25 : 0.5))
bwlen  wleni  VSS    v = v(VDD) * (v(CLK) < 0.5*v(VDD)) * (v(race) < 1)
rdone  donei  DONE   1k
rout   douti  DOUT   1k
rwlen  wleni  WLEN   1k
cwlen  WLEN   VSS    10f

* the names that the bench probes
rvl    vl     VSS    1meg
rvr    vr     VSS    1meg

.ends puf_sense_amp
