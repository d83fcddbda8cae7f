* ============================================================================
* column_standin.sp            Behavioural stand-in for the read column
* ============================================================================
* Test input only, so B-sources and ideal elements are used freely. It has
* the ports and the probed inner nodes of wisbit_column and gives answers
* that the column_read measurements must reproduce.

* ----------------------------------------------------------------------------
* Stand-in settings
* ----------------------------------------------------------------------------
* dly_bl and dly_blb delay the decision of cells 1 and 17 after the word line
* opens. vox_bl and vox_blb are their oxide biases, and vdummy is the
* dummy cell's gate node. Cell flipped reads the wrong value, and cell
* nodone never raises DONE.
.param dly_bl=400n dly_blb=700n
.param dly_other=150n
.param vox_bl=0.7 vox_blb=0.55
.param vbl=0.2 vblb=0.25
.param vdummy=0.2
.param flipped=5 nodone=9
.param idd_rest=100n idd_sense=200n ipuf=50n

.subckt standin_cell VSS vgate=0.2
vg     g      VSS    {vgate}
.ends standin_cell

* the bench sets the SR latch's nodes before the operating point
.subckt standin_latch VSS
rq     q      VSS    1meg
rqb    qb     VSS    1meg
.ends standin_latch

.subckt wisbit_column VDD VPUF VSS IREF CLK A0 A1 A2 A3 A4 DSEL T0 T1 T2 T3
+ DOUT DONE

* ----------------------------------------------------------------------------
* Lines and cells
* ----------------------------------------------------------------------------
vbl    bl     VSS    {vbl}
vblb   blb    VSS    {vblb}
xpair  VSS    standin_pair
xsa    VSS    standin_latch

* ----------------------------------------------------------------------------
* Address decode
* ----------------------------------------------------------------------------
bdum   dum    VSS    v = v(DSEL) > 0.5*v(VDD)
bsel   sel    VSS    v = (1 - v(dum)) * (v(CLK) < 0.5*v(VDD))
badr   adr    VSS    v = (v(A0) > 0.5*v(VDD)) + 2*(v(A1) > 0.5*v(VDD))
+                      + 4*(v(A2) > 0.5*v(VDD)) + 8*(v(A3) > 0.5*v(VDD))
+                      + 16*(v(A4) > 0.5*v(VDD))
bwl1   wlb1i  VSS    v = v(VDD) * (1 - v(sel) * (abs(v(adr) - 1) < 0.5))
bwl17  wlb17i VSS    v = v(VDD) * (1 - v(sel) * (abs(v(adr) - 17) < 0.5))
bwl0   wlb0i  VSS    v = v(VDD) * (1 - v(sel) * (abs(v(adr)) < 0.5))
bwl16  wlb16i VSS    v = v(VDD) * (1 - v(sel) * (abs(v(adr) - 16) < 0.5))
bwld   wlbdi  VSS    v = v(VDD) * (1 - v(dum) * (v(CLK) < 0.5*v(VDD)))
rwl1   wlb1i  wlb1   1k
rwl17  wlb17i wlb17  1k
rwl0   wlb0i  wlb0   1k
rwl16  wlb16i wlb16  1k
rwld   wlbdi  wlbd   1k
cwl1   wlb1   VSS    10f
cwl17  wlb17  VSS    10f
cwl0   wlb0   VSS    10f
cwl16  wlb16  VSS    10f
cwld   wlbd   VSS    10f

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------
* The timer counts 1 V a microsecond from the CLK fall and is cleared while
* CLK is high, so the decisions follow the circuit's state and not the
* simulator's time, as a segmented run needs.
btimer VSS    timer  i = v(CLK) < 0.5*v(VDD) ? 1e-6 : -1e-3*v(timer)
ctimer timer  VSS    1p
bdec1  dec1   VSS    v = v(timer) > {dly_bl*1e6}
bdec17 dec17  VSS    v = v(timer) > {dly_blb*1e6}
bdecn  decn   VSS    v = v(timer) > {dly_other*1e6}
bdec   dec    VSS    v = v(dum) > 0.5 ? v(decn) :
+                      (abs(v(adr) - 1) < 0.5) ? v(dec1) :
+                      (abs(v(adr) - 17) < 0.5) ? v(dec17) : v(decn)

* The right bit is A0 xor A4 for the default pattern. DOUT holds the last
* decision until the next one, as the SR latch does, and both weak cells
* follow a cell of the other value, so both weak reads move DOUT.
bflip  flip   VSS    v = (1 - v(dum)) * (abs(v(adr) - flipped) < 0.5)
bbit   bit    VSS    v = abs(abs((v(A0) > 0.5*v(VDD)) - (v(A4) > 0.5*v(VDD)))
+                      - v(flip))
bout   VSS    douti  i = (v(dec) > 0.5) * (v(VDD) * v(bit) - v(douti)) * 1e-3
cout   douti  VSS    10f
rhold  douti  VSS    1e12
bdone  donei  VSS    v = v(VDD) * (v(dec) > 0.5)
+                      * (1 - (1 - v(dum)) * (abs(v(adr) - nodone) < 0.5))
rout   douti  DOUT   1k
rdone  donei  DONE   1k

* ----------------------------------------------------------------------------
* Supply currents
* ----------------------------------------------------------------------------
* idd_sense flows only while CLK is low, so it is the dynamic share.
bdd    VDD    VSS    i = idd_rest + idd_sense * (v(CLK) < 0.5*v(VDD))
ipuf   VPUF   VSS    {ipuf}
rref   IREF   VSS    10meg

.ends wisbit_column

.subckt standin_pair VSS
xc0    VSS    standin_cell
xc1    VSS    standin_cell vgate={vbl+vox_bl}
xc2    VSS    standin_cell
xc3    VSS    standin_cell
xc4    VSS    standin_cell
xc5    VSS    standin_cell
xc6    VSS    standin_cell
xc7    VSS    standin_cell
xc8    VSS    standin_cell
xc9    VSS    standin_cell
xc10   VSS    standin_cell
xc11   VSS    standin_cell
xc12   VSS    standin_cell
xc13   VSS    standin_cell
xc14   VSS    standin_cell
xc15   VSS    standin_cell
xc16   VSS    standin_cell
xc17   VSS    standin_cell vgate={vblb+vox_blb}
xc18   VSS    standin_cell
xc19   VSS    standin_cell
xc20   VSS    standin_cell
xc21   VSS    standin_cell
xc22   VSS    standin_cell
xc23   VSS    standin_cell
xc24   VSS    standin_cell
xc25   VSS    standin_cell
xc26   VSS    standin_cell
xc27   VSS    standin_cell
xc28   VSS    standin_cell
xc29   VSS    standin_cell
xc30   VSS    standin_cell
xc31   VSS    standin_cell
xcd    VSS    standin_cell vgate={vdummy}
.ends standin_pair
