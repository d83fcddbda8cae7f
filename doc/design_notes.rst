==========================
wisbit design notes
==========================

Each note below records a design failure met while the column was brought
up, with its cause and its fix. Figures name the run that gave them.

1 Sense amplifier
=================

1.1 Mirror gain of 1.5 instead of 4
-----------------------------------

The first input stage used one diode of W 0.15 um and one output device of
W 0.6 um at the same length. A transient of the short bench at ff_hot showed
4.5 nA in the diode and 6.7 nA in the output, a gain of 1.5. Narrow lv NMOS
devices have a lower threshold, so the current does not scale with W at this
width. The diode and each output are now the same 0.4/6 unit, and the output
is four units in parallel. The zero-difference race t0 then followed
C·V_trip/(4·IB) at every corner (signoff sim of sa_read, schematic, all five
corners).

1.2 Zero-difference race stalled at fs_cold
-------------------------------------------

With the PMOS pair of the latch tied to VDD, VL and VR fell together until
the PMOS pair began to pull them back, which is close to the detector's own
trip point. The common fall slowed down, and t0 at fs_cold exceeded the
2.2 us sense phase (about 2.5 us in a parameter scan of the short bench). A
PMOS tail switch driven by the inverted EN now keeps the whole latch off until
the detector fires. t0 at fs_cold fell to 1.13 us, and the worst corner is
ss_cold at 1.51 us (signoff sim of sa_read, schematic).

1.3 Detector sink drew 1 uA after every decision
------------------------------------------------

The 4 nA sink that holds EN low was drawn as an lv NMOS on VBN. VBN is set by
the hv NMOS diode of the IREF mirror, so the lv device ran far above its
threshold and carried about 0.95 uA from DONE until CLK rose. The short
bench spent 2.7 pJ a cycle at tt, and the first column run printed 2.7 pJ a
read. The sink is now one hv unit of the IREF mirror, and the short bench
spends 0.39 pJ a cycle. With the lower trip current the detector fires
earlier, so the race loads were raised from 50 fF to 70 fF to keep the weak
race at three line time constants at ss_cold. t0 is then 0.73 us at tt and
1.29 us at ss_cold (signoff sim of sa_read, schematic).

1.4 DONE ahead of DOUT
----------------------

DONE is taken from the detector output EN through two inverters. In the
waveforms of the first cut DOUT settled 0.4 to 3.2 ns after DONE, and in a
balanced race the mirrors kept pulling both race nodes down until WLEN fell.
The winner dipped to about 0.5 V while the latch resolved, both NAND inputs
of the SR latch were low together, and DOUT pulsed high for 2.5 ns after
DONE. A sequencer or tester that latches DOUT on DONE would read such a race
wrong, and the trim search reads exactly these races. sa_read now measures
both effects at eight supply phases (section 4.1), and the first cut fails
both of its rows at every corner, so sa_done_after_dout and
sa_dout_crossings stand in signoff/pending.

A repaired sense amplifier was built and runs on the short bench at every
corner, but it stops the column transient, so the column still carries the
first cut. In the repair VL and VR reach the SR latch through two inverters
of one size each, so the latch's state loads both race nodes alike. Each
mirror output has a second series switch driven by EN's first inverter,
which stops the pull at the decision. DONE comes from an AOI22 of the set
and reset lines with the DOUT pin and its inverse, followed by five
inverters, so it rises only once DOUT shows the decision. Set is
NOR(VL high, VR fallen) and reset the mirror image, so the other side's fall
stage blocks each gate before its own side's high stage can open it, and the
SR latch is a NOR pair whose q side pulls down harder, so that q powers up
low. The added part of the netlist is given below.

::

  xsel    swl    enb    mirl  VSS  sg13_lv_nmos w=0.30u l=0.13u
  xser    swr    enb    mirr  VSS  sg13_lv_nmos w=0.30u l=0.13u
  xbl1n   vlfall VL     VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
  xbl1p   vlfall VL     VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
  xbl2n   vlhigh vlfall VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
  xbl2p   vlhigh vlfall VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
  (the same buffer on VR gives vrfall and vrhigh)
  xst1p   stp    vlhigh VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
  xst2p   set    vrfall stp   VDD  sg13_lv_pmos w=0.60u l=0.13u
  xst1n   set    vlhigh VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
  xst2n   set    vrfall VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
  (reset is the same gate on vrhigh and vlfall)
  xsq1p   sqp    reset  VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
  xsq2p   q      qb     sqp   VDD  sg13_lv_pmos w=0.60u l=0.13u
  xsq1n   q      reset  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
  xsq2n   q      qb     VSS   VSS  sg13_lv_nmos w=0.45u l=0.13u
  (qb is the same gate on set and q, with 0.30 um NMOS)
  xdsn    doutb  DOUT   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
  xdsp    doutb  DOUT   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
  xag1n   pending set   agn1  VSS  sg13_lv_nmos w=0.30u l=0.13u
  xag2n   agn1   DOUT   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
  xag3n   pending reset agn2  VSS  sg13_lv_nmos w=0.30u l=0.13u
  xag4n   agn2   doutb  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
  xag1p   agp    set    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
  xag2p   agp    DOUT   VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
  xag3p   pending reset agp   VDD  sg13_lv_pmos w=0.60u l=0.13u
  xag4p   pending doutb agp   VDD  sg13_lv_pmos w=0.60u l=0.13u
  (five inverters of 0.30 um, the last PMOS 0.60 um, from pending to DONE)

On the short bench the repair gave DONE 0.12 ns (ff_hot) to 0.31 ns
(ss_cold) after DOUT had settled, and DOUT crossed VDD/2 once a read at every
corner and supply phase (signoff sim of sa_read with the repair, schematic,
each corner). With two inverters behind the completion gate DONE rose only
0.09 ns after DOUT at tt, which is why five are used.

The versions of the repair and the column runs that were tried are listed
below. Each column run is signoff sim of column_read at tt, schematic, and
every stop was "timestep too small" at a latch decision, named at the first
spot's gate node (note 3.4).

1. NAND(VL fallen, VR high) for set. At fs_cold a balanced latch dragged
   both race nodes to 0.44 V together as its tails opened, set and reset
   both dipped to 0.7 to 0.9 V for about 0.1 ns, and sa_read stopped at
   fs_cold and ss_cold. The column stopped at 35 us.
2. NOR set and reset with a symmetric NOR SR latch. sa_read ran at every
   corner, but the column stopped at 0.43 us on the supply ramp, with q and
   qb both at 0.2 to 0.4 V, resolving their power-up state.
3. The q side pulled down harder, so q powers up low. The column passed the
   ramp and stopped at 30 us. A NAND SR latch behind one more inverter a
   side stopped it at 55 us.
4. Version 3 with the start-up path of section 2. Stopped at 8.57 us with
   1 fF of wire load on every logic node of the sense amplifier, and at
   8.53 us with an always-on 0.15/3 um PMOS in each word-line pull-up.
5. Version 4 with a 3 um long enable PMOS in each word-line driver, so that
   WLB rises in 4 to 6 ns. The column ran through at tt with every bit
   right, but at 0.540 pJ a read against 0.413 pJ, and no other corner was
   run.
6. Version 4 with the series pull-up and a 5 ns step cap in place of 10 ns
   stopped at 25.3 us, and with vntol = 1e-6 at 13.0 us.

The column then carried the first cut until its transient could run
through its decisions at every corner. With the column benches in segments
(note 3.20) the repaired column read every bit right at every corner
(section 7), with an iteration limit of 500 for the operating point
(itl1), and it is in the column since the repairs came back (note 7.2).
Without that limit the operating point of sa_read's weak reads at ss_cold
failed in gmin and source stepping, at every step cap, once the completion
logic and the start-up path were both in the short bench.

1.5 Detector sink moved VBN
---------------------------

The detector's 4 nA sink had its gate on VBN, the bias net of the whole
column, and its drain on EN. EN is pulled to 0 V in reset and lifted to VDD
at every decision, so each edge moved the sink between triode and
saturation and coupled its gate charge into VBN. sa_read now makes its
balanced races back to back in one transient and prints vbn_move_mv, the
distance of VBN from its operating point as the second race starts. The
square wave rides on VBN as a ripple of about 0.33 mV either side of its DC
level, so the figure is the average over one supply period ending 1 ns
before the second CLK fall. On the first cut VBN stood 2.01 mV off at tt,
2.39 mV at ff_hot and 1.73 mV at ss_cold, which moves IB by a few percent
(signoff sim of sa_read, schematic, 2026-12-23).

The sink now takes its gate from a local node. An hv unit on VBN carries
4 nA into a PMOS diode, a PMOS of the same size mirrors it into a local hv
diode, and the sink copies that diode 1:1. EN's swing lands on the local
node, which moves by about 15 mV at each edge and recovers within the
read. VBN still carries one hv gate, now always in saturation, so its load
and the start-up path are unchanged. Table 14 compares sa_read before and
after the repair.

.. list-table:: Table 14. sa_read with the local sink bias (signoff sim, schematic, 2026-12-23)
   :header-rows: 1

   * - Corner
     - vbn_move_mv, first cut
     - vbn_move_mv, repaired
     - t0 (ns), first cut / repaired
   * - tt
     - 2.0089
     - 0.0208
     - 968.36 / 953.72
   * - ff_hot
     - 2.3878
     - 0.0165
     - 394.43 / 392.23
   * - ss_cold
     - 1.7303
     - 0.0127
     - 1620.0 / 1618.3

Every other sa_read figure moved by less than 1 %. The project's row
sa_vbn_recovery holds the figure below 0.35 mV, the move that shifts IB by
0.5 %. The 8 nA branch raised the read energy at tt from 0.475 to 0.499 pJ,
its bias share from 0.118 to 0.146 pJ (signoff sim of column_read at tt,
schematic, 2026-12-23), and power_up at tt still met start_up_rest at
0.031 mV (signoff sim of power_up, schematic, 2026-12-23).

2 Bias
======

2.1 VBP took 25 us to settle after IREF starts
----------------------------------------------

The 4 nA VBP leg slewed about 0.3 pF of PMOS gate area, 32 units of
0.3/10 um, plus a 96 fF MIM. In the column bench VBP was still 70 mV away
from its rest point 12 us after IREF started, so the first pattern read ran
with IB far below 4 nA. Every PMOS unit is now 0.15/5 um at the same W/L and
the MIM is 4/4 um. The expected IB mismatch between the lines stays near
0.15 nA at one sigma.

2.2 Bit-line rest point below the window at ff_hot
--------------------------------------------------

The line rests at 0.061 V at ff_hot (signoff sim of sa_read, schematic), below
the 0.12 V at which the diode keeps four thermal voltages of drain bias. A
smaller diode W/L barely moves it, because the narrow devices that would give
it have the lower threshold of note 1.1. Two diodes in series reach 0.10 V
but triple the line time constant to 1.5 us at tt, so the single unit stays.

The lower bound of the window is dropped from the architecture. The diode's
gate and drain are one node, so it conducts at any line voltage. A low rest
point only raises the oxide bias, which oxide_headroom_v bounds (note 8.1),
and the missing drain bias raises the mirror gain of both sides alike, which
the race and weak read times already include. The upper bound, 0.35 V at
ss_cold where the oxide budget ends, holds with 0.219 V (signoff sim of
sa_read at ss_cold, schematic).

2.3 Bias still settling at the first weak read
----------------------------------------------

With the first cut's bias, VBN reached rest about 3.5 us after the supply
ramp began at ss_cold, and VBP then slewed on its 4 nA leg at about
54 mV/us until about 10 us. The lines filled only after that, so the first
weak read of the power_up bench started with both lines about 70 mV below
rest and warm-up reads 1 to 3 raised no DONE (ngspice run of the power_up
deck outside signoff, schematic, ss_cold). At tt the lines were 5.4 mV low
and reads 1 and 2 raised no DONE (signoff sim of power_up, schematic, tt).

A start-up path was designed for the trim DAC, held by latches that power
up in their start state. A long PMOS charger pushes current into VBN until
an lv NMOS on VBN trips, below VBN's rest at every corner, and a short hv
NMOS of about eight 4 nA units pulls on VBP. IB then runs about nine times
its rest value, so the lines fill within a read. The latches are released
by the DONE of the second read. The first read's DONE is ignored, because it
fires about 0.5 us after power-up at every corner, from VL and VR that were
precharged while the supply was still ramping. After the release VBP and the
lines relax to rest within about 3 us. The path adds 31 devices, four of them
MIMs, and once released it draws only the leakage of its logic. It takes CLK
and DONE as two more logic ports of the trim DAC. Section 6 gives its result
on the power_up bench, where it met both start-up rows at every corner.

With the path in the column, the unsegmented column_read stopped at three
corners, as note 3.19 describes. In segments (note 3.20) it met both
start-up rows at every corner (section 6), and it is in the column since
the repairs came back (note 7.2). Its devices, from puf_trim_dac, are:

::

  xprimed_p1        primed_n   primed     VDD        VDD  sg13_lv_pmos  w=0.3u l=0.13u
  xprimed_n1        primed_n   primed     VSS        VSS  sg13_lv_nmos  w=0.3u l=0.13u
  xprimed_p2        primed     primed_n   VDD        VDD  sg13_lv_pmos  w=0.15u l=1u
  xprimed_n2        primed     primed_n   VSS        VSS  sg13_lv_nmos  w=0.15u l=1u
  xprimed_set       primed     CLK        VDD        VDD  sg13_lv_pmos  w=0.6u l=0.13u
  xarmed_p1         armed_n    armed      VDD        VDD  sg13_lv_pmos  w=0.3u l=0.13u
  xarmed_n1         armed_n    armed      VSS        VSS  sg13_lv_nmos  w=0.3u l=0.13u
  xarmed_p2         armed      armed_n    VDD        VDD  sg13_lv_pmos  w=0.15u l=1u
  xarmed_n2         armed      armed_n    VSS        VSS  sg13_lv_nmos  w=0.15u l=0.5u
  xarmed_set1       armed_n    CLK        armed_mid  VSS  sg13_lv_nmos  w=0.6u l=0.13u
  xarmed_set2       armed_mid  primed     VSS        VSS  sg13_lv_nmos  w=0.6u l=0.13u
  xarmed_cap_high   armed_n    VDD        cap_cmim w=3u l=3u
  xarmed_cap_low    armed      VSS        cap_cmim w=3u l=3u
  xrun_p1           start      run        VDD        VDD  sg13_lv_pmos  w=0.3u l=0.13u
  xrun_n1           start      run        VSS        VSS  sg13_lv_nmos  w=0.3u l=0.13u
  xrun_p2           run        start      VDD        VDD  sg13_lv_pmos  w=0.15u l=1u
  xrun_n2           run        start      VSS        VSS  sg13_lv_nmos  w=0.15u l=0.5u
  xrun_set1         start      DONE       run_mid    VSS  sg13_lv_nmos  w=0.6u l=0.13u
  xrun_set2         run_mid    armed      VSS        VSS  sg13_lv_nmos  w=0.6u l=0.13u
  xrun_cap_high     start      VDD        cap_cmim w=3u l=3u
  xrun_cap_low      run        VSS        cap_cmim w=3u l=3u
  xrun_buf_p        enable_n   start      VDD        VDD  sg13_lv_pmos  w=0.3u l=0.13u
  xrun_buf_n        enable_n   start      VSS        VSS  sg13_lv_nmos  w=0.15u l=0.5u
  xvbn_load         vbn_low    enable_n   VDD        VDD  sg13_lv_pmos  w=0.15u l=10u
  xvbn_sense        vbn_low    IREF       VSS        VSS  sg13_lv_nmos  w=0.15u l=1u
  xvbn_inv_p        charge_n   vbn_low    VDD        VDD  sg13_lv_pmos  w=0.15u l=0.5u
  xvbn_inv_n        charge_n   vbn_low    VSS        VSS  sg13_lv_nmos  w=0.15u l=0.5u
  xvbn_gate         charge_mid enable_n   VDD        VDD  sg13_hv_pmos  w=0.3u l=0.4u
  xvbn_charge       IREF       charge_n   charge_mid VDD  sg13_lv_pmos  w=0.15u l=4u
  xboost            VBP        IREF       boost_mid  VSS  sg13_hv_nmos  w=2u l=2.5u
  xboost_gate       boost_mid  start      VSS        VSS  sg13_hv_nmos  w=0.3u l=0.45u

2.4 Start latch powered up in its run state
-------------------------------------------

In the first version of the start-up path the gates of the charger's load
and enable PMOS sat on the latch's run node. Their channels, tied to VDD,
coupled that node up with the supply ramp, and at tt the latch came up in
its run state (0.25 V on run at 0.3 us with VDD at 0.30 V), so the path never
acted. The charger was then driven through an inverter from the start node,
and a 13 fF MIM on each node of the run and armed latches pulls the start
side toward VDD and the other side toward VSS on the ramp.

2.5 Start-up switches leaking on the bias
-----------------------------------------

The first start-up path switched the VBP boost and the VBN charger off with
minimum lv devices. Once released, the lv NMOS under the boost still leaked
enough through the boost device to pull on VBP, which sat 1.0 mV lower at
ff_hot and moved the line's rest by 0.9 mV, about 0.1 nA of IB (ngspice runs
of the power_up deck outside signoff, schematic, ff_hot). Both switches
became minimum hv devices, whose higher threshold leaves VBP and the lines
at the rest that they had without the start-up path.

2.6 Start latches on a slow supply ramp
---------------------------------------

The primed, armed and run latches of the start-up path must come up in
their start state, with start high and run, armed and primed low. They do
so from their sizing and, in the run and armed latches, from the 13 fF MIMs
of note 2.4. The 1 us ramp of power_up couples a hundred times
the current of the 100 us ramp that a regulator can give, so the
start_ramp testbench holds the latches on the slow ramp over mismatch. It
contains the trim DAC and the precharge, whose sources load VBP and whose hv
clamp diodes are the only DC load of each line, with the 27 fF line of the
short bench. Its stimuli are listed below.

.. list-table:: Table 4. Stimuli of the start_ramp testbench
   :header-rows: 1

   * - Input
     - Drive
   * - Supply
     - 0 V to the corner's VDD in 100 us through 10 ohm, with the 60 mV
       10 MHz square wave (1 ns edges) and 1 pF of decoupling
   * - IREF
     - 20 nA from the start of the ramp
   * - CLK
     - tied to the supply through 1 kohm, high as before the first read
   * - DONE, T0 to T3
     - 0 V through 1 kohm

CLK follows the supply, as logic on the same supply would hold it, so the
set device of primed has no gate drive and leaks into primed on the whole
ramp. That is less favourable than the clock of power_up, which sits at
the final VDD from time zero.

The figures of the testbench are defined in the next table. Levels are
100 ns averages, one square-wave period, ending at the end of the ramp
(100 us) and 10 us later. A split is taken on the waveform, ripple
included, from the time the ramp passes 0.2 V to the end of the run.

.. list-table:: Table 5. Figures of the start_ramp testbench
   :header-rows: 1

   * - Figure
     - Definition
   * - start_margin_v
     - start minus VDD/2, the smaller of the two samples
   * - run_margin_v, armed_margin_v, primed_margin_v
     - VDD/2 minus the node, the smaller of the two samples
   * - start_split_v
     - smallest start minus run on the ramp
   * - armed_split_v, primed_split_v
     - smallest armed_n minus armed and primed_n minus primed on the ramp
   * - latches_flipped
     - latches with a negative margin

A negative margin or split is a latch out of its start state. Table 6 gives
the smallest figure over 40 fixed-seed mismatch samples at each corner
(signoff sim of start_ramp, schematic, 40 samples, ss_cold and ff_hot,
2026-12-23). Sample N ran with seed N. Sample 9 at ff_hot had not finished
when the testbench's 10-minute limit ended it, so the ff_hot figures of
signoff sim are the smallest over the other 39 samples. The same deck with
seed 9, run once in ngspice outside signoff on an unloaded core, ran through
in 3.9 minutes with every latch in its start state and every figure above
the ff_hot row of Table 6 (start_split_v 0.174 V, primed_split_v 0.170 V,
start_margin_v 0.660 V). Why the signoff run of that sample took over 10
minutes was not found.

.. list-table:: Table 6. Start latches on a 100 us ramp, smallest over 40 samples
   :header-rows: 1

   * - Corner
     - start_margin_v
     - start_split_v (sample)
     - armed_split_v (sample)
     - primed_split_v (sample)
     - latches_flipped
     - Wall time (min)
   * - ss_cold
     - 0.540 in every sample
     - 0.145 (4)
     - 0.156 (39)
     - 0.015 (10)
     - 0
     - 30.4
   * - ff_hot
     - 0.660 in every sample
     - 0.173 (14)
     - 0.171 (1)
     - 0.170 (12)
     - 0
     - 33.6

Every sample that finished came up with every latch in its start state,
and the run, armed and primed margins were equal to the start margin within
0.1 mV, because each latch had settled to the rails long before the end of
the ramp. The run and armed latches split by at least 0.145 V from the time
the ramp passes 0.2 V, with the supply near 0.17 V in a trough of the square
wave, carried by their MIMs. The primed latch has no MIM and CLK's set
device leaks into it, so it splits least at ss_cold, down to 15 mV in the
same trough. At ff_hot it decides below 0.1 V of supply and splits as far as
the other two. It resolved the right way in every sample. A primed latch
that came up set would not start the path early by itself, but the armed
latch would then set on the first high CLK and the run latch on the first
DONE, which the path is meant to ignore.

The 40 runs of a corner ran eight at a time on a machine shared with other
simulations. Not run: tt, sf_hot and fs_cold; ramps slower than 100 us;
CLK or DONE moving during the ramp; the sense amplifier on the lines; the
drawn trim DAC, which does not exist yet. The testbench needs the trim DAC
with the start-up path and its CLK and DONE ports (note 2.3).

3 Simulation
============

3.1 Breakdown spot at zero bias
-------------------------------

The spot's shot-noise term used abs() of its current. The short bench failed
with "timestep too small" on its first read with the dummy spot at zero
current, and ran once the magnitude became sqrt(i² + 1e-36 A²), which is
smooth at zero.

3.2 Exponential law far above the read bias
-------------------------------------------

The short bench still failed at fs_cold on the BLB weak read. Newton trial
points far above the read bias can overflow the plain exponential, so above
an exponent of 12 (2.4 V of oxide bias, which no read reaches) the law now
continues along its tangent. The short bench then ran at all five corners.
The column failures of note 3.4 have another cause.

3.3 Tolerances for nanoampere currents
--------------------------------------

ngspice's default abstol of 1 pA is a large share of a 0.5 nA trim step. The
configuration sets abstol to 10 fA and vntol to 0.1 uV for every run.

3.4 Column transient stopped at the latch decision
--------------------------------------------------

With second-order gear the column transient stopped with "timestep too
small" at 10 to 60 us, always naming the gate node of the first spot in the
netlist. Reversing the order of the spots moved the name to the new first
one, and spots written as B-sources failed in the same way, so neither the
spot model nor one cell is the cause. A dump of the failing run showed the
step collapsing as EN began to rise and the latch snapped. An added 1 fF per
gate node, a 1 pS or 100 pS shunt across each spot, itl4 = 100, trap
integration and reltol = 1e-3 all failed within 20 us. trtol = 1 ran one
column at tt but failed once the bench started from a supply ramp. First-order
integration (maxord = 1) ran the whole column at tt with the same bits and
an energy within 0.5 % of the trtol = 1 run, at about 56,000 time points and
9.4 minutes, which exceeds the 6-minute budget of a column read.

3.5 Comparisons in ngspice control blocks
-----------------------------------------

In a .control block, `let got = vd > vhalf` redirects the output of
`let got = vd` to a file named vhalf, so every read printed the raw DOUT
voltage. The benches compare with gt, lt, ge, le and ne.

3.6 Operating point of the column
---------------------------------

A .ic on the SR latch made the operating point of the whole column fail, and
with .nodeset instead the operating point at ss_cold still failed after gmin
and source stepping. The column bench now starts from zero with uic and ramps
the supply up in 1 us, and IREF starts at 1 us. This is the power-up that the
four warm-up reads are there for. The short bench keeps its operating point
and its .ic, which converge.

3.7 Measures that found the next read
-------------------------------------

The weak-read measures search forward from the start of the read, and a read
without DONE found the DONE edge of the following read. The stand-in test of
column_read caught it. Every edge of a weak read must now fall inside its own
cycle, or the bench stops with an error.

3.8 Decoder leakage figure
--------------------------

The decoder bench took its leakage as the average supply current over two
quiet supply periods. The square wave's charge residue in that window was
larger than the 0.4 nA of leakage, and with first-order integration the
average came out at -0.2 nA at tt. The bench no longer prints a leakage
figure, and the static energy of the quiet window is still taken off the
switching energy.

3.9 Planted fault without DONE
------------------------------

The first planted circuit fault drove the detector's series switch from the
wrong clock phase, so EN never rose and no read raised DONE. Its column run
stopped with "timestep too small" at 83 us, after 28 reads that were all
counted as undecided, so signoff had no value and the fault was not caught.
A second candidate, with both latch tails held off, stopped at 13 us. The
planted fault then became a wrong gate net on the SR latch, whose run
completes and reads every BLB cell as 1. A fault that removes DONE stays open
until the column transient runs reads that never decide.

That fault patched the sense amplifier's schematic and reran column_read at
tt for about 9 minutes, and once the sense amplifier is drawn its schematic
is no longer simulated. The planted circuit fault is now a low predecoder
gate of puf_wl_decoder on the true A0 line in place of its complement, so two
rows share a word line and two others are never selected. wl_decoder first
stopped on the missing edges of those rows before it printed wrong_outputs,
which is an error and not a catch. It now counts each missing edge and level
as a wrong output, prints wrong_outputs, and leaves out only the edge
figures. The faulty decoder gave 27 wrong outputs at ss_cold (signoff sim of
wl_decoder on a patched copy, schematic), and the clean one 0.

3.10 Figures that cannot be measured
------------------------------------

The first column bench stopped with quit 1 as soon as a weak read lacked an
edge, and so gave no bits_wrong either. With the planted SR latch fault every
BLB cell read 1, but the run had no value and signoff did not count the fault
as caught. The bench now leaves out only the figures that it cannot measure,
with a line saying which, so their rows fail for want of a value while
bits_wrong still counts. Those lines do not start with "error", which signoff
reads as an ngspice error that voids the whole run.

In ngspice an `if` on a missing vector only warns and skips its block, and
a failed `let` keeps the old value. read_noise's check that the race state
has not tripped the detector was skipped that way when v(xsa.en) was
missing. It now presets a flag, sets it from the vector's length and stops
with an error when the flag is still clear, and a stand-in test without the
node shows the stop. The oxide figures of sa_read and column_read preset
their values below any real bias for the same reason.

3.11 A reset for every trim read
--------------------------------

The first sa_offset changed the code and the test current with alterparam,
which needs a reset, and the reset parsed the kit models again for about
0.9 s a read. A run of 19 reads took 50 s. The search now sets every source
of the short bench with alter and never resets, so the circuit and its
mismatch draw stay as loaded. The supply of the short bench was split into a
DC source and the square wave in series for this, so that one alter moves the
supply. A read to DONE still takes 1.0 to 1.5 s at tt, nearly all of it in
the square wave's edges.

3.12 Timestep too small at a balanced latch
-------------------------------------------

In one of the first two samples at tt, a bisection read close to the toggle
stopped with "timestep too small" at node vdd as EN rose, although the
configuration integrates at first order (note 3.4). The same read in a fresh
process ran through, and so did the failing session with the supply altered
by 0.1 uV, so the failure depends on the exact time grid. trtol = 20 cut the
time points by a third but made such stops more frequent, and it was
dropped. A single repeat at a 7 ns step cap still failed in 2 of 40 samples
at ss_cold, stopping again within 1 ns of the first stop, while the same
read ran through at 5 ns and at 3 ns. The search now repeats a read that
stopped this way at most twice, at 5 ns and then 3 ns, counts each repeat as
a read and prints the number of repeats. A third stop fails the search.

3.13 SR latch released at the operating point
---------------------------------------------

A .nodeset on the SR latch of the short bench, tried so that the latch would
follow the supply that the trim search moves, left Q and QB both at 0.57 V in
the operating point at tt. The latch then fell one way or the other during
the race, by code, and the first trim transfer at tt showed a step of
-0.45 nA, while a DC probe gave the right DAC currents. sa_read at tt lost its
weak-read edge for the same reason. The short bench keeps its .ic, which holds
Q low for the operating point only.

3.14 Column transient at 70 C
-----------------------------

weak_read at ss_cold and 70 C stopped with "timestep too small" at 10.4 us on
the first 200 nA read, as the latch snapped, in the same way as note 3.4.
Its transient caps the internal step at 2 ns, which ran through in 130 s.

3.15 Bias still settling in the warm-up reads
---------------------------------------------

In weak_read at ss_cold and 70 C, VBP was still slewing through the first
three warm-up reads (0.98, 0.85 and 0.76 V at their ends, 0.740 V from the
fourth), and those reads raised no DONE. The pattern reads that follow were
all right, so the four warm-up reads are enough at this corner, but with
little to spare.

3.16 Markers below ground
-------------------------

The first eight-phase sa_read marked a value that its measure had not found
with -1 and rejected anything below zero. DOUT and q undershoot ground by
about 0.4 mV after a falling edge, so every read that left DOUT low was
thrown out as unmeasured. Values found on a waveform now start at -10 and
are rejected below -5.

3.17 Timestep stops in the eight-phase sa_read
----------------------------------------------

sa_read makes 24 latch decisions in one process, against one in the first
cut. In sa_offset the first cut stopped with "timestep too small" on about
1 % of its reads (note 3.12), and at that rate one sa_read run in four would
stop. With the new completion logic sa_read stopped at node vdd at a
decision at fs_cold or ss_cold in every circuit version but one, at step
caps of 5 ns and 2 ns. Neither removing the 1 pF supply decoupling, nor
removing the mirror switches on EN, nor itl4 = 40 let the fs_cold run
through. The hazard is not new: read_noise on the first cut's circuit,
rerun at tt at the same time, stopped at its decision at node vdd in the same
way. sa_offset at tt repeated 0 and 1 reads in two samples, as the first cut
did. sa_read is therefore a command (benches/sa_read.tcl)
that runs the deck and, when a run stops this way, runs it again at a 3 ns
and then a 2 ns step cap. It prints the step cap that ran through and the
number of repeats, and fails when all three stop. column_read cannot repeat
a run in this way and still stops at tt (note 1.4).

3.18 Averages past the end of a stopped transient
-------------------------------------------------

A run of the power_up deck outside signoff stopped with "timestep too small"
at 16.0 us, before its rest window. The average over a window past the last
time point came out as 0 with no failed measure, so the deck printed a line
140 mV from rest as if it had been measured. The deck now checks the last
time point of the transient and prints no distance when the run stopped
before the rest window.

3.19 Column transient stops after a change to the column
--------------------------------------------------------

The first cut's column_read runs through at every corner only in the exact
state of its last sign-off run. With the start-up path of note 2.3 in the
trim DAC, IREF joined to VBN without the pass gate, and every read placed at
the worst supply phase of sa_read (the square wave rising 6.25 ns before
each CLK fall), column_read stopped with "timestep too small" at ss_cold
(30.4 us), fs_cold (15.4 us) and ff_hot (72.9 us), and ran through at tt and
sf_hot with every bit right (signoff sim of column_read, schematic, each
corner). Every stop fell at a latch decision and named the first spot's gate
node, as in note 3.4 and in the runs of the repaired sense amplifier (note
1.4). A dump of the fs_cold run up to the stop showed EN rising through
0.28 V and VR falling through 0.55 V in a strong read, with steps of 0.6 to
0.9 ns until the last one collapsed, and no node outside the latch moving
fast.

Simulator settings tried on the stopped runs, each at one corner, are listed
below. None of them ran every corner.

- rshunt = 1e12 let the fs_cold run through, but stopped ss_cold at 55.5 us
  and the repaired column at tt at 47.9 us.
- KLU in place of the sparse solver stopped ss_cold at 10.4 us.
- pivrel = 1e-2 stopped fs_cold at the same 15.4 us.
- A 5 ns step cap and vntol = 1e-6 moved the stops of the repaired column to
  25.3 us and 13.0 us.
- trtol = 1 ran the repaired column at tt for more than 20 minutes without
  finishing, and signoff stopped it.

The column was then kept in the state of its last sign-off run until the
column benches ran in segments (note 3.20), which removed the dependence on
the time grid.

3.20 Column transients in segments
----------------------------------

The stops of notes 3.4, 3.14, 3.17 and 3.19 are not a property of the
circuit. At a Newton iterate during a latch snap, with a junction forward
biased far beyond any circuit state, the kit's compiled PSP model returns a
NaN from its junction term, and a retried step starts from that iterate, so
one such event ends the run however small the step gets. Whether a long
transient runs through therefore depends on its time grid alone, which is
why nearly any change to the column moved or added a stop.

column_read, weak_read and power_up now run as segments of one read each
(benches/segments.tcl), from a stimulus that is kept in one place
(benches/column_stimulus.tcl). Each boundary lies in precharge, in the
middle of the last flat part of the supply square wave that ends at least
100 ns before CLK falls. That puts it 24.5 ns from the ends of the 1 ns
supply edges on either side, at least 100 ns from CLK, and at least 180 ns
from the address lines. Each segment starts from every node voltage of the
previous segment's last point, held by .ic through the operating point, and
the driver fails the bench when the first point of a segment is more than
1 uV from that state. Every source is continued with its own phase, a
counted CLK pulse train counts down, and a source with no edge left becomes
DC. A segment that stops is run again from the same state at a 3 ns and then
a 1 ns step cap.

The first cut's column was run both ways at tt on 2026-12-23: the
unsegmented deck of the last sign-off run (signoff sim of column_read,
schematic, tt, before the change) and the segmented bench (signoff sim of
column_read, schematic, tt), with the same stimulus and the square wave at
the phase of the earlier runs. Table 7 compares them. The segmented run
needed one rerun, of segment 25 at a 3 ns cap.

.. list-table:: Table 7. First cut at tt, unsegmented and in segments
   :header-rows: 1

   * - Figure
     - Unsegmented
     - Segmented
     - Difference
   * - Bits read (32 cells)
     - all right
     - all right, each as unsegmented
     - none
   * - Weak read on BL (ns)
     - 193.11
     - 193.135
     - 0.03
   * - Weak read on BLB (ns)
     - 193.09
     - 193.11
     - 0.02
   * - Weakest oxide bias (V)
     - 0.92698
     - 0.926993
     - 13 uV
   * - Read energy (pJ)
     - 0.40787
     - 0.40679
     - 0.26 %
   * - CPU time (min)
     - 18.8
     - 22.5
     -

Both runs shared the machine with seven other simulations. The segmented
run costs about a fifth more CPU time, for the ngspice start and the
operating point of each of its 36 segments. Its idle share of the energy
came out 2.5 % higher (0.1199 against 0.1171 pJ), because the average over
0.5 us of square wave falls on a different time grid, while the total
stays within 0.3 %.

The second comparison was made on the column with the start-up path, IREF
joined to VBN, the first cut's sense amplifier and the reads at the tt
worst phase (6.25 ns), where boundaries fall 24.5 ns from supply edges and
the first boundary falls while the start-up path still drives IB at about
nine times its rest value. Both runs used column_read's stimulus and
measures at tt outside signoff on 2026-12-23, one as a single segment that
printed VBN, VBP, both lines and the start latch nodes at each boundary
time, the other in segments. The single segment stopped at the 10 ns step
cap and ran through on its rerun at 3 ns. Table 9 gives the result.

.. list-table:: Table 9. Start-up column at tt, one segment and in segments
   :header-rows: 1

   * - Figure
     - One segment, 3 ns cap
     - Segmented, 10 ns cap
   * - Bits read (32 cells)
     - all right
     - all right, each as in one segment
   * - Weak read on BL and BLB (ns)
     - 204.08 and 204.19
     - 203.80 and 203.98
   * - Weakest oxide bias (V)
     - 0.92717
     - 0.92778
   * - Read energy (pJ)
     - 0.4289
     - 0.4185
   * - Largest difference at a boundary, first boundary
     - VBP 0.20 mV, BL and BLB 0.09 mV, VBN 0.03 mV
     -
   * - Largest difference at a boundary, from the third on
     - VBN, VBP, BL and BLB within 0.02 mV, start latches within 5 uV
     -

The read times agree within 0.3 ns and the oxide bias within 0.6 mV, but
the energy differs by 2.5 %, more than the 0.5 % of the first comparison.
The difference comes from the step cap and not from the hand-over: four
segments of the segmented run (reads 5 to 8) run again from their own
handed states at a 3 ns cap gave 2.0 % more energy each than at 10 ns. The
10 ns print step therefore resolves the charge of the square wave's edges
to about 2 %, which leaves the tt energy of section 7 well inside its
limit. At the first boundary VBP was still slewing under the start-up
path, which is where the 0.2 mV arises, as the kit's own scratch run of a
segmented start-up showed at its first read.

3.21 Trim procedure and its simulator session
--------------------------------------------

lib/trim.tcl held both the production trim procedure and the bench's pipe
to ngspice, so the file that a tester would run carried simulator code.
The procedure (code search, bisection, code bits) stays in lib/trim.tcl and
reads the amplifier through a command that returns 1, 0 or undecided. The
session, the read with its timestep retries and the ngspice output parsers
moved to benches/spice_session.tcl, which sa_offset sources. Four samples of
sa_offset at tt gave byte-identical run folders before and after the split
(signoff sim, schematic, 2026-12-23): the same codes, figures, read counts
and ngspice transcripts.

4 Race and line time constants
==============================

DR1 asks for t0 and the bit-line time constant at every corner. Table 1 gives
them from sa_read in the sign-off run of commit 59feedc (schematic). t0 runs from
CLK falling to DONE on the dummy pair with no spot and code 0. The line time
constant is the time to 63 % of the move after a 0.5 nA step into BL at IB,
taken on 100 ns averages because the line carries the square wave. The weak
read is the 5 nA cell on BL in the same bench, from its word line to DOUT.

.. list-table:: Table 1. Race and line figures of the short bench
   :header-rows: 1

   * - Corner
     - t0 (ns)
     - Line time constant (ns)
     - BL at rest (V)
     - Weak read (ns)
   * - tt
     - 729
     - 500
     - 0.146
     - 195
   * - ss_cold
     - 1292
     - 480
     - 0.219
     - 433
   * - ff_hot
     - 288
     - 480
     - 0.061
     - 80
   * - sf_hot
     - 546
     - 530
     - 0.128
     - 231
   * - fs_cold
     - 931
     - 440
     - 0.147
     - 305

The weak cell carries more than its 5 nA rating, because its oxide sees more
than 0.6 V. In the column of the same run the weak oxide sees 0.775 V at
ss_cold, where the law gives about 16 nA. The line's time constant then
falls in proportion to its current, to about 480 ns x 4/20, near 100 ns, so
the 433 ns race lasts about four of them.

4.1 Worst supply phase
----------------------

The supply square wave is not locked to the read clock in the chip, so
sa_read reads the balanced race and both weak reads at eight phases of the
square wave, 12.5 ns apart. The phase is the time from the square wave's
rising edge to the CLK fall. The balanced race runs eight reads back to back
at a period of 2.5125 us. The weak reads alternate between the dummy with a
5 nA spot on BL and a second cell with a 5 nA spot on BLB at 2.50625 us, so
each weak read follows one of the opposite value, DOUT moves in every weak
read, and each side steps through eight phases. The first read of each
transient starts from the operating point. DONE after DOUT is the smallest
time from DOUT settling to DONE rising over all 24 reads, and the crossing
count adds every crossing of VDD/2 by DOUT beyond the first in each read.

Table 2 gives the worst of each figure with its phase for the column's sense
amplifier, the first cut (signoff sim of sa_read, schematic, each corner,
2026-12-23). The last column is the step cap on which the run went through
(note 3.17).

.. list-table:: Table 2. Short bench at the worst supply phase, first cut
   :header-rows: 1

   * - Corner
     - t0 (ns)
     - t0 phase (ns)
     - Weak read (ns)
     - Weak read phase (ns)
     - DONE after DOUT (ns)
     - Extra DOUT crossings
     - Step cap (ns)
   * - tt
     - 968
     - 37.5
     - 205
     - 6.25 (BLB)
     - -4.25
     - 6
     - 5
   * - ss_cold
     - 1603
     - 25
     - 501
     - 6.25 (BLB)
     - -8.20
     - 7
     - 5
   * - ff_hot
     - 400
     - 12.5
     - 90.0
     - 12.5 (BL)
     - -3.13
     - 8
     - 5
   * - sf_hot
     - 738
     - 37.5
     - 284
     - 18.75 (BLB)
     - -6.23
     - 8
     - 5
   * - fs_cold
     - 1208
     - 12.5
     - 331
     - 50 (BL)
     - -5.39
     - 6
     - 3

The worst balanced race is 130 ns (ff_hot) to 310 ns (ss_cold) slower than
the first cut's phase-locked t0 of Table 1, and the 2000 ns limit holds at
ss_cold with about 400 ns to spare. The worst weak read is 10 to 70 ns
slower. Each worst read follows another read, so the bench does not
separate the supply phase from the state that the read before leaves on VBN
and the lines. DONE leads DOUT by 3.1 to 8.2 ns at the worst phase, and
DOUT crosses VDD/2 again in balanced races, which are the failures of note
1.4. With the repair of note 1.4 the same bench gave t0 of 969 ns at tt and
1620 ns at ss_cold, DONE 0.12 to 0.31 ns after DOUT and no extra crossing.

5 Crossings of the ranges
=========================

The short benches run once outside CI at the four crossings of the
supply and temperature ranges that no corner covers: ff at 70 C and
1.08 V, ss at 70 C and 1.32 V, ff at 70 C and 1.32 V with worst-case
resistors and capacitors, and ss at 0 C and 1.08 V with best-case ones.
Slow and cold at 1.08 V is the ss_cold corner itself. The configuration
crossings/wisbit_crossings.toml takes the column's configuration whole and
adds these corners to it, and `make crossings` runs each short bench at
each crossing. It stays out of signoff/, which CI runs whole.

Table 3 gives the worst figure of each bench at each crossing, on the
column with the series word-line pull-up of note 8.1 and the local sink
bias of note 1.5 (`signoff sim` of the schematic, 2026-12-23; wl_decoder at
commit c526539, which has the same decoder, the other benches at commit
266368b with the crossing phases of benches/column_stimulus.tcl). Every
block worked and every row that these benches carry was met at every
crossing. Each sa_read run at a crossing except ss_hot_1v32 stopped once at
a latch snap and went through on the 3 ns step cap, and power_up at
ss_cold_bcs reran one segment. sa_read ran a second time at the crossings
once the configuration, then a copy of the column's benches and rows,
carried sa_oxide_headroom and sa_vbn_recovery, with the same figures, and
met both. wl_decoder at ff_hot_wcs and ss_cold_bcs gave the same figures
again from the configuration as it now stands.

.. list-table:: Table 3. Short benches at the crossings
   :header-rows: 1

   * - Figure
     - ff, 70 C, 1.08 V
     - ss, 70 C, 1.32 V
     - ff, 70 C, 1.32 V, wcs
     - ss, 0 C, 1.08 V, bcs
   * - t0 (ns)
     - 499.9
     - 988.3
     - 479.9
     - 1317
   * - Weak read (ns), its phase (ns)
     - 197.9, 6.25
     - 170.4, 31.25
     - 98.66, 6.25
     - 416.7, 6.25
   * - DONE after DOUT (ns)
     - 0.183
     - 0.192
     - 0.123
     - 0.323
   * - Extra DOUT crossings
     - 0
     - 0
     - 0
     - 0
   * - oxide_headroom_v on sa_read (V)
     - 0.0174
     - 0.0883
     - 0.0163
     - 0.1475
   * - vbn_move_mv
     - 0.0123
     - 0.0153
     - 0.0120
     - 0.0145
   * - Smallest trim step (nA)
     - 0.4946
     - 0.4732
     - 0.4911
     - 0.4729
   * - Decoder wrong outputs
     - 0
     - 0
     - 0
     - 0
   * - Word-line rise / fall (ns)
     - 8.016 / 0.228
     - 7.637 / 0.230
     - 6.826 / 0.185
     - 7.922 / 0.307
   * - power_up wrong reads
     - 0
     - 0
     - 0
     - 0
   * - Distance from rest at the first weak read (mV)
     - 0.052
     - 0.074
     - 0.061
     - 0.024

After the decoder began to open the dummy row in every sense phase (note
8.2), wl_decoder and power_up ran again at the four crossings, in the same
order (make crossings with those two benches, schematic, 2026-12-24).
Every row was met. The decoder had no wrong output, its word lines rose in
8.007, 7.628, 6.820 and 7.903 ns and fell in 0.228, 0.230, 0.185 and
0.305 ns, power_up had no wrong read, and the lines started the first weak
read 0.054, 0.072, 0.063 and 0.020 mV from rest.

6 Start-up from power-up
========================

The power_up bench ramps the supply from 0 V to the corner's vdd in 1 us
with the square wave applied, starts IREF at the same time and runs CLK
from the start. It makes the four warm-up reads on the dummy row, reads a
5 nA cell on BL and then one on BLB, and returns to the dummy for two more
reads. Each line level is the 100 ns average, one supply period, that ends
as CLK falls, and rest is that level before the third read after the weak
reads. On the column as it stands, with the first cut's bias, warm-up reads
raised no DONE and the lines were far from rest at the first weak read: 2
wrong reads and 5.04 mV at tt, 3 wrong reads and 70.9 mV at ss_cold (signoff
sim of power_up, schematic, 2026-12-23). Both weak reads were right.

Table 8 gives the result of `signoff sim` of power_up at each corner on the
column with the start-up path of note 2.3, the joined IREF net, the sense
amplifier of note 1.4 and the worst-phase reads, in segments (schematic,
2026-12-23). Every warm-up read raised DONE and both weak reads were right
at every corner, no segment needed a rerun, and each line started the first
weak read within 0.08 mV of rest against 0.7 mV. The first DONE is the one
from the precharge on the ramping supply, which the start latch ignores.

.. list-table:: Table 8. Start-up figures of the power_up bench
   :header-rows: 1

   * - Corner
     - Wrong reads
     - First DONE (us)
     - BL from rest (mV)
     - BLB from rest (mV)
   * - tt
     - 0
     - 0.576
     - 0.047
     - 0.032
   * - ss_cold
     - 0
     - 0.717
     - 0.042
     - 0.044
   * - ff_hot
     - 0
     - 0.497
     - 0.079
     - 0.002
   * - sf_hot
     - 0
     - 0.552
     - 0.078
     - 0.043
   * - fs_cold
     - 0
     - 0.646
     - 0.045
     - 0.034

The five corners ran in parallel in 7.5 minutes with other simulations on
the machine. weak_read at ss_cold and 70 C on the same column raised DONE in
every warm-up read and read both 2 nA cells right, in 555 and 556 ns
(signoff sim of weak_read, schematic, 2026-12-23).

7 Column with the repairs
=========================

This section gives the column with the joined IREF net, the start-up path,
the repaired sense amplifier and the reads at each corner's worst
weak-read phase, which is the project's column since the repairs came
back (note 7.2). Table 10 gives the repaired sense amplifier on sa_read at eight
supply phases (signoff sim of sa_read, schematic, each corner,
2026-12-23, ss_cold with itl1 = 500), from which the column's phases were
taken.

.. list-table:: Table 10. Short bench at the worst supply phase, repaired
   :header-rows: 1

   * - Corner
     - t0 (ns)
     - t0 phase (ns)
     - Weak read (ns)
     - Weak read phase (ns)
     - DONE after DOUT (ns)
     - Extra DOUT crossings
     - Step cap (ns)
   * - tt
     - 968
     - 37.5
     - 205
     - 6.25 (BLB)
     - 0.185
     - 0
     - 5
   * - ss_cold
     - 1620
     - 25
     - 502
     - 6.25 (BLB)
     - 0.322
     - 0
     - 5
   * - ff_hot
     - 395
     - 25
     - 89.8
     - 12.5 (BL)
     - 0.126
     - 0
     - 3
   * - sf_hot
     - 741
     - 37.5
     - 285
     - 18.75 (BLB)
     - 0.246
     - 0
     - 5
   * - fs_cold
     - 1217
     - 12.5
     - 330
     - 50 (BL)
     - 0.238
     - 0
     - 5

Table 11 gives column_read on the repaired column in segments (signoff sim
of column_read, schematic, each corner, 2026-12-23). Every bit was right at
every corner. The energy row holds at tt only, where the completion logic
and the start-up path raise the read energy from 0.408 to 0.475 pJ, about
0.057 pJ of it the completion logic's switching.

.. list-table:: Table 11. Column reads with the repairs, in segments
   :header-rows: 1

   * - Corner
     - Bits wrong
     - Weak read BL / BLB (ns)
     - Weakest oxide bias (V)
     - Energy (pJ)
     - Segment reruns
   * - tt
     - 0
     - 203.9 / 204.0
     - 0.928
     - 0.475
     - 3
   * - ss_cold
     - 0
     - 499.9 / 500.1
     - 0.773
     - 0.389
     - 9
   * - ff_hot
     - 0
     - 89.2 / 89.2
     - 1.077
     - 0.895
     - 0
   * - sf_hot
     - 0
     - 281.6 / 282.0
     - 0.840
     - 0.443
     - 0
   * - fs_cold
     - 0
     - 325.2 / 325.4
     - 0.833
     - 0.390
     - 4

No segment stopped three times. At ss_cold two segments needed both
reruns, down to the 1 ns cap. The five corners ran in parallel in 58
minutes on a machine shared with other simulations, 167 minutes of CPU in
all, about 33 a corner against the 11 of the plan (section 7.1).

7.1 Run time
------------

On this machine a segment of the column took 25 to 40 s with few other
simulations and 60 to 90 s with every core busy, for about 1600 time points
a read. Before the change of note 7.3 the short bench ran about three
times as long per sample as it did on the first cut: eight sa_offset
samples at tt took 150 to 230 s each with eight at once (signoff sim of
sa_offset, schematic, 2026-12-23), against 52 to 56 s for the first cut in
the same conditions. With it a run takes about 1.5 times as long as the
first cut's. The plan's budget of 210 core-minutes for CI does not hold
either way, and signoff/pending keeps the CPU time open.

7.2 Repairs held out and brought back
-------------------------------------

The repairs of sections 1.4 and 2.3, the joined IREF net and the
worst-phase reads met every row that they were built for and kept every
row met before, at every corner, in the runs of sections 6 and 7. Commit
5f06324 still held them out of the project's column, because with sa_offset
at 150 to 230 s a run CI came to an estimated 700 core-minutes and would
have passed the 120-minute CI limit on 8 cores. Most of that was the short
bench's operating points (note 7.3). With gmin stepping from the start the
repairs came back, each restored from the commit that first built it, with
sa_offset's change in the commit of the repaired sense amplifier.

7.3 Operating points of the short bench
---------------------------------------

One read of the repaired short bench at tt (code 0, 27 C, 1.2 V, sample 1,
run by hand with ngspice on the netlist that signoff wrote) spent 677
iterations on its operating point: direct Newton failed after the 500 that
itl1 allows, and dynamic gmin stepping then took 177. The transient took
about 2,500 iterations at 750 time points, about 190 of them in the 4 ns
of the decision, where the completion logic's gates switch, and about 15 at
each edge of the supply square wave. With the direct attempt gone (option
noopiter, which sa_offset sends to its session) the operating point and a
0.1 ns transient step took 255 to 283 iterations at the four settings
tried (codes 0, 1 and -3 at 27 C and 1.2 V, and the tt netlist at -40 C and 1.08 V).

- Two samples at tt took 98 s instead of 131 s with both at once and gave
  the same codes and figures (signoff sim of sa_offset, schematic,
  2026-12-23).
- Eight samples at each corner, eight at once, took 68 to 166 s a run,
  91 s on average and 100 to 166 s at ss_cold, against 150 to 230 s at tt
  before (note 7.1). Forty samples at sf_hot took 7.7 minutes on 8 cores,
  and offset_residual came to 1.248 nA at 3 sigma against 1.5 (signoff sim
  of sa_offset, schematic, 2026-12-23).
- On the first cut direct Newton converges, so noopiter saved nothing
  there (two samples at tt, 65 s either way, same figures).

The first CI run with the repairs (fresh clone of commit c81915d,
2026-12-23) failed on trim_transfer at ss_cold: the operating point at code
4 failed in dynamic gmin, true gmin and source stepping, each started after
direct Newton had failed. The same operating point alone, run by hand on
that run's netlist, failed the same way, and converged in 302 iterations
with noopiter. trim_transfer now sends noopiter too, and met
trim_monotonic at every corner, its smallest step 0.468 nA at fs_cold
(signoff sim of trim_transfer, schematic, each corner, 2026-12-23).
sa_read and read_noise ran without it and passed in that CI run.

That CI run took 87.5 minutes on 8 cores and 617 CPU minutes, tests
included; the specification's benches took 4810 s. In the CI run of commit
88f0aa2 column_read took 31 to 35 minutes a corner with every core busy,
and power_up 6 minutes, while the 200 sa_offset runs filled the other
cores. The plan's 210 core-minutes and its aim of 30 minutes are
far off, and signoff/pending keeps ci_cpu_time open.

Two other ways were tried and dropped:

- A .nodeset of every node from one operating point, at code 0, let the
  reads at code 0 converge in about 30 iterations, but at codes 1, -1, -3
  and -8 gmin stepping ran all the same, so a sample gained little (two
  samples at tt, 110 s).
- Second-order gear halved the time points of one read, but over two
  samples at tt the reads stopped with "timestep too small" 2 to 12 times
  a sample, and one sample kept another trim code. Integration stays first
  order.

noopiter then moved from those two benches into the configuration's
simulator options, so every bench's operating points start with gmin
stepping, the segments' operating points among them. wl_decoder at tt ran
with it and met its rows (signoff sim, schematic, 2026-12-23); the other
benches met it first in the CI run of the commit that moved it.

7.4 Run time with gmin stepping in every bench
----------------------------------------------

With noopiter in the configuration's options, the series word-line pull-up
and the local sink bias, the CI run of commit 4f128ec (fresh clone, HOME
empty, 2026-12-23) took 48.2 minutes on 8 cores and 324 CPU minutes, tests
included, against 88.9 minutes and 635 CPU minutes for commit 88f0aa2.
Table 15 gives the benches' run times, taken from the first and last file
of each run folder.

.. list-table:: Table 15. Bench run times in the CI run of commit 4f128ec
   :header-rows: 1

   * - Bench
     - Runs
     - Each (s)
     - Sum (s)
   * - column_read
     - 5
     - 1048 to 1175
     - 5584
   * - sa_offset
     - 200
     - 36 to 84, mean 50
     - 9979
   * - sa_read
     - 5
     - 229 to 453
     - 1684
   * - power_up
     - 5
     - 205 to 235
     - 1081
   * - weak_read
     - 1
     - 259
     - 259
   * - wl_decoder
     - 5
     - 43 to 50
     - 231
   * - trim_transfer
     - 5
     - 34 to 47
     - 201
   * - read_noise
     - 5
     - 13 to 19
     - 78

The sum is about 19,100 s, 318 core-minutes, and the planted fault took
45 s more. column_read fell from 31 to 35 minutes a corner to under 20 and
sa_offset from 91 s to 50 s a run on average, but the whole is still half
again the plan's 210 core-minutes and the wall time is over the 40-minute
limit. The pending rows ci_cpu_time, column_read_time and sa_offset_time
carry these figures.

7.5 Simulator counts
--------------------

Run times differ between machines, so the simulation budgets are held in
counts, which are the same for a commit on any machine. Every bench prints
newton_iterations and accepted_points, the "Total iterations" and
"Accepted timepoints" of ``rusage totiter accept``, added up over all of
its ngspice runs. The command benches read them with spice::counts
(benches/spice_run.tcl), and a missing or garbled count fails the bench.
The counts have no limit rows.

The benches rely on the following behaviour of ngspice 45, found on small
decks:

- Both counts of a circuit add up over every analysis, and destroy all and
  delete all leave them as they are. Only reset sets them back to zero.
  sa_offset therefore reads them once after the last read of its session,
  and read_noise adds them up before each of its resets.
- After a transient stops with "timestep too small", batch mode goes on
  with the rest of the control block, so a stopped segment or sa_read run
  still prints its counts and they are added to the bench's. A stopped run
  that prints none fails the bench.
- No variable of the control language holds the counts. A plain deck
  sources benches/sim_counts.ngscript before every reset and at the end.
  It writes the rusage lines to a file whose name holds .spiceinit and
  sources that, which runs the lines as commands instead of loading a
  circuit, with the aliases Total and Accepted set to let. The deck then
  sources benches/sim_counts_total.ngscript, which checks and prints the
  totals. Saving the
  special vectors @totiter and @accept works as well, because the output
  routine looks these names up among the same statistics, but it needs a
  .save line outside the control block.
- echo prints a vector to six significant digits, so a plain deck stops at
  a count of a million or more instead of printing it rounded.

Table 16 gives the counts at tt. Each bench ran in its own signoff sim on
the benches of commit 366167f (schematic, 2026-12-24), sa_read and power_up
at the same time, and other simulations shared the machine in every run.
The wall times are those of signoff sim. Neither sa_read nor power_up
stopped a run.

.. list-table:: Table 16. Simulator counts at tt
   :header-rows: 1

   * - Bench
     - newton_iterations
     - accepted_points
     - Wall time (s)
   * - sa_read
     - 209574
     - 50700
     - 509
   * - power_up
     - 56736
     - 12938
     - 403
   * - trim_transfer
     - 36326
     - 10842
     - 79
   * - wl_decoder
     - 30268
     - 8919
     - 93
   * - read_noise
     - 10166
     - 1838
     - 33

wl_decoder gave 32296 and 9207 once the decoder opened the dummy row in
every cycle (note 8.2), and trim_transfer and read_noise gave the same
counts after the plain decks moved to the shared scripts (signoff sim,
schematic, 2026-12-24).

column_read and weak_read were not run for this table because of their
run times (Table 15). Nor was sa_offset, since signoff sim takes no single
mismatch sample, and the stand-in tests cover the counts of its session.

7.6 CI run on a slower machine
------------------------------

The CI run of commit 29134d8 (fresh clone, HOME empty, 2026-12-24), with
the dummy row of note 8.2 and the counts of note 7.5, took 94.2 minutes on
8 cores and 644 CPU minutes, tests included. That is twice the 48.2
minutes of commit 4f128ec, while sa_offset, sa_read and read_noise ran the
same circuits. The machine differs, and a single read of the short bench
took 8.6 s for 2838 Newton iterations alongside that run. Table 18 gives
the benches' run times, from the first and last file of each run folder,
and their counts, which are the same for a commit on any machine.

.. list-table:: Table 18. Bench run times and counts in the CI run of commit 29134d8
   :header-rows: 1

   * - Bench
     - Runs
     - Each (s)
     - Sum (s)
     - newton_iterations
     - accepted_points
   * - sa_offset
     - 200
     - 73 to 201, mean 102
     - 20404
     - 9049038
     - 1737066
   * - column_read
     - 5
     - 2094 to 2369
     - 10980
     - 1557173
     - 349893
   * - sa_read
     - 5
     - 418 to 878
     - 3126
     - 1531982
     - 383889
   * - power_up
     - 5
     - 395 to 418
     - 2047
     - 287661
     - 64987
   * - wl_decoder
     - 5
     - 81 to 114
     - 473
     - 156969
     - 45402
   * - weak_read
     - 1
     - 469
     - 469
     - 74696
     - 20062
   * - trim_transfer
     - 5
     - 64 to 95
     - 369
     - 185512
     - 55022
   * - read_noise
     - 5
     - 23 to 28
     - 126
     - 49516
     - 9191

The sum is about 38,000 s, 633 core-minutes, and the planted fault took
92 s more. An sa_offset sample made 12 reads on average and 45,245 Newton
iterations. column_read made 293,000 to 336,000 iterations a corner,
ss_cold the most. The run is over the binding limit of 80 minutes on 8
cores, and the pending row ci_cpu_time carries it with column_read_time
and sa_offset_time. These counts are the reference for the cut of the two
largest benches, sa_offset and column_read, that must come before the
layout keys go in.

A scratch run of one sa_offset read at tt from a sample of this CI run
put the operating point at 184 of the read's 2838 iterations, about 7 %.
Direct Newton from the previous read's state would save at most that
share, so the cut must come from the transient's time points, of which
the supply square wave's 1 ns edges take the most.

8 Word line
===========

8.1 Kick on an unbroken oxide
-----------------------------

When a row closes, its WLB rises and the selector's channel charge and
overlap kick the cell's gate node above VPUF. A broken cell's spot returns
the node to its line within picoseconds, but the dummy and every unbroken
oxide hold the kick for hundreds of nanoseconds. With the decoder's
minimum drivers the word line rose in 0.178 ns at tt (wl_decoder), and on
the short
bench's dummy cell at ff_hot an unbroken oxide saw 1.5499 V against the
1.35 V top of the supply square wave, a headroom of -0.200 V (signoff sim of
sa_read at ff_hot with the first cut's word-line drivers, schematic,
2026-12-23). That is a read disturb on every unbroken gate at every read.

A scratch run of one driver into a cell with both lines held at 0.1 V and
VPUF flat at the top of the square wave showed that about 190 mV of the
kick is channel charge, which a slower rise lets flow back to VPUF while
the selector turns off. The rest is overlap and stays. A series PMOS held
on (gate at VSS) in each driver's pull-up limits the rise:

.. list-table:: Table 12. Scratch run of one word-line driver, series PMOS W 0.15 um
   :header-rows: 1

   * - Series PMOS L (um)
     - Rise at ff_hot (ns)
     - Oxide at ff_hot (V)
     - Rise at ss_cold (ns)
   * - none
     - 0.14
     - 1.479
     - 
   * - 1
     - 1.40
     - 1.341
     - 2.31
   * - 2
     - 2.77
     - 1.315
     - 4.31
   * - 4
     - 5.62
     - 1.295
     - 8.55
   * - 8
     - 11.78
     - 1.294
     - 16.96

The lines rest at 0.061 V at ff_hot, not 0.1 V, so the oxide sees about
40 mV more in the column than in this run. L 4 um keeps about 15 mV of
headroom at ff_hot, and ss_cold's rise stays under the 10 ns of
decoder_rise. The falling edge, which starts the read, is unchanged, and
the series device's gate on VSS adds no load to the predecoders. The short
bench's two word-line drivers carry the same device.

With the series PMOS, wl_decoder gave a rise of 5.909 ns at ff_hot and
9.251 ns at ss_cold, the fall unchanged at 0.165 and 0.345 ns (signoff sim
of wl_decoder, schematic, 2026-12-23). sa_read gave the figures of Table
13; the weak read times and their worst phases did not move.

.. list-table:: Table 13. sa_read with the series pull-up (signoff sim, schematic, 2026-12-23)
   :header-rows: 1

   * - Corner
     - Worst unbroken oxide (V)
     - oxide_headroom_v (V)
     - Weak read BL / BLB (ns)
   * - tt
     - 1.1486
     - 0.0814
     - 203.14 / 205.24
   * - ff_hot
     - 1.335
     - 0.0150
     - 89.706 / 89.292

The series device costs standing power. It puts each closed word line
behind a resistance of a few nanoseconds' time constant, longer than the
1 ns edges of the supply square wave, so every edge now charges the 33
closed lines through it and loses about C times the step squared instead of
following the ramp. The column's idle power at tt rose from 58.2 to 72.0 nW
between the column_read run with only the local sink bias of note 1.5 and
the CI run with both repairs (fresh clone of commit 4f128ec, 2026-12-23).
The decoder's own static current, from an operating point of its netlist
alone at tt, rose by only 1.3 nA, the gate leakage of the 33 long devices.
The rest fits the loss on the square wave by estimate: about 10 fF a line,
33 lines and a 60 mV step twice a 100 ns period give about 12 nW. It was
not simulated apart. The read energy at tt came to 0.537 pJ against 0.6 pJ.

sa_read and column_read print oxide_headroom_v, the corner's vdd plus 30
mV less the largest bias on an unbroken oxide over the run, and the rows
sa_oxide_headroom and oxide_headroom hold it at or above zero. column_read
takes every oxide of the column, broken or not, so its figure bounds the
unbroken ones from above.

8.2 Dummy gate node lifted by a strong read
-------------------------------------------

With the series pull-up, column_read at ff_hot still gave an oxide_max_v of
1.3651 V, a headroom of -0.015 V (signoff sim of column_read at ff_hot,
schematic, 2026-12-23). The worst oxide is the dummy cell's on BL during
the read of cell 0, the first pattern read, whose 200 nA spot sits on BLB.
A rerun of that segment by hand showed BLB rising from 0.060 to 0.415 V
during the read while BL rose only to 0.099 V. The dummy's gate node
floats near VPUF with its row closed, and its two unbroken oxides couple it
to the lines, so it followed BLB up by about 0.4 of its swing, from 1.315
to 1.466 V, against a VPUF of 1.35 V. It returns as BLB falls back to rest.
No kick of the word line is involved, and the short bench, whose weak reads
move a line by a few millivolts, cannot show it.

Every pattern cell has a spot that holds its gate node near its line, so
only the dummy pair's gate floats high. A fix must hold the closed dummy's
gate node down without a fourth device in the cell. The first attempt,
recorded with the CI run of commit 4f128ec, found none inside the cell.

The second attempt moved the fix into the decoder. The dummy row now opens
in every sense phase, and DSEL only keeps the addressed row closed, so a
read of the dummy pair is still the dummy alone. While a strong cell moves
its line, the dummy's gate node is held at VPUF through its own selector
and cannot follow. It closes with DONE, after which the strong line only
falls back to rest, and that pulls the floating node down, not up. The
dummy driver keeps the stack and the series pull-up of a word-line
driver, so its edges are those of a row, and the DSEL buffer is gone.
The dummy adds one word line's switching to every pattern read.

Table 17 compares the first pattern read, cell 0 with its 200 nA spot on
BLB, and the whole run, before and after the change (signoff sim of
column_read, schematic, 2026-12-24).

.. list-table:: Table 17. Largest oxide bias in column_read with the dummy opened in every sense phase
   :header-rows: 1

   * - Run
     - Read of cell 0 (V)
     - Whole run (V)
     - oxide_headroom_v (V)
   * - ff_hot, dummy opened by DSEL only
     - 1.3647
     - 1.3647
     - -0.0147
   * - ff_hot, dummy opened in every sense phase
     - 1.2999
     - 1.3270
     - 0.0230
   * - tt, dummy opened in every sense phase
     - 1.1438
     - 1.1504
     - 0.0796

At ff_hot the largest bias of the run is now on the dummy's own oxides,
388 ns after CLK falls in the third warm-up read, as its row closes at
DONE. That is the word line's kick of note 8.1, which the short bench
holds at 1.335 V, and no longer the lift by a strong line. The read times,
bits and oxide bias of the weak reads did not move, and the energy at
ff_hot rose from 0.959 to 0.970 pJ, the dummy line's switching. At tt the
headroom rose from 0.0038 V (CI run of commit 4f128ec) to 0.0796 V, and the
read energy from 0.537 to 0.547 pJ, against 0.6 pJ.

wl_decoder now also checks that the dummy line falls in every cycle, alone
in the two cycles with DSEL high. A stand-in decoder whose dummy opens only
with DSEL, as the first decoder's did, counts one wrong output in each of
the twelve cycles that address a row. The planted predecoder fault still
gave 27 wrong outputs at tt (signoff sim of wl_decoder on a patched copy,
schematic, 2026-12-24).

The later stress generator must keep the dummy row closed while it
stresses a row, since the dummy must never break down.
