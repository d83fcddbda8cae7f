* ============================================================================
* decoder_standin.sp           Behavioural stand-in for the word-line decoder
* ============================================================================
* Test input only, so B-sources and ideal elements are used freely. Each
* word line is an ideal decode behind rdrive and cdrive, so its 10 to 90 %
* edges take 2.197 rdrive cdrive and its delay from WLEN is ln 2 rdrive
* cdrive. The enabled decode draws iactive from VDD, so one 100 ns enable
* at 1.2 V takes 1.2 pJ at 10 uA. slow_row has three times the drive
* resistance, stuck_row never falls, and follower also falls whenever
* leader is addressed. The dummy falls in every enable, or, when
* dummy_dsel is 1, only while DSEL is high, as the first decoder had it.
.param rdrive=1k cdrive=1p iactive=10u
.param slow_row=-1 stuck_row=-1 leader=-1 follower=-1 dummy_dsel=0

.subckt puf_wl_decoder VDD VSS WLEN DSEL A0 A1 A2 A3 A4
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13
+ WLB14 WLB15 WLB16 WLB17 WLB18 WLB19 WLB20 WLB21 WLB22 WLB23 WLB24 WLB25
+ WLB26 WLB27 WLB28 WLB29 WLB30 WLB31 WLBD

* ----------------------------------------------------------------------------
* Enables and address
* ----------------------------------------------------------------------------
ben    en     VSS    v = (v(WLEN) > 0.5*v(VDD)) * (v(DSEL) < 0.5*v(VDD))
bdum   endum  VSS    v = (v(WLEN) > 0.5*v(VDD)) * (1 - dummy_dsel * (v(DSEL) < 0.5*v(VDD)))
baddr  addr   VSS    v = (v(A0) > 0.5*v(VDD)) + 2*(v(A1) > 0.5*v(VDD))
+                      + 4*(v(A2) > 0.5*v(VDD)) + 8*(v(A3) > 0.5*v(VDD))
+                      + 16*(v(A4) > 0.5*v(VDD))
bload  VDD    VSS    i = iactive * v(en)

* ----------------------------------------------------------------------------
* Word lines
* ----------------------------------------------------------------------------
bdrv0   drv0   VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 0) < 0.5) * (0 != stuck_row) + (0 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv1   drv1   VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 1) < 0.5) * (1 != stuck_row) + (1 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv2   drv2   VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 2) < 0.5) * (2 != stuck_row) + (2 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv3   drv3   VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 3) < 0.5) * (3 != stuck_row) + (3 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv4   drv4   VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 4) < 0.5) * (4 != stuck_row) + (4 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv5   drv5   VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 5) < 0.5) * (5 != stuck_row) + (5 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv6   drv6   VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 6) < 0.5) * (6 != stuck_row) + (6 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv7   drv7   VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 7) < 0.5) * (7 != stuck_row) + (7 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv8   drv8   VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 8) < 0.5) * (8 != stuck_row) + (8 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv9   drv9   VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 9) < 0.5) * (9 != stuck_row) + (9 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv10  drv10  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 10) < 0.5) * (10 != stuck_row) + (10 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv11  drv11  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 11) < 0.5) * (11 != stuck_row) + (11 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv12  drv12  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 12) < 0.5) * (12 != stuck_row) + (12 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv13  drv13  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 13) < 0.5) * (13 != stuck_row) + (13 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv14  drv14  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 14) < 0.5) * (14 != stuck_row) + (14 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv15  drv15  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 15) < 0.5) * (15 != stuck_row) + (15 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv16  drv16  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 16) < 0.5) * (16 != stuck_row) + (16 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv17  drv17  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 17) < 0.5) * (17 != stuck_row) + (17 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv18  drv18  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 18) < 0.5) * (18 != stuck_row) + (18 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv19  drv19  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 19) < 0.5) * (19 != stuck_row) + (19 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv20  drv20  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 20) < 0.5) * (20 != stuck_row) + (20 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv21  drv21  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 21) < 0.5) * (21 != stuck_row) + (21 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv22  drv22  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 22) < 0.5) * (22 != stuck_row) + (22 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv23  drv23  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 23) < 0.5) * (23 != stuck_row) + (23 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv24  drv24  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 24) < 0.5) * (24 != stuck_row) + (24 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv25  drv25  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 25) < 0.5) * (25 != stuck_row) + (25 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv26  drv26  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 26) < 0.5) * (26 != stuck_row) + (26 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv27  drv27  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 27) < 0.5) * (27 != stuck_row) + (27 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv28  drv28  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 28) < 0.5) * (28 != stuck_row) + (28 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv29  drv29  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 29) < 0.5) * (29 != stuck_row) + (29 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv30  drv30  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 30) < 0.5) * (30 != stuck_row) + (30 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrv31  drv31  VSS    v = v(VDD) * (1 - v(en) * ((abs(v(addr) - 31) < 0.5) * (31 != stuck_row) + (31 == follower) * (abs(v(addr) - leader) < 0.5)))
bdrvd   drvd   VSS    v = v(VDD) * (1 - v(endum))

rdrv0   drv0   WLB0   {0 == slow_row ? 3*rdrive : rdrive}
rdrv1   drv1   WLB1   {1 == slow_row ? 3*rdrive : rdrive}
rdrv2   drv2   WLB2   {2 == slow_row ? 3*rdrive : rdrive}
rdrv3   drv3   WLB3   {3 == slow_row ? 3*rdrive : rdrive}
rdrv4   drv4   WLB4   {4 == slow_row ? 3*rdrive : rdrive}
rdrv5   drv5   WLB5   {5 == slow_row ? 3*rdrive : rdrive}
rdrv6   drv6   WLB6   {6 == slow_row ? 3*rdrive : rdrive}
rdrv7   drv7   WLB7   {7 == slow_row ? 3*rdrive : rdrive}
rdrv8   drv8   WLB8   {8 == slow_row ? 3*rdrive : rdrive}
rdrv9   drv9   WLB9   {9 == slow_row ? 3*rdrive : rdrive}
rdrv10  drv10  WLB10  {10 == slow_row ? 3*rdrive : rdrive}
rdrv11  drv11  WLB11  {11 == slow_row ? 3*rdrive : rdrive}
rdrv12  drv12  WLB12  {12 == slow_row ? 3*rdrive : rdrive}
rdrv13  drv13  WLB13  {13 == slow_row ? 3*rdrive : rdrive}
rdrv14  drv14  WLB14  {14 == slow_row ? 3*rdrive : rdrive}
rdrv15  drv15  WLB15  {15 == slow_row ? 3*rdrive : rdrive}
rdrv16  drv16  WLB16  {16 == slow_row ? 3*rdrive : rdrive}
rdrv17  drv17  WLB17  {17 == slow_row ? 3*rdrive : rdrive}
rdrv18  drv18  WLB18  {18 == slow_row ? 3*rdrive : rdrive}
rdrv19  drv19  WLB19  {19 == slow_row ? 3*rdrive : rdrive}
rdrv20  drv20  WLB20  {20 == slow_row ? 3*rdrive : rdrive}
rdrv21  drv21  WLB21  {21 == slow_row ? 3*rdrive : rdrive}
rdrv22  drv22  WLB22  {22 == slow_row ? 3*rdrive : rdrive}
rdrv23  drv23  WLB23  {23 == slow_row ? 3*rdrive : rdrive}
rdrv24  drv24  WLB24  {24 == slow_row ? 3*rdrive : rdrive}
rdrv25  drv25  WLB25  {25 == slow_row ? 3*rdrive : rdrive}
rdrv26  drv26  WLB26  {26 == slow_row ? 3*rdrive : rdrive}
rdrv27  drv27  WLB27  {27 == slow_row ? 3*rdrive : rdrive}
rdrv28  drv28  WLB28  {28 == slow_row ? 3*rdrive : rdrive}
rdrv29  drv29  WLB29  {29 == slow_row ? 3*rdrive : rdrive}
rdrv30  drv30  WLB30  {30 == slow_row ? 3*rdrive : rdrive}
rdrv31  drv31  WLB31  {31 == slow_row ? 3*rdrive : rdrive}
rdrvd   drvd   WLBD   {rdrive}

cwl0    WLB0   VSS    {cdrive}
cwl1    WLB1   VSS    {cdrive}
cwl2    WLB2   VSS    {cdrive}
cwl3    WLB3   VSS    {cdrive}
cwl4    WLB4   VSS    {cdrive}
cwl5    WLB5   VSS    {cdrive}
cwl6    WLB6   VSS    {cdrive}
cwl7    WLB7   VSS    {cdrive}
cwl8    WLB8   VSS    {cdrive}
cwl9    WLB9   VSS    {cdrive}
cwl10   WLB10  VSS    {cdrive}
cwl11   WLB11  VSS    {cdrive}
cwl12   WLB12  VSS    {cdrive}
cwl13   WLB13  VSS    {cdrive}
cwl14   WLB14  VSS    {cdrive}
cwl15   WLB15  VSS    {cdrive}
cwl16   WLB16  VSS    {cdrive}
cwl17   WLB17  VSS    {cdrive}
cwl18   WLB18  VSS    {cdrive}
cwl19   WLB19  VSS    {cdrive}
cwl20   WLB20  VSS    {cdrive}
cwl21   WLB21  VSS    {cdrive}
cwl22   WLB22  VSS    {cdrive}
cwl23   WLB23  VSS    {cdrive}
cwl24   WLB24  VSS    {cdrive}
cwl25   WLB25  VSS    {cdrive}
cwl26   WLB26  VSS    {cdrive}
cwl27   WLB27  VSS    {cdrive}
cwl28   WLB28  VSS    {cdrive}
cwl29   WLB29  VSS    {cdrive}
cwl30   WLB30  VSS    {cdrive}
cwl31   WLB31  VSS    {cdrive}
cwld    WLBD   VSS    {cdrive}

.ends puf_wl_decoder
