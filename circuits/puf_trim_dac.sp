* ============================================================================
* puf_trim_dac.sp              Bias mirror and offset trim DAC
* ============================================================================

.subckt puf_trim_dac VDD VSS IREF T0 T1 T2 T3 BL BLB VBP CLK DONE

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------
* The NMOS units are hv devices. A long lv NMOS needs only 40 to 70 mV of
* gate voltage for 4 nA at ff_hot, so its diode would run near 2 Vt of drain
* voltage and every saturated copy would read 10 % or more high.

* IREF diode, five 4 nA units
xref1              IREF         IREF       VSS          VSS  sg13_hv_nmos  w=1u     l=10u    $ 4 nA unit, long for matching
xref2              IREF         IREF       VSS          VSS  sg13_hv_nmos  w=1u     l=10u    $ 4 nA unit
xref3              IREF         IREF       VSS          VSS  sg13_hv_nmos  w=1u     l=10u    $ 4 nA unit
xref4              IREF         IREF       VSS          VSS  sg13_hv_nmos  w=1u     l=10u    $ 4 nA unit
xref5              IREF         IREF       VSS          VSS  sg13_hv_nmos  w=1u     l=10u    $ 4 nA unit

* VBP leg
xsink              VBP          IREF       VSS          VSS  sg13_hv_nmos  w=1u     l=10u    $ one 4 nA unit
xdiode1            VBP          VBP        VDD          VDD  sg13_lv_pmos  w=0.15u  l=5u     $ 0.5 nA unit, same cell as the line sources
xdiode2            VBP          VBP        VDD          VDD  sg13_lv_pmos  w=0.15u  l=5u     $ 0.5 nA unit
xdiode3            VBP          VBP        VDD          VDD  sg13_lv_pmos  w=0.15u  l=5u     $ 0.5 nA unit
xdiode4            VBP          VBP        VDD          VDD  sg13_lv_pmos  w=0.15u  l=5u     $ 0.5 nA unit
xdiode5            VBP          VBP        VDD          VDD  sg13_lv_pmos  w=0.15u  l=5u     $ 0.5 nA unit
xdiode6            VBP          VBP        VDD          VDD  sg13_lv_pmos  w=0.15u  l=5u     $ 0.5 nA unit
xdiode7            VBP          VBP        VDD          VDD  sg13_lv_pmos  w=0.15u  l=5u     $ 0.5 nA unit
xdiode8            VBP          VBP        VDD          VDD  sg13_lv_pmos  w=0.15u  l=5u     $ 0.5 nA unit

* ----------------------------------------------------------------------------
* Code logic
* ----------------------------------------------------------------------------
* bit_i = T_i xor T3 is the magnitude in ones' complement. Switch gates are
* active low.

* input inverters
xinv0_p            t0_n         T0         VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  $ static logic
xinv0_n            t0_n         T0         VSS          VSS  sg13_lv_nmos  w=0.3u   l=0.13u  $ static logic
xinv1_p            t1_n         T1         VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  $ static logic
xinv1_n            t1_n         T1         VSS          VSS  sg13_lv_nmos  w=0.3u   l=0.13u  $ static logic
xinv2_p            t2_n         T2         VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  $ static logic
xinv2_n            t2_n         T2         VSS          VSS  sg13_lv_nmos  w=0.3u   l=0.13u  $ static logic
xinv3_p            t3_n         T3         VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  $ static logic
xinv3_n            t3_n         T3         VSS          VSS  sg13_lv_nmos  w=0.3u   l=0.13u  $ static logic
xbuf3_p            t3_p         t3_n       VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  $ static logic
xbuf3_n            t3_p         t3_n       VSS          VSS  sg13_lv_nmos  w=0.3u   l=0.13u  $ static logic

* bit0 = T0 xor T3
xxor0_pa           xor0_mid     T0         VDD          VDD  sg13_lv_pmos  w=1.2u   l=0.13u  $ series pair, double width
xxor0_pb           xor0_mid     t3_p       VDD          VDD  sg13_lv_pmos  w=1.2u   l=0.13u  $ series pair, double width
xxor0_pc           bit0         t0_n       xor0_mid     VDD  sg13_lv_pmos  w=1.2u   l=0.13u  $ series pair, double width
xxor0_pd           bit0         t3_n       xor0_mid     VDD  sg13_lv_pmos  w=1.2u   l=0.13u  $ series pair, double width
xxor0_na           bit0         T0         xor0_a       VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width
xxor0_nb           xor0_a       t3_p       VSS          VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width
xxor0_nc           bit0         t0_n       xor0_b       VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width
xxor0_nd           xor0_b       t3_n       VSS          VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width

* bit1 = T1 xor T3
xxor1_pa           xor1_mid     T1         VDD          VDD  sg13_lv_pmos  w=1.2u   l=0.13u  $ series pair, double width
xxor1_pb           xor1_mid     t3_p       VDD          VDD  sg13_lv_pmos  w=1.2u   l=0.13u  $ series pair, double width
xxor1_pc           bit1         t1_n       xor1_mid     VDD  sg13_lv_pmos  w=1.2u   l=0.13u  $ series pair, double width
xxor1_pd           bit1         t3_n       xor1_mid     VDD  sg13_lv_pmos  w=1.2u   l=0.13u  $ series pair, double width
xxor1_na           bit1         T1         xor1_a       VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width
xxor1_nb           xor1_a       t3_p       VSS          VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width
xxor1_nc           bit1         t1_n       xor1_b       VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width
xxor1_nd           xor1_b       t3_n       VSS          VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width

* bit2 = T2 xor T3
xxor2_pa           xor2_mid     T2         VDD          VDD  sg13_lv_pmos  w=1.2u   l=0.13u  $ series pair, double width
xxor2_pb           xor2_mid     t3_p       VDD          VDD  sg13_lv_pmos  w=1.2u   l=0.13u  $ series pair, double width
xxor2_pc           bit2         t2_n       xor2_mid     VDD  sg13_lv_pmos  w=1.2u   l=0.13u  $ series pair, double width
xxor2_pd           bit2         t3_n       xor2_mid     VDD  sg13_lv_pmos  w=1.2u   l=0.13u  $ series pair, double width
xxor2_na           bit2         T2         xor2_a       VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width
xxor2_nb           xor2_a       t3_p       VSS          VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width
xxor2_nc           bit2         t2_n       xor2_b       VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width
xxor2_nd           xor2_b       t3_n       VSS          VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width

* BL select, low when bit_i is set and T3 is low
xbl0_pa            bl_on_n0     bit0       VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  $ static logic
xbl0_pb            bl_on_n0     t3_n       VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  $ static logic
xbl0_na            bl_on_n0     bit0       bl0_mid      VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width
xbl0_nb            bl0_mid      t3_n       VSS          VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width
xbl1_pa            bl_on_n1     bit1       VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  $ static logic
xbl1_pb            bl_on_n1     t3_n       VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  $ static logic
xbl1_na            bl_on_n1     bit1       bl1_mid      VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width
xbl1_nb            bl1_mid      t3_n       VSS          VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width
xbl2_pa            bl_on_n2     bit2       VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  $ static logic
xbl2_pb            bl_on_n2     t3_n       VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  $ static logic
xbl2_na            bl_on_n2     bit2       bl2_mid      VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width
xbl2_nb            bl2_mid      t3_n       VSS          VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width

* BLB select, low when bit_i and T3 are set
xblb0_pa           blb_on_n0    bit0       VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  $ static logic
xblb0_pb           blb_on_n0    t3_p       VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  $ static logic
xblb0_na           blb_on_n0    bit0       blb0_mid     VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width
xblb0_nb           blb0_mid     t3_p       VSS          VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width
xblb1_pa           blb_on_n1    bit1       VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  $ static logic
xblb1_pb           blb_on_n1    t3_p       VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  $ static logic
xblb1_na           blb_on_n1    bit1       blb1_mid     VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width
xblb1_nb           blb1_mid     t3_p       VSS          VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width
xblb2_pa           blb_on_n2    bit2       VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  $ static logic
xblb2_pb           blb_on_n2    t3_p       VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  $ static logic
xblb2_na           blb_on_n2    bit2       blb2_mid     VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width
xblb2_nb           blb2_mid     t3_p       VSS          VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair, double width

* ----------------------------------------------------------------------------
* Trim current cells
* ----------------------------------------------------------------------------
* Every cell is the 0.5 nA unit of the VBP diode. An off branch is dumped to
* VSS instead of being left open, so its sources stay in saturation and the
* branch node does not recharge from the line when the code changes.

* bit2, 2 nA
xcell2_1           branch2      VBP        VDD          VDD  sg13_lv_pmos  w=0.15u  l=5u     $ 0.5 nA unit
xcell2_2           branch2      VBP        VDD          VDD  sg13_lv_pmos  w=0.15u  l=5u     $ 0.5 nA unit
xcell2_3           branch2      VBP        VDD          VDD  sg13_lv_pmos  w=0.15u  l=5u     $ 0.5 nA unit
xcell2_4           branch2      VBP        VDD          VDD  sg13_lv_pmos  w=0.15u  l=5u     $ 0.5 nA unit
xswitch2_bl        BL           bl_on_n2   branch2      VDD  sg13_lv_pmos  w=0.15u  l=0.13u  $ minimum, least line capacitance
xswitch2_blb       BLB          blb_on_n2  branch2      VDD  sg13_lv_pmos  w=0.15u  l=0.13u  $ minimum, least line capacitance
xswitch2_dump      VSS          bit2       branch2      VDD  sg13_lv_pmos  w=0.15u  l=0.13u  $ matches the line switches

* bit1, 1 nA
xcell1_1           branch1      VBP        VDD          VDD  sg13_lv_pmos  w=0.15u  l=5u     $ 0.5 nA unit
xcell1_2           branch1      VBP        VDD          VDD  sg13_lv_pmos  w=0.15u  l=5u     $ 0.5 nA unit
xswitch1_bl        BL           bl_on_n1   branch1      VDD  sg13_lv_pmos  w=0.15u  l=0.13u  $ minimum, least line capacitance
xswitch1_blb       BLB          blb_on_n1  branch1      VDD  sg13_lv_pmos  w=0.15u  l=0.13u  $ minimum, least line capacitance
xswitch1_dump      VSS          bit1       branch1      VDD  sg13_lv_pmos  w=0.15u  l=0.13u  $ matches the line switches

* bit0, 0.5 nA
xcell0_1           branch0      VBP        VDD          VDD  sg13_lv_pmos  w=0.15u  l=5u     $ 0.5 nA unit
xswitch0_bl        BL           bl_on_n0   branch0      VDD  sg13_lv_pmos  w=0.15u  l=0.13u  $ minimum, least line capacitance
xswitch0_blb       BLB          blb_on_n0  branch0      VDD  sg13_lv_pmos  w=0.15u  l=0.13u  $ minimum, least line capacitance
xswitch0_dump      VSS          bit0       branch0      VDD  sg13_lv_pmos  w=0.15u  l=0.13u  $ matches the line switches

* sign unit, the plus one of a negative code
xcell_sign         branch_sign  VBP        VDD          VDD  sg13_lv_pmos  w=0.15u  l=5u     $ 0.5 nA unit
xswitch_sign_blb   BLB          t3_n       branch_sign  VDD  sg13_lv_pmos  w=0.15u  l=0.13u  $ minimum, least line capacitance
xswitch_sign_dump  VSS          t3_p       branch_sign  VDD  sg13_lv_pmos  w=0.15u  l=0.13u  $ matches the line switches

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* From power-up until the first DONE of the second read, a charger lifts VBN
* to near its rest and a short sink pulls about 30 nA from VBP, so VBP and
* both lines reach rest within the warm-up reads. The first read's DONE is
* ignored because it can fire while VL and VR were precharged on a supply
* still ramping. Each latch powers up with its first node low, because the
* pull-up of its second node is much the stronger.

* primed, set while CLK is low
xprimed_p1         primed_n     primed     VDD          VDD  sg13_lv_pmos  w=0.3u   l=0.13u  $ strong, wins at power-up
xprimed_n1         primed_n     primed     VSS          VSS  sg13_lv_nmos  w=0.3u   l=0.13u  $ static logic
xprimed_p2         primed       primed_n   VDD          VDD  sg13_lv_pmos  w=0.15u  l=1u     $ weak, loses at power-up
xprimed_n2         primed       primed_n   VSS          VSS  sg13_lv_nmos  w=0.15u  l=1u     $ weak, the set device overrides it
xprimed_set        primed       CLK        VDD          VDD  sg13_lv_pmos  w=0.6u   l=0.13u  $ beats the weak hold

* armed, set while CLK is high after primed
xarmed_p1          armed_n      armed      VDD          VDD  sg13_lv_pmos  w=0.3u   l=0.13u  $ strong, wins at power-up
xarmed_n1          armed_n      armed      VSS          VSS  sg13_lv_nmos  w=0.3u   l=0.13u  $ static logic
xarmed_p2          armed        armed_n    VDD          VDD  sg13_lv_pmos  w=0.15u  l=1u     $ weak, loses at power-up
xarmed_n2          armed        armed_n    VSS          VSS  sg13_lv_nmos  w=0.15u  l=0.5u   $ long, off for good once armed, little leakage
xarmed_set1        armed_n      CLK        armed_mid    VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair beats the pull-up
xarmed_set2        armed_mid    primed     VSS          VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair beats the pull-up
xarmed_cap_high    armed_n      VDD                             cap_cmim      w=3u     l=3u     $ about 13 fF, lifts armed_n with the supply
xarmed_cap_low     armed        VSS                             cap_cmim      w=3u     l=3u     $ about 13 fF, holds armed low on the ramp

* run, set by DONE after armed; start is its complement
xrun_p1            start        run        VDD          VDD  sg13_lv_pmos  w=0.3u   l=0.13u  $ strong, wins at power-up
xrun_n1            start        run        VSS          VSS  sg13_lv_nmos  w=0.3u   l=0.13u  $ static logic
xrun_p2            run          start      VDD          VDD  sg13_lv_pmos  w=0.15u  l=1u     $ weak, loses at power-up
xrun_n2            run          start      VSS          VSS  sg13_lv_nmos  w=0.15u  l=0.5u   $ long, off for good once run, little leakage
xrun_set1          start        DONE       run_mid      VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair beats the pull-up
xrun_set2          run_mid      armed      VSS          VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ series pair beats the pull-up
xrun_cap_high      start        VDD                             cap_cmim      w=3u     l=3u     $ about 13 fF, lifts start with the supply
xrun_cap_low       run          VSS                             cap_cmim      w=3u     l=3u     $ about 13 fF, holds run low on the ramp
xrun_buf_p         enable_n     start      VDD          VDD  sg13_lv_pmos  w=0.3u   l=0.13u  $ keeps the charger's gates off the latch
xrun_buf_n         enable_n     start      VSS          VSS  sg13_lv_nmos  w=0.15u  l=0.5u   $ long, off for good once run, little leakage

* VBN charger, on while VBN is below the trip of the sense device
xvbn_load          vbn_low      enable_n   VDD          VDD  sg13_lv_pmos  w=0.15u  l=10u    $ about 0.1 uA, sets the trip
xvbn_sense         vbn_low      IREF       VSS          VSS  sg13_lv_nmos  w=0.15u  l=1u     $ lv trip, below VBN rest at every corner
xvbn_inv_p         charge_n     vbn_low    VDD          VDD  sg13_lv_pmos  w=0.15u  l=0.5u   $ long, limits crowbar current
xvbn_inv_n         charge_n     vbn_low    VSS          VSS  sg13_lv_nmos  w=0.15u  l=0.5u   $ long, limits crowbar current
xvbn_gate          charge_mid   enable_n   VDD          VDD  sg13_hv_pmos  w=0.3u   l=0.4u   $ hv, so its leakage does not lift VBN
xvbn_charge        IREF         charge_n   charge_mid   VDD  sg13_lv_pmos  w=0.15u  l=4u     $ a few hundred nA into VBN

* VBP boost
xboost             VBP          IREF       boost_mid    VSS  sg13_hv_nmos  w=2u     l=2.5u   $ about eight 4 nA units, short to keep VBN light
xboost_gate        boost_mid    start      VSS          VSS  sg13_hv_nmos  w=0.3u   l=0.45u  $ hv, so its leakage does not pull on VBP

.ends puf_trim_dac
