* ============================================================================
* sa_core.sp                   Short sense-amplifier bench circuit
* ============================================================================
* Included by the short sense-amplifier benches after the corner header and
* the block netlist.

.param tb0=0 tb1=0 tb2=0 tb3=0
.param itest=0
.param spot_bl=0 spot_blb=0
.param tfall=100n

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
* the DC part is its own source, so a trim search can move the supply with
* one alter and no reset
vsup   vsrc   vwave  {vdd}
vwave  vwave  0      pulse(-0.03 0.03 0 1n 1n 49n 100n)
rsup   vsrc   vdd    10
cdec   vdd    0      1p
iref   vdd    iref   20n

* ----------------------------------------------------------------------------
* Clock and trim code
* ----------------------------------------------------------------------------
vclk   clks   0      pulse({vdd} 0 {tfall} 0.5n 0.5n 2.2u 10u)
rclk   clks   clk    1k

vtb0   tb0s   0      {tb0*vdd}
vtb1   tb1s   0      {tb1*vdd}
vtb2   tb2s   0      {tb2*vdd}
vtb3   tb3s   0      {tb3*vdd}
rtb0   tb0s   t0     1k
rtb1   tb1s   t1     1k
rtb2   tb2s   t2     1k
rtb3   tb3s   t3     1k

* ----------------------------------------------------------------------------
* Dummy pair
* ----------------------------------------------------------------------------
* the dummy's word-line driver repeats the decoder's NAND2 driver, with its
* 4 um pull-up in series, so WLBD follows WLEN as in the column and rises
* as slowly. Its select input sits on the supply through a 0 V source,
* which a bench may alter to step the dummy out of a read.
vdsel  dsels  vdd    0
rdsel  dsels  dsel   1k
xwdpl  wdp    0      vdd    vdd  sg13_lv_pmos w=0.15u l=4u
xwdp1  wlbd   wlen   wdp    vdd  sg13_lv_pmos w=0.30u l=0.13u
xwdp2  wlbd   dsel   wdp    vdd  sg13_lv_pmos w=0.30u l=0.13u
xwdn1  wlbd   wlen   wdm    0    sg13_lv_nmos w=0.30u l=0.13u
xwdn2  wdm    dsel   0      0    sg13_lv_nmos w=0.30u l=0.13u
xwwd   wlbd   0      cparasitic c=5f

xcell  vdd    0      wlbd   bl   blb  puf_bitcell

* the other 32 cells' oxides (about 12 fF) and the line wire (15 fF)
xlbl   bl     0      cparasitic c=27f
xlblb  blb    0      cparasitic c=27f

.model puf_spot_model puf_spot
nspbl  xcell.g bl    puf_spot_model i600={spot_bl}
nspblb xcell.g blb   puf_spot_model i600={spot_blb}

* static differential test current
itbl   0      bl     {itest/2}
itblb  blb    0      {itest/2}

* ----------------------------------------------------------------------------
* Precharge, trim and sense amplifier
* ----------------------------------------------------------------------------
xpre   vdd    0      vbp    bl   blb  puf_bl_precharge
xtrim  vdd    0      iref   t0   t1   t2   t3   bl   blb  vbp  clk  done
+      puf_trim_dac
xsa    vdd    0      clk    bl   blb  iref wlen dout done puf_sense_amp
cdout  dout   0      5f
cdone  done   0      5f

.ic v(xsa.q)=0 v(xsa.qb)={vdd}

* The short bench starts after power-up, so the trim DAC's start latch is
* held in its run state. Its operating point would otherwise take the
* power-up state and keep the start-up bias on.
rrun   xtrim.run vdd 1k
