* ============================================================================
* puf_wl_decoder.sp           Word-line decoder, 32 rows and dummy
* ============================================================================

.subckt puf_wl_decoder VDD VSS WLEN DSEL A0 A1 A2 A3 A4
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13
+ WLB14 WLB15 WLB16 WLB17 WLB18 WLB19 WLB20 WLB21 WLB22 WLB23 WLB24 WLB25
+ WLB26 WLB27 WLB28 WLB29 WLB30 WLB31 WLBD

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
* NMOS at minimum size, where it also leaks least, since its off current
* rises with length in this kit. The PMOS is 0.35 um long, which cuts
* its off current by about 70 %. None of these nodes sets a word-line edge.

* A0
xa0_inv_n    a0_inv    A0        VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xa0_inv_p    a0_inv    A0        VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u
xa0_buf_n    a0_buf    a0_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xa0_buf_p    a0_buf    a0_inv    VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u

* A1
xa1_inv_n    a1_inv    A1        VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xa1_inv_p    a1_inv    A1        VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u
xa1_buf_n    a1_buf    a1_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xa1_buf_p    a1_buf    a1_inv    VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u

* A2
xa2_inv_n    a2_inv    A2        VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xa2_inv_p    a2_inv    A2        VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u
xa2_buf_n    a2_buf    a2_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xa2_buf_p    a2_buf    a2_inv    VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u

* A3
xa3_inv_n    a3_inv    A3        VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xa3_inv_p    a3_inv    A3        VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u
xa3_buf_n    a3_buf    a3_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xa3_buf_p    a3_buf    a3_inv    VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u

* A4
xa4_inv_n    a4_inv    A4        VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xa4_inv_p    a4_inv    A4        VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u
xa4_buf_n    a4_buf    a4_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xa4_buf_p    a4_buf    a4_inv    VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u

* DSEL
xdsel_inv_n  dsel_inv  DSEL      VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xdsel_inv_p  dsel_inv  DSEL      VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u

* WLEN
xwlen_inv_n  wlen_inv  WLEN      VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwlen_inv_p  wlen_inv  WLEN      VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u
xwlen_buf_n  wlen_buf  wlen_inv  VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwlen_buf_p  wlen_buf  wlen_inv  VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u

* ----------------------------------------------------------------------------
* Row enable
* ----------------------------------------------------------------------------
* en_n is low while WLEN is high and DSEL is low. Minimum devices, the
* load is four gates.

xen_na       en_n      wlen_buf  en_s      VSS  sg13_lv_nmos w=0.15u l=0.13u
xen_nb       en_s      dsel_inv  VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xen_pa       en_n      wlen_buf  VDD       VDD  sg13_lv_pmos w=0.15u l=0.13u
xen_pb       en_n      dsel_inv  VDD       VDD  sg13_lv_pmos w=0.15u l=0.13u

* ----------------------------------------------------------------------------
* Low predecoder, A1:A0 gated by the row enable
* ----------------------------------------------------------------------------
* Minimum devices at minimum length, because these lines carry the
* enable edge into eight drivers each. The en_n PMOS sits next to the
* output, so the stack above it is already charged when it turns on.

xlo0_na      lo0       en_n      VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xlo0_nb      lo0       a1_buf    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xlo0_nc      lo0       a0_buf    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xlo0_pa      lo0       en_n      lo0_s1    VDD  sg13_lv_pmos w=0.15u l=0.13u
xlo0_pb      lo0_s1    a1_buf    lo0_s2    VDD  sg13_lv_pmos w=0.15u l=0.13u
xlo0_pc      lo0_s2    a0_buf    VDD       VDD  sg13_lv_pmos w=0.15u l=0.13u

xlo1_na      lo1       en_n      VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xlo1_nb      lo1       a1_buf    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xlo1_nc      lo1       a0_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xlo1_pa      lo1       en_n      lo1_s1    VDD  sg13_lv_pmos w=0.15u l=0.13u
xlo1_pb      lo1_s1    a1_buf    lo1_s2    VDD  sg13_lv_pmos w=0.15u l=0.13u
xlo1_pc      lo1_s2    a0_inv    VDD       VDD  sg13_lv_pmos w=0.15u l=0.13u

xlo2_na      lo2       en_n      VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xlo2_nb      lo2       a1_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xlo2_nc      lo2       a0_buf    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xlo2_pa      lo2       en_n      lo2_s1    VDD  sg13_lv_pmos w=0.15u l=0.13u
xlo2_pb      lo2_s1    a1_inv    lo2_s2    VDD  sg13_lv_pmos w=0.15u l=0.13u
xlo2_pc      lo2_s2    a0_buf    VDD       VDD  sg13_lv_pmos w=0.15u l=0.13u

xlo3_na      lo3       en_n      VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xlo3_nb      lo3       a1_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xlo3_nc      lo3       a0_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xlo3_pa      lo3       en_n      lo3_s1    VDD  sg13_lv_pmos w=0.15u l=0.13u
xlo3_pb      lo3_s1    a1_inv    lo3_s2    VDD  sg13_lv_pmos w=0.15u l=0.13u
xlo3_pc      lo3_s2    a0_inv    VDD       VDD  sg13_lv_pmos w=0.15u l=0.13u

* ----------------------------------------------------------------------------
* High predecoder, A4:A2
* ----------------------------------------------------------------------------
* Static within a cycle. PMOS 0.35 um long to cut the stack leakage,
* NMOS at minimum size for the same reason.

xhi0_na      hi0       a4_buf    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi0_nb      hi0       a3_buf    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi0_nc      hi0       a2_buf    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi0_pa      hi0       a4_buf    hi0_s1    VDD  sg13_lv_pmos w=0.15u l=0.35u
xhi0_pb      hi0_s1    a3_buf    hi0_s2    VDD  sg13_lv_pmos w=0.15u l=0.35u
xhi0_pc      hi0_s2    a2_buf    VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u

xhi1_na      hi1       a4_buf    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi1_nb      hi1       a3_buf    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi1_nc      hi1       a2_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi1_pa      hi1       a4_buf    hi1_s1    VDD  sg13_lv_pmos w=0.15u l=0.35u
xhi1_pb      hi1_s1    a3_buf    hi1_s2    VDD  sg13_lv_pmos w=0.15u l=0.35u
xhi1_pc      hi1_s2    a2_inv    VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u

xhi2_na      hi2       a4_buf    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi2_nb      hi2       a3_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi2_nc      hi2       a2_buf    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi2_pa      hi2       a4_buf    hi2_s1    VDD  sg13_lv_pmos w=0.15u l=0.35u
xhi2_pb      hi2_s1    a3_inv    hi2_s2    VDD  sg13_lv_pmos w=0.15u l=0.35u
xhi2_pc      hi2_s2    a2_buf    VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u

xhi3_na      hi3       a4_buf    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi3_nb      hi3       a3_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi3_nc      hi3       a2_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi3_pa      hi3       a4_buf    hi3_s1    VDD  sg13_lv_pmos w=0.15u l=0.35u
xhi3_pb      hi3_s1    a3_inv    hi3_s2    VDD  sg13_lv_pmos w=0.15u l=0.35u
xhi3_pc      hi3_s2    a2_inv    VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u

xhi4_na      hi4       a4_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi4_nb      hi4       a3_buf    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi4_nc      hi4       a2_buf    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi4_pa      hi4       a4_inv    hi4_s1    VDD  sg13_lv_pmos w=0.15u l=0.35u
xhi4_pb      hi4_s1    a3_buf    hi4_s2    VDD  sg13_lv_pmos w=0.15u l=0.35u
xhi4_pc      hi4_s2    a2_buf    VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u

xhi5_na      hi5       a4_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi5_nb      hi5       a3_buf    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi5_nc      hi5       a2_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi5_pa      hi5       a4_inv    hi5_s1    VDD  sg13_lv_pmos w=0.15u l=0.35u
xhi5_pb      hi5_s1    a3_buf    hi5_s2    VDD  sg13_lv_pmos w=0.15u l=0.35u
xhi5_pc      hi5_s2    a2_inv    VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u

xhi6_na      hi6       a4_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi6_nb      hi6       a3_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi6_nc      hi6       a2_buf    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi6_pa      hi6       a4_inv    hi6_s1    VDD  sg13_lv_pmos w=0.15u l=0.35u
xhi6_pb      hi6_s1    a3_inv    hi6_s2    VDD  sg13_lv_pmos w=0.15u l=0.35u
xhi6_pc      hi6_s2    a2_buf    VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u

xhi7_na      hi7       a4_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi7_nb      hi7       a3_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi7_nc      hi7       a2_inv    VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xhi7_pa      hi7       a4_inv    hi7_s1    VDD  sg13_lv_pmos w=0.15u l=0.35u
xhi7_pb      hi7_s1    a3_inv    hi7_s2    VDD  sg13_lv_pmos w=0.15u l=0.35u
xhi7_pc      hi7_s2    a2_inv    VDD       VDD  sg13_lv_pmos w=0.15u l=0.35u

* ----------------------------------------------------------------------------
* Word-line drivers
* ----------------------------------------------------------------------------
* Minimum devices. About 6 fF of load gives falling edges well under 1 ns
* at ss_cold, and a larger driver would only add switched capacitance.
* The enable line drives the NMOS next to the output.
*
* The pull-up runs through a 4 um PMOS held on, so a closing row rises in
* about 6 ns at ff_hot and 9 ns at ss_cold. A fast rise left the selector's
* channel charge on the cell's gate node, and an unbroken oxide then saw
* up to 1.55 V at ff_hot until the node leaked away. The long device's
* gate sits on VSS, so the predecoders see no extra load and the falling
* edge is unchanged.

xwl0_na      WLB0      lo0       wl0_s     VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl0_nb      wl0_s     hi0       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl0_pl      wl0_p     VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl0_pa      WLB0      lo0       wl0_p     VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl0_pb      WLB0      hi0       wl0_p     VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl1_na      WLB1      lo1       wl1_s     VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl1_nb      wl1_s     hi0       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl1_pl      wl1_p     VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl1_pa      WLB1      lo1       wl1_p     VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl1_pb      WLB1      hi0       wl1_p     VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl2_na      WLB2      lo2       wl2_s     VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl2_nb      wl2_s     hi0       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl2_pl      wl2_p     VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl2_pa      WLB2      lo2       wl2_p     VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl2_pb      WLB2      hi0       wl2_p     VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl3_na      WLB3      lo3       wl3_s     VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl3_nb      wl3_s     hi0       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl3_pl      wl3_p     VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl3_pa      WLB3      lo3       wl3_p     VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl3_pb      WLB3      hi0       wl3_p     VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl4_na      WLB4      lo0       wl4_s     VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl4_nb      wl4_s     hi1       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl4_pl      wl4_p     VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl4_pa      WLB4      lo0       wl4_p     VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl4_pb      WLB4      hi1       wl4_p     VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl5_na      WLB5      lo1       wl5_s     VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl5_nb      wl5_s     hi1       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl5_pl      wl5_p     VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl5_pa      WLB5      lo1       wl5_p     VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl5_pb      WLB5      hi1       wl5_p     VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl6_na      WLB6      lo2       wl6_s     VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl6_nb      wl6_s     hi1       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl6_pl      wl6_p     VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl6_pa      WLB6      lo2       wl6_p     VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl6_pb      WLB6      hi1       wl6_p     VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl7_na      WLB7      lo3       wl7_s     VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl7_nb      wl7_s     hi1       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl7_pl      wl7_p     VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl7_pa      WLB7      lo3       wl7_p     VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl7_pb      WLB7      hi1       wl7_p     VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl8_na      WLB8      lo0       wl8_s     VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl8_nb      wl8_s     hi2       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl8_pl      wl8_p     VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl8_pa      WLB8      lo0       wl8_p     VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl8_pb      WLB8      hi2       wl8_p     VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl9_na      WLB9      lo1       wl9_s     VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl9_nb      wl9_s     hi2       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl9_pl      wl9_p     VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl9_pa      WLB9      lo1       wl9_p     VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl9_pb      WLB9      hi2       wl9_p     VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl10_na     WLB10     lo2       wl10_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl10_nb     wl10_s    hi2       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl10_pl     wl10_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl10_pa     WLB10     lo2       wl10_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl10_pb     WLB10     hi2       wl10_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl11_na     WLB11     lo3       wl11_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl11_nb     wl11_s    hi2       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl11_pl     wl11_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl11_pa     WLB11     lo3       wl11_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl11_pb     WLB11     hi2       wl11_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl12_na     WLB12     lo0       wl12_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl12_nb     wl12_s    hi3       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl12_pl     wl12_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl12_pa     WLB12     lo0       wl12_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl12_pb     WLB12     hi3       wl12_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl13_na     WLB13     lo1       wl13_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl13_nb     wl13_s    hi3       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl13_pl     wl13_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl13_pa     WLB13     lo1       wl13_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl13_pb     WLB13     hi3       wl13_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl14_na     WLB14     lo2       wl14_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl14_nb     wl14_s    hi3       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl14_pl     wl14_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl14_pa     WLB14     lo2       wl14_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl14_pb     WLB14     hi3       wl14_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl15_na     WLB15     lo3       wl15_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl15_nb     wl15_s    hi3       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl15_pl     wl15_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl15_pa     WLB15     lo3       wl15_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl15_pb     WLB15     hi3       wl15_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl16_na     WLB16     lo0       wl16_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl16_nb     wl16_s    hi4       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl16_pl     wl16_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl16_pa     WLB16     lo0       wl16_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl16_pb     WLB16     hi4       wl16_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl17_na     WLB17     lo1       wl17_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl17_nb     wl17_s    hi4       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl17_pl     wl17_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl17_pa     WLB17     lo1       wl17_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl17_pb     WLB17     hi4       wl17_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl18_na     WLB18     lo2       wl18_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl18_nb     wl18_s    hi4       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl18_pl     wl18_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl18_pa     WLB18     lo2       wl18_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl18_pb     WLB18     hi4       wl18_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl19_na     WLB19     lo3       wl19_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl19_nb     wl19_s    hi4       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl19_pl     wl19_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl19_pa     WLB19     lo3       wl19_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl19_pb     WLB19     hi4       wl19_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl20_na     WLB20     lo0       wl20_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl20_nb     wl20_s    hi5       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl20_pl     wl20_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl20_pa     WLB20     lo0       wl20_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl20_pb     WLB20     hi5       wl20_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl21_na     WLB21     lo1       wl21_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl21_nb     wl21_s    hi5       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl21_pl     wl21_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl21_pa     WLB21     lo1       wl21_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl21_pb     WLB21     hi5       wl21_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl22_na     WLB22     lo2       wl22_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl22_nb     wl22_s    hi5       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl22_pl     wl22_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl22_pa     WLB22     lo2       wl22_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl22_pb     WLB22     hi5       wl22_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl23_na     WLB23     lo3       wl23_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl23_nb     wl23_s    hi5       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl23_pl     wl23_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl23_pa     WLB23     lo3       wl23_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl23_pb     WLB23     hi5       wl23_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl24_na     WLB24     lo0       wl24_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl24_nb     wl24_s    hi6       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl24_pl     wl24_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl24_pa     WLB24     lo0       wl24_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl24_pb     WLB24     hi6       wl24_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl25_na     WLB25     lo1       wl25_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl25_nb     wl25_s    hi6       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl25_pl     wl25_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl25_pa     WLB25     lo1       wl25_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl25_pb     WLB25     hi6       wl25_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl26_na     WLB26     lo2       wl26_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl26_nb     wl26_s    hi6       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl26_pl     wl26_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl26_pa     WLB26     lo2       wl26_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl26_pb     WLB26     hi6       wl26_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl27_na     WLB27     lo3       wl27_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl27_nb     wl27_s    hi6       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl27_pl     wl27_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl27_pa     WLB27     lo3       wl27_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl27_pb     WLB27     hi6       wl27_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl28_na     WLB28     lo0       wl28_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl28_nb     wl28_s    hi7       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl28_pl     wl28_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl28_pa     WLB28     lo0       wl28_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl28_pb     WLB28     hi7       wl28_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl29_na     WLB29     lo1       wl29_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl29_nb     wl29_s    hi7       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl29_pl     wl29_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl29_pa     WLB29     lo1       wl29_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl29_pb     WLB29     hi7       wl29_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl30_na     WLB30     lo2       wl30_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl30_nb     wl30_s    hi7       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl30_pl     wl30_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl30_pa     WLB30     lo2       wl30_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl30_pb     WLB30     hi7       wl30_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

xwl31_na     WLB31     lo3       wl31_s    VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl31_nb     wl31_s    hi7       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwl31_pl     wl31_p    VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwl31_pa     WLB31     lo3       wl31_p    VDD  sg13_lv_pmos w=0.15u l=0.13u
xwl31_pb     WLB31     hi7       wl31_p    VDD  sg13_lv_pmos w=0.15u l=0.13u

* ----------------------------------------------------------------------------
* Dummy driver
* ----------------------------------------------------------------------------
* The dummy row opens in every sense phase, and DSEL only keeps the
* addressed row closed. The dummy's gate node has no spot to hold it, so
* when closed it floated near VPUF, and a strong read on one line lifted it
* through the inverted oxides past the top of the supply on the other
* line's oxide. Both NMOS take WLEN, so the stack and edges match a row's.

xwld_na      WLBD      wlen_buf  wld_s     VSS  sg13_lv_nmos w=0.15u l=0.13u
xwld_nb      wld_s     wlen_buf  VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u
xwld_pl      wld_p     VSS       VDD       VDD  sg13_lv_pmos w=0.15u l=4u
xwld_pa      WLBD      wlen_buf  wld_p     VDD  sg13_lv_pmos w=0.15u l=0.13u

.ends puf_wl_decoder
