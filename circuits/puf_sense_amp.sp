* ============================================================================
* puf_sense_amp.sp             Reference-free current-mirror sense amplifier
* ============================================================================

.subckt puf_sense_amp VDD VSS CLK BL BLB VBN WLEN DOUT DONE

* ----------------------------------------------------------------------------
* Clock buffer and sense enable
* ----------------------------------------------------------------------------
xclkn   clkb   CLK    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xclkp   clkb   CLK    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
xclk2n  clkbuf clkb   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xclk2p  clkbuf clkb   VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u

* WLEN is NOR(clkbuf, DONE). It also switches the mirror outputs on, so the
* word line and the race open together.
xsenn1  WLEN   clkbuf VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xsenn2  WLEN   DONE   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xsenp1  senm   clkbuf VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
xsenp2  WLEN   DONE   senm  VDD  sg13_lv_pmos w=0.60u l=0.13u

* ----------------------------------------------------------------------------
* Input diodes and mirrors, gain 4
* ----------------------------------------------------------------------------
* Every device is the same 0.4/6 unit, and each output is four units in
* parallel. A single wide output device reads low because narrow lv devices
* have a lower threshold, which cut the gain to 1.5 at W 0.15 um.
xdinl   BL     BL     VSS   VSS  sg13_lv_nmos w=0.40u l=6u     $ W/L 0.067 rests the line at 0.15 V at tt
xdinr   BLB    BLB    VSS   VSS  sg13_lv_nmos w=0.40u l=6u

xmol1   mirl   BL     VSS   VSS  sg13_lv_nmos w=0.40u l=6u
xmol2   mirl   BL     VSS   VSS  sg13_lv_nmos w=0.40u l=6u
xmol3   mirl   BL     VSS   VSS  sg13_lv_nmos w=0.40u l=6u
xmol4   mirl   BL     VSS   VSS  sg13_lv_nmos w=0.40u l=6u
xmor1   mirr   BLB    VSS   VSS  sg13_lv_nmos w=0.40u l=6u
xmor2   mirr   BLB    VSS   VSS  sg13_lv_nmos w=0.40u l=6u
xmor3   mirr   BLB    VSS   VSS  sg13_lv_nmos w=0.40u l=6u
xmor4   mirr   BLB    VSS   VSS  sg13_lv_nmos w=0.40u l=6u

* output switches, off in reset and after DONE
xswl    VL     WLEN   swl   VSS  sg13_lv_nmos w=0.30u l=0.13u
xswr    VR     WLEN   swr   VSS  sg13_lv_nmos w=0.30u l=0.13u

* The second pair opens on EN's first inverter. Left on until WLEN fell, the
* mirrors pulled the winner of a balanced race down to about 0.5 V after the
* latch had decided.
xsel    swl    enb    mirl  VSS  sg13_lv_nmos w=0.30u l=0.13u
xser    swr    enb    mirr  VSS  sg13_lv_nmos w=0.30u l=0.13u

* ----------------------------------------------------------------------------
* Race nodes
* ----------------------------------------------------------------------------
* 70 fF each makes the zero-difference race t0 near 0.75 us at tt and keeps
* the weak race at three line time constants at ss_cold
xcvl    VL     VSS    cap_cmim w=6.80u l=6.80u
xcvr    VR     VSS    cap_cmim w=6.80u l=6.80u

xprel   VL     clkb   VDD   VDD  sg13_lv_pmos w=0.50u l=0.13u
xprer   VR     clkb   VDD   VDD  sg13_lv_pmos w=0.50u l=0.13u

* ----------------------------------------------------------------------------
* Cross-coupled latch
* ----------------------------------------------------------------------------
* Both halves are off until EN. An always-on PMOS pair began to pull VL and
* VR back up near the detector's trip point, which stalled the common fall
* and made t0 2.5 us at fs_cold.
xlpl    VL     VR     ptail VDD  sg13_lv_pmos w=1.00u l=1.00u   $ 1 um2 pairs, latch offset near 0.15 nA
xlpr    VR     VL     ptail VDD  sg13_lv_pmos w=1.00u l=1.00u
xlnl    VL     VR     tail  VSS  sg13_lv_nmos w=1.00u l=1.00u
xlnr    VR     VL     tail  VSS  sg13_lv_nmos w=1.00u l=1.00u
xtail   tail   EN     VSS   VSS  sg13_lv_nmos w=1.00u l=0.13u
xptail  ptail  enb    VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u

* ----------------------------------------------------------------------------
* Decision detector
* ----------------------------------------------------------------------------
* Either race node falling past a PMOS threshold lifts EN against a 4 nA sink.
* The series device cuts the detector off in reset. The sink is the hv unit of
* the IREF diode, since an lv device on VBN carried about 1 uA.
xdetr   dets   clkbuf VDD   VDD  sg13_lv_pmos w=0.50u l=0.13u
xdetl   EN     VL     dets  VDD  sg13_lv_pmos w=0.30u l=0.50u
xdetrr  EN     VR     dets  VDD  sg13_lv_pmos w=0.30u l=0.50u
xdsink  EN     dbn    VSS   VSS  sg13_hv_nmos w=1.00u l=10u   $ 4 nA, a 1:1 copy of xdbnd
xdrst   EN     clkbuf VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u

* sink bias
* The sink's gate is a local copy of VBN, taken through a PMOS mirror. On VBN
* itself, EN's rail-to-rail swing pulled the column's bias through the sink's
* gate every read, and VBN had not recovered by the next read. VBN now sees
* only the gate of xdbvbn, whose drain stays in saturation, so its load is
* still one unit.
xdbvbn  dbp    VBN    VSS   VSS  sg13_hv_nmos w=1.00u l=10u   $ one 4 nA unit of the IREF mirror
xdbpd   dbp    dbp    VDD   VDD  sg13_lv_pmos w=0.60u l=2.5u  $ W/L of the whole VBP diode in a quarter of its area
xdbpm   dbn    dbp    VDD   VDD  sg13_lv_pmos w=0.60u l=2.5u  $ same as the diode, so dbn carries 4 nA
xdbnd   dbn    dbn    VSS   VSS  sg13_hv_nmos w=1.00u l=10u   $ hv unit, so the sink copies it 1:1

xdon1n  enb    EN     VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xdon1p  enb    EN     VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u

* ----------------------------------------------------------------------------
* Race node buffers
* ----------------------------------------------------------------------------
* The SR latch sees VL and VR only through inverters of one size, so its state
* loads both race nodes alike.
xbl1n   vlfall VL     VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xbl1p   vlfall VL     VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
xbl2n   vlhigh vlfall VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xbl2p   vlhigh vlfall VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
xbr1n   vrfall VR     VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xbr1p   vrfall VR     VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
xbr2n   vrhigh vrfall VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xbr2p   vrhigh vrfall VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u

* ----------------------------------------------------------------------------
* Set and reset
* ----------------------------------------------------------------------------
* Set is NOR(vlhigh, vrfall) and reset NOR(vrhigh, vlfall). When a balanced
* latch drags both race nodes through mid-rail together, the other side's
* fall stage blocks each gate one inverter before its own side's high stage
* could open it, so set and reset never pulse together.
xst1p   stp    vlhigh VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
xst2p   set    vrfall stp   VDD  sg13_lv_pmos w=0.60u l=0.13u
xst1n   set    vlhigh VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xst2n   set    vrfall VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xrt1p   rtp    vrhigh VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
xrt2p   reset  vlfall rtp   VDD  sg13_lv_pmos w=0.60u l=0.13u
xrt1n   reset  vrhigh VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xrt2n   reset  vlfall VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u

* ----------------------------------------------------------------------------
* SR latch and output
* ----------------------------------------------------------------------------
* NOR pair. A BL win sets q, so DOUT is 1 when BL carries the larger current.
xsq1p   sqp    reset  VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
xsq2p   q      qb     sqp   VDD  sg13_lv_pmos w=0.60u l=0.13u
xsq1n   q      reset  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xsq2n   q      qb     VSS   VSS  sg13_lv_nmos w=0.45u l=0.13u   $ wider so q powers up low
xsr1p   srp    set    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
xsr2p   qb     q      srp   VDD  sg13_lv_pmos w=0.60u l=0.13u
xsr1n   qb     set    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xsr2n   qb     q      VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u

xout1n  qo     q      VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xout1p  qo     q      VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
xout2n  DOUT   qo     VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xout2p  DOUT   qo     VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u

* ----------------------------------------------------------------------------
* Completion
* ----------------------------------------------------------------------------
* DONE is taken from the DOUT pin itself: it rises only once a set is seen
* with DOUT high or a reset with DOUT low, so DOUT is valid whenever DONE is.
xdsn    doutb  DOUT   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xdsp    doutb  DOUT   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u

* AOI22: pending = not((set and DOUT) or (reset and doutb))
xag1n   pending set   agn1  VSS  sg13_lv_nmos w=0.30u l=0.13u
xag2n   agn1   DOUT   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xag3n   pending reset agn2  VSS  sg13_lv_nmos w=0.30u l=0.13u
xag4n   agn2   doutb  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xag1p   agp    set    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
xag2p   agp    DOUT   VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
xag3p   pending reset agp   VDD  sg13_lv_pmos w=0.60u l=0.13u
xag4p   pending doutb agp   VDD  sg13_lv_pmos w=0.60u l=0.13u

* Five inverters after the AOI22 keep DONE's rise behind DOUT reaching its
* rail. A rising DOUT already opens the AOI22's pull-down at an NMOS
* threshold.
xdon2n  doned1 pending VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
xdon2p  doned1 pending VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u
xdon3n  doned2 doned1 VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xdon3p  doned2 doned1 VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
xdon4n  doned3 doned2 VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xdon4p  doned3 doned2 VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
xdon5n  doneb  doned3 VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xdon5p  doneb  doned3 VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
xdon6n  DONE   doneb  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xdon6p  DONE   doneb  VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u

.ends puf_sense_amp
