* ============================================================================
* puf_bl_precharge.sp          Bit-line bias sources and clamps
* ============================================================================

.subckt puf_bl_precharge VDD VSS VBP BL BLB

* ----------------------------------------------------------------------------
* IB sources
* ----------------------------------------------------------------------------
* Eight separate 0.5 nA units a line, the same cell as the trim DAC, so the
* ratio to the trim step holds over corners. The unit is small because a
* 4 nA leg slews VBP at power-up, and 3 um2 units kept it moving for 25 us.
* At 0.75 um2 the IB mismatch is still near 0.15 nA between the lines.

* BL, 4 nA
xbl_source1   BL   VBP  VDD  VDD  sg13_lv_pmos w=0.15u l=5u   $ 0.5 nA unit
xbl_source2   BL   VBP  VDD  VDD  sg13_lv_pmos w=0.15u l=5u   $ 0.5 nA unit
xbl_source3   BL   VBP  VDD  VDD  sg13_lv_pmos w=0.15u l=5u   $ 0.5 nA unit
xbl_source4   BL   VBP  VDD  VDD  sg13_lv_pmos w=0.15u l=5u   $ 0.5 nA unit
xbl_source5   BL   VBP  VDD  VDD  sg13_lv_pmos w=0.15u l=5u   $ 0.5 nA unit
xbl_source6   BL   VBP  VDD  VDD  sg13_lv_pmos w=0.15u l=5u   $ 0.5 nA unit
xbl_source7   BL   VBP  VDD  VDD  sg13_lv_pmos w=0.15u l=5u   $ 0.5 nA unit
xbl_source8   BL   VBP  VDD  VDD  sg13_lv_pmos w=0.15u l=5u   $ 0.5 nA unit

* BLB, 4 nA
xblb_source1  BLB  VBP  VDD  VDD  sg13_lv_pmos w=0.15u l=5u   $ 0.5 nA unit
xblb_source2  BLB  VBP  VDD  VDD  sg13_lv_pmos w=0.15u l=5u   $ 0.5 nA unit
xblb_source3  BLB  VBP  VDD  VDD  sg13_lv_pmos w=0.15u l=5u   $ 0.5 nA unit
xblb_source4  BLB  VBP  VDD  VDD  sg13_lv_pmos w=0.15u l=5u   $ 0.5 nA unit
xblb_source5  BLB  VBP  VDD  VDD  sg13_lv_pmos w=0.15u l=5u   $ 0.5 nA unit
xblb_source6  BLB  VBP  VDD  VDD  sg13_lv_pmos w=0.15u l=5u   $ 0.5 nA unit
xblb_source7  BLB  VBP  VDD  VDD  sg13_lv_pmos w=0.15u l=5u   $ 0.5 nA unit
xblb_source8  BLB  VBP  VDD  VDD  sg13_lv_pmos w=0.15u l=5u   $ 0.5 nA unit

* VBP decoupling
xcap          VBP  VDD  cap_cmim w=4u l=4u                     $ about 25 fF, holds Vgs through supply steps

* ----------------------------------------------------------------------------
* Line clamps
* ----------------------------------------------------------------------------
* The hv threshold keeps the clamp off at the rest and weak-read points. The
* load diode holds a 200 nA line below 0.4 V, where the clamp carries under
* 0.1 nA. The clamp takes a real share, 15 % or more, from about 5 uA.

xclamp_bl     BL   BL   VSS  VSS  sg13_hv_nmos w=0.3u l=1u    $ small gate on the line, pA at the weak read
xclamp_blb    BLB  BLB  VSS  VSS  sg13_hv_nmos w=0.3u l=1u    $ small gate on the line, pA at the weak read

.ends puf_bl_precharge
