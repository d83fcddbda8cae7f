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

* WLEN is NOR(clkbuf, DONE). It also switches the mirror outputs, so the word
* line and the race open and close together.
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
xswl    VL     WLEN   mirl  VSS  sg13_lv_nmos w=0.30u l=0.13u
xswr    VR     WLEN   mirr  VSS  sg13_lv_nmos w=0.30u l=0.13u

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
xdsink  EN     VBN    VSS   VSS  sg13_hv_nmos w=1.00u l=10u   $ one 4 nA unit of the IREF mirror
xdrst   EN     clkbuf VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u

xdon1n  enb    EN     VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xdon1p  enb    EN     VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
xdon2n  DONE   enb    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xdon2p  DONE   enb    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u

* ----------------------------------------------------------------------------
* SR latch and output
* ----------------------------------------------------------------------------
* NAND pair. VL low sets q, so DOUT is 1 when BL carries the larger current.
xsq1p   q      VL     VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
xsq2p   q      qb     VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
xsq1n   q      VL     sqm   VSS  sg13_lv_nmos w=0.30u l=0.13u
xsq2n   sqm    qb     VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xsr1p   qb     VR     VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
xsr2p   qb     q      VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
xsr1n   qb     VR     srm   VSS  sg13_lv_nmos w=0.30u l=0.13u
xsr2n   srm    q      VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u

xout1n  qo     q      VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xout1p  qo     q      VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
xout2n  DOUT   qo     VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
xout2p  DOUT   qo     VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u

.ends puf_sense_amp
