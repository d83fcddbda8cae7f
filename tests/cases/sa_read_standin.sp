* ============================================================================
* sa_read_standin.sp           Behavioural stand-in for the short bench blocks
* ============================================================================
* Test input only, so B-sources and ideal elements are used freely. It has
* the ports of the four blocks of the short sense-amplifier bench and gives
* a known race time, weak read time and line time constant.

* ----------------------------------------------------------------------------
* Stand-in settings
* ----------------------------------------------------------------------------
* Each line is 10 Mohm in parallel with the bench's 27 fF and line_cap, so
* its time constant is 10 Mohm times their sum. A race lasts race_time, or
* weak_time when a spot is attached, and race_never stops every decision.
.param line_cap=23f
.param race_time=800n weak_time=300n
.param race_never=0

.subckt puf_bitcell VPUF VSS WLB BL BLB
vg     g      VSS    0
.ends puf_bitcell

.subckt puf_bl_precharge VDD VSS VBP BL BLB
ibl    VDD    BL     4n
iblb   VDD    BLB    4n
rvbp   VBP    VSS    1meg
.ends puf_bl_precharge

.subckt puf_trim_dac VDD VSS IREF T0 T1 T2 T3 BL BLB VBP CLK DONE
rref   IREF   VSS    10meg
rrun   run    VSS    1meg
.ends puf_trim_dac

.subckt puf_sense_amp VDD VSS CLK BL BLB VBN WLEN DOUT DONE

* lines
rbl    BL     VSS    10meg
rblb   BLB    VSS    10meg
cbl    BL     VSS    {line_cap}
cblb   BLB    VSS    {line_cap}

* race, a ramp of 1 V over the race time while CLK is low
.param rate='1p / ((spot_bl + spot_blb) > 0 ? weak_time : race_time)'
brace  0      race   i = (v(CLK) < 0.5*v(VDD)) * (1 - race_never) * rate
+                      - (v(CLK) > 0.5*v(VDD)) * v(race) * 1e-3
crace  race   VSS    1p
bdone  donei  VSS    v = v(VDD) * (v(race) > 1)
bout   douti  VSS    v = v(VDD) * (v(race) > 1) * (spot_bl > spot_blb)
bwlen  wleni  VSS    v = v(VDD) * (v(CLK) < 0.5*v(VDD)) * (v(race) < 1)
rdone  donei  DONE   1k
rout   douti  DOUT   1k
rwlen  wleni  WLEN   1k
cwlen  WLEN   VSS    10f

* the names that the bench probes
rvl    vl     VSS    1meg
rvr    vr     VSS    1meg
rq     q      VSS    1meg
rqb    qb     VSS    1meg

.ends puf_sense_amp
