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
This case is still open and is listed in signoff/pending.

3 Simulation
============

3.1 Breakdown spot at zero bias
-------------------------------

The spot's shot-noise term used abs() of its current. Unselected cells sit at
zero spot bias, and transients failed with "timestep too small" on the gate
node of such a cell. The magnitude is now sqrt(i² + 1e-36 A²), which is
smooth at zero.

3.2 Newton overflow in the spot law
-----------------------------------

Transients of the column still failed on the gate node of cell 0 at
different times with different tolerances. Newton trial points far above the
read bias overflowed the exponential law. Above an exponent of 12 (2.4 V of
oxide bias) the law now continues along its tangent, which no read reaches.

3.3 Tolerances for nanoampere currents
--------------------------------------

ngspice's default abstol of 1 pA is a large share of a 0.5 nA trim step. The
configuration sets abstol to 10 fA and vntol to 0.1 uV for every run.
