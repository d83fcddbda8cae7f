=============================
wisbit design review findings
=============================

The architecture of the read column was reviewed before design work started,
in three rounds. Each round worked concrete failing cases through the plan and
the architecture was changed to remove them. Findings DR17 to DR24 came from
a later reading of the first cut's netlists and waveforms, DR25 to DR34
from readings of the plan for the remaining work and of its work orders,
DR35 to DR42 from the review of the column transient and its work order,
and DR43 to DR53 from the review of the repaired column and of the plan for
the model, the sequencer and the flow. The table below keeps the project's
own record of each finding, the fix that the design carries, and the test or
run that covers it. A finding whose test or run does not exist yet is marked
open, and the missing part is listed in signoff/pending.

1 Findings
==========

Table 1 lists the findings in the order in which they were raised.

.. list-table:: Table 1. Review findings and their coverage
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - ID
     - Severity
     - Failing case
     - Fix in the design
     - Test or run that covers it
   * - DR1
     - serious
     - The latch race ended in about 0.13 us, before a weak bit line had
       moved, so the weak cell counted at a fraction of its current.
     - Matched 70 fF MIM loads on VL and VR. The latch stays off until the
       detector fires, so the race integrates the mirror currents.
     - sa_read at every corner prints t0 and the line time constant, and the
       project's row sa_race_time holds t0 inside the sense phase. column_read
       prints the weak reads at every corner. sa_offset holds both offset
       rows and the project's row sa_weak_errors over 40 samples at every
       corner.
   * - DR2
     - serious
     - Equalised bit lines let IB mismatch and the trim reach the mirrors at
       a fraction of their weight.
     - No equaliser. Each line rests on its own diode at IB plus its trim.
     - offset_pretrim and offset_residual from sa_offset at every corner,
       ff_hot and sf_hot among them. sa_offset prints trim_step_na, the trim
       step seen at the latch at the corner, and trim_transfer prints the
       smallest step at every corner, tt (27 C) among them.
   * - DR3
     - serious
     - The trim search read 25 times a sample and broke the CI time budget.
     - Outward code steps from 0, reads that stop at DONE plus 50 ns.
     - sa_offset prints reads and retries for every sample, and the CI log
       records the run time of each configuration. In the CI run of commit
       833eee6 a run took 28 to 38 s at the median and at most 49 s, over
       the 25 s budget, which signoff/pending lists.
   * - DR4
     - serious as written
     - A fixed BLB current against binary BL branches made the trim steps
       non-monotonic through the mirror gain errors.
     - Sign and magnitude steering in puf_trim_dac, so every step moves one
       line.
     - trim_transfer reads all 16 codes as the latch sees them at every
       corner, and the project's row trim_monotonic fails on a negative
       step.
   * - DR5
     - moderate
     - A read that never decided left DOUT at the previous bit and passed.
     - DONE is sampled with DOUT, and a read without DONE is wrong.
     - column_read counts reads without DONE as wrong and prints
       undecided_reads, and its stand-in test has a read without DONE. A
       planted fault without DONE is open (design notes, 3.9), and so is the
       sequencer bench.
   * - DR6
     - moderate
     - The energy budget missed the mirror outputs, the VBP branch and the
       recharge of VL and VR.
     - Mirror outputs are switched off by WLEN in reset and after DONE.
     - column_read prints energy_pj at tt with its bias and dynamic parts.
   * - DR7
     - moderate
     - The column holds about 480 PSP devices, not 370, so each run costs
       more.
     - The column transient is budgeted at 6 minutes a corner.
     - The CI log records the run time of column_read at each corner.
   * - DR8
     - minor
     - The read time table put settling and race in series, and the error
       margin was added up wrongly.
     - The read is one race from the word line's edge.
     - column_read prints weak_read_time_ns at ss_cold. sa_offset prints the
       residual offset of every sample, from which signoff takes the mean and
       3 sigma.
   * - DR9
     - moderate
     - Lines start at 0 V at power-up, so the first reads after power-up or a
       trim change would be wrong.
     - Four discarded dummy reads start every key read.
     - column_read ramps the supply up from 0 V, starts IREF at 1 us and
       reads the dummy four times before the pattern. The sequencer bench is
       open.
   * - DR10
     - serious
     - The binding read rows were never run on the extracted sense amplifier
       and trim DAC.
     - Both blocks get layout keys once drawn, so signoff simulates their
       extractions in column_read and weak_read.
     - Open: neither block is drawn yet. Every column_read and weak_read
       figure is a schematic figure and says so.
   * - DR11
     - serious
     - Energy taken at the VDD pin alone missed the cell current, which
       enters through VPUF.
     - Three zero-volt sources after the decoupling, into VDD, into VPUF and
       into the IREF source, summed and integrated with the pin voltage.
     - column_read.energy_pj at tt, with the three parts printed. The run
       with the word line held open after DONE is recorded in section 2.
   * - DR12
     - moderate
     - IREF was counted twice, once in the VDD pin and once in its own
       source.
     - The IREF source is fed from the supplied node through its own
       zero-volt source into the IREF pin.
     - column_read prints energy_vdd_pj, energy_vpuf_pj and energy_iref_pj.
   * - DR13
     - moderate
     - The energy window could take in power-up and the warm-up reads.
     - The window runs from the CLK rise of the first pattern read to the
       CLK rise after the 32nd, 800 square-wave periods, divided by 32.
     - column_read.energy_pj at tt.
   * - DR14
     - serious
     - A layout fault that only unbalances VL and VR is trimmed out and
       fails no row.
     - The layout fault is an open between one mirror output and VL.
     - Open: the layout is not drawn.
   * - DR15
     - moderate
     - IB sources drawn in the sense amplifier would not be in its schematic.
     - The IB sources stay in puf_bl_precharge, which stays schematic.
     - Open: LVS of the drawn sense amplifier.
   * - DR16
     - minor
     - The planted faults were costed too low.
     - Each fault is aimed at a short bench and costed on its own.
     - The CI log records the run time of each configuration.
   * - DR17
     - serious
     - The bias was not settled when the key read started. The first three
       warm-up reads raised no DONE at tt and ss_cold, and the first weak
       read at ss_cold started with BL 9.9 mV (about 1.45 nA) from rest.
     - A start-up path in the trim DAC, held by latches that power up in
       their start state and released by the second read's DONE, charges
       VBN and pulls VBP with about eight IREF units (design notes, 2.3).
       The column runs it in segments (DR35).
     - power_up at every corner, from a supply ramp with IREF starting,
       prints wrong_reads for start_up and each line's distance from rest at
       the first weak read for the project's row start_up_rest, in every CI
       run.
   * - DR18
     - serious
     - Every bench locked the supply square wave to the read clock, so the
       printed race and weak read times were not the worst phase.
     - sa_read takes every race at eight phases of the square wave, 12.5 ns
       apart, and the column's reads sit at each corner's worst weak-read
       phase (DR41).
     - sa_read prints the worst t0 and weak read time with their phases at
       every corner, and sa_race_time holds the worst t0. column_read and
       weak_read run at the phases of benches/column_stimulus.tcl.
   * - DR19
     - serious
     - DONE rose up to 3.2 ns before DOUT settled, and in a balanced race
       DOUT pulsed after DONE.
     - The repaired sense amplifier takes DONE from the settled decision,
       feeds the SR latch through identical buffers and turns the mirror
       outputs off from EN's first inverter (design notes, 1.4).
     - sa_read prints done_after_dout_ns and dout_crossings over every phase
       of the balanced race and both weak reads, held by the project's rows
       sa_done_after_dout and sa_dout_crossings at every corner; the first
       cut failed both.
   * - DR20
     - moderate
     - The word line's rising edge kicks the read cell's gate node above
       VPUF, so an intact oxide sees up to 1.55 V at ff_hot.
     - Each word-line driver's pull-up, and the short bench's dummy
       driver, runs through a series PMOS of L 4 um held on, so a closing
       row rises in about 6 ns at ff_hot and 9 ns at ss_cold (design notes,
       8.1).
     - column_read and sa_read print oxide_headroom_v at every corner, held
       at or above zero by the project's rows oxide_headroom and
       sa_oxide_headroom; wl_decoder's decoder_rise holds the slower rise
       under 10 ns. The first cut's drivers gave -0.200 V on sa_read at
       ff_hot. In the column a strong read also lifted the closed dummy's
       floating gate node, -0.0147 V at ff_hot, so the decoder now opens
       the dummy row in every sense phase; column_read then gave 0.0230 V
       at ff_hot and 0.0796 V at tt (design notes, 8.2), and wl_decoder
       checks that the dummy line falls in every cycle.
   * - DR21
     - minor
     - The line just read is 0.18 to 0.20 nA from rest at the next read.
     - None, the error budget holds it.
     - column_read's weak reads each follow a 200 nA read of the other
       value.
   * - DR22
     - minor
     - The mirror gain is 4.7 to 5.6, not 4, because of the diode's drain
       bias.
     - The model fits the gain of each side.
     - Open with the model, which signoff/pending lists.
   * - DR23
     - moderate
     - EN's swing on the detector sink moves VBN, and so IB, by about 2.5 %
       at the next read.
     - The sink takes its gate from a local diode fed by a mirror of one
       IREF unit, so EN's swing lands on a local node and VBN sees one
       gate that stays in saturation (design notes, 1.5).
     - sa_read prints vbn_move_mv over two back-to-back races at every
       corner, held below 0.35 mV by the project's row sa_vbn_recovery.
       The first cut gave 2.01 mV at tt, and the repair 0.021 mV.
   * - DR24
     - moderate
     - The trim DAC tied IREF to VBN through an always-on pass gate.
     - IREF is the trim DAC's only bias port, and wisbit_column joins the
       sense amplifier's VBN to the IREF net.
     - The column benches run the joined net. LVS of the drawn trim DAC
       comes with its drawing.
   * - DR25
     - serious
     - Once the sense amplifier is drawn, a circuit fault in its schematic
       changes nothing that is simulated.
     - The planted circuit fault is a predecoder slip in puf_wl_decoder,
       which stays schematic. The fault that moves a model figure comes
       with the model.
     - The planted decoder fault must fail decoder_select in every CI run.
   * - DR26
     - serious
     - sa_offset and column_read cost more CPU than the plan allows.
     - Bisection to 0.1 nA and gmin stepping from the start of every
       operating point are in. The CI run of commit 4f128ec still took 324
       CPU minutes, sa_offset 50 s a run on average and column_read under
       20 minutes a corner (design notes, 7.4), and the CI run of commit
       29134d8 on a slower machine 644 CPU minutes, 102 s and 35 to 40
       minutes (design notes, 7.6).
     - Open. The CI log's run times; ci_cpu_time, sa_offset_time and
       column_read_time stay in signoff/pending with these figures.
   * - DR27
     - serious as written
     - A logic fault that compares each read with the previous one cannot
       be caught.
     - The logic fault ignores a read without DONE.
     - Open with the sequencer, which signoff/pending lists.
   * - DR28
     - moderate
     - The sequencer bench cannot take fitted parameters from another run.
     - The bench runs the model on nominal values given as stimulus.
     - Open with the sequencer.
   * - DR29
     - moderate
     - The sequencer was never simulated with the transistors.
     - column_read is to be driven by the sequencer through d_cosim.
     - Open with the sequencer.
   * - DR30
     - serious
     - A predecoder slip left rows without edges, and wl_decoder stopped
       before it printed wrong_outputs, so the fault was an error and not a
       catch.
     - wl_decoder counts an addressed line that never falls as wrong,
       prints wrong_outputs, and leaves out only the edge figures.
     - The planted decoder fault fails decoder_select, and the stand-in
       tests of wl_decoder cover a stuck row and a shared row.
   * - DR31
     - serious
     - Analog configurations without layouts would leave pending rows that
       cover nothing.
     - The analog configurations come with the drawing, and the locked
       limits of both blocks sit unused in signoff/ until then.
     - CI green with the lock copied. The configurations themselves, and
       their DRC, LVS and extracted rows, come with the drawing of the
       sense amplifier and the trim DAC.
   * - DR32
     - serious
     - sa_read starts every read from a fresh operating point, so VBN's
       distance from rest at a second read could never fail.
     - Two reads back to back in one transient.
     - sa_read's row sa_vbn_recovery, whose limit the first cut's sense
       amplifier exceeded at tt, ff_hot and ss_cold.
   * - DR33
     - serious
     - A crossings configuration in signoff/ would run in CI at every row.
     - The crossings configuration lives under crossings/.
     - make crossings, run once on the repaired schematic: every row of
       the short benches met at the four crossings (design notes, 5).
   * - DR34
     - moderate
     - The intact-oxide bound could not be one row across corners of
       different supply.
     - oxide_headroom_v, the corner's vdd plus 30 mV less the largest bias,
       held at or above zero.
     - The rows oxide_headroom and sa_oxide_headroom, with a minimum of
       zero, at every corner.
   * - DR35
     - serious
     - The column transient stopped with "timestep too small" after nearly
       every change, because the kit's compiled model returns a NaN at a
       Newton iterate during a latch snap.
     - column_read, weak_read and power_up run in segments of one read,
       each from the handed state, with reruns at 3 ns and 1 ns caps.
     - tests/segments.test and the column stand-in tests; the segmented and
       unsegmented first cut at tt (design notes, 3.20); segment_reruns in
       every CI run.
   * - DR36
     - moderate
     - CI used more CPU than the plan's 210 core-minutes.
     - Open. Bisection to 0.1 nA is in, and every operating point starts
       with gmin stepping (design notes, 7.3 and 7.4).
     - ci_cpu_time in signoff/pending, with the closing note's CI times.
   * - DR37
     - moderate
     - The start latches might come up in their run state on a slow ramp.
     - The start-up path is shown on a 100 us ramp (DR42).
     - make start-ramp (design notes, 2.6).
   * - DR38
     - serious
     - A commit that meets a row must drop its pending row.
     - Each commit that met a row dropped it. The hold of design note 7.2
       put the rows back with their reasons, and the commits that brought
       the repairs back dropped them again.
     - CI.
   * - DR39
     - serious
     - The repairs raise the short bench's CPU time for all 200 sa_offset
       runs.
     - sa_offset was timed on the repaired bench at 150 to 230 s a run, and
       the repairs were held out. With gmin stepping from the start a run
       took 68 to 166 s with eight at once, and the repairs came back.
     - Design notes, 7.1 to 7.3; sa_offset_time in signoff/pending.
   * - DR40
     - serious
     - The first comparison tests only boundaries on flat supply without the
       start-up path.
     - A second comparison with the start-up path, joined IREF and the tt
       worst phase.
     - Design notes, 3.20, Table 9: boundary states within 0.2 mV at the
       first boundary and 0.02 mV after, energy explained by the step cap.
   * - DR41
     - serious
     - The worst weak-read phase depends on the corner.
     - benches/column_stimulus.tcl holds one phase a corner from a named
       sa_read run.
     - The repaired column at each corner's phase (design notes, 7), and
       column_read and weak_read in every CI run.
   * - DR42
     - serious
     - Only mismatch can make a start latch come up in its run state on a
       slow ramp.
     - start_ramp over 40 fixed-seed samples at ss_cold and ff_hot.
     - make start-ramp: every sample came up in its start state, the
       smallest split 15 mV on primed at ss_cold (design notes, 2.6). One
       ff_hot sample ran outside signoff after a time-out.
   * - DR43
     - serious
     - The repairs raised the read energy at tt to 0.537 pJ, 10 % under
       the limit before extraction adds capacitance to every switched net
       of the drawn blocks.
     - Before each layout key goes in, the energy of the extracted column
       is read at tt, and once at a 3 ns step cap in every segment, and
       standing power is cut first if the margin falls under 5 %.
     - Open, with the drawing. read_energy at tt in every CI run holds the
       schematic figure.
   * - DR44
     - serious
     - A closed d_cosim loop of the sequencer and the column cannot be
       segmented, and one unsegmented column transient rarely gets
       through.
     - The sequencer's outputs never depend on DOUT and DONE, so the loop
       is opened: the RTL drives the segmented column, and DOUT and DONE
       are played back into it.
     - Open, with the model and the sequencer, which signoff/pending lists.
   * - DR45
     - serious
     - TRIM passing straight through the sequencer leaves its output
       unknown after reset and can change in a sense phase.
     - TRIM is registered at the start of a key read, reset clears it, and
       the warm-up reads follow every code change.
     - Open, with the sequencer.
   * - DR46
     - serious
     - A self-checking bench that reports with $error or $fatal is voided
       by signoff, so a planted logic fault would count as not caught.
     - Every bench counts failures as a figure, exits 0 and prints no line
       that begins with Error or Fatal.
     - Open, with the model and the sequencer.
   * - DR47
     - serious
     - The plan's 210 core-minutes guard nothing, and CI's own 120-minute
       stop has no guard.
     - The binding budget is the whole CI within 80 minutes on 8 cores.
       The aim of 30 minutes and the 210 core-minutes stay in
       signoff/pending with their figures.
     - Open. The CI run of commit 29134d8 took 94.2 minutes on 8 cores
       (design notes, 7.6), and ci_cpu_time in signoff/pending carries it
       with each closing note's wall time and bench-time sum.
   * - DR48
     - moderate
     - On a tester the first read after a trim step still sees the old
       code, which the simulated procedure hides.
     - The procedure discards the first read after every code step through
       a settle call of its command prefix.
     - Open, with the model and the sequencer.
   * - DR49
     - serious
     - A DC fit of IB with the start latches in their power-up state reads
       the start-up boost, about 27 nA a line.
     - The fit's runs hold the start latches in their run state.
     - Open, with the model.
   * - DR50
     - moderate
     - The sequencer's sampling edge for DOUT and DONE was not fixed, and
       one reading of it leaves the slowest race less margin.
     - The first flip-flop samples 2.0 us after CLK falls, and the value
       is taken two edges later.
     - Open, with the sequencer.
   * - DR51
     - moderate
     - A weak read that decides within 50 ns inverts column_read's oxide
       window, and ngspice then returns 0 as the minimum.
     - An inverted or empty window prints no figure and a line that says
       why.
     - Open, with the model and the sequencer.
   * - DR52
     - serious
     - A segment that stops at the last step cap fails column_read with no
       fault in the design.
     - Such a segment is split at a boundary moved by at least 50 ns and
       rerun at 3 ns.
     - Open, with the drawing.
   * - DR53
     - serious
     - Seconds measured on one machine do not carry to the next, so a CI
       that took 48 minutes here can pass 80 minutes on another machine.
     - Every bench prints its simulator's Newton iterations and accepted
       time points, and the two largest benches are cut by 30 % in
       iterations before the layout keys go in.
     - Every bench prints newton_iterations and accepted_points, and the
       stand-in tests check them against ngspice's own rusage (design
       notes, 7.5). The CI run of commit 29134d8 gives the reference
       counts (design notes, 7.6). The cut is open, with the drawing.

2 Recorded runs
===============

Runs that a finding asks for, and that are not part of CI, are recorded here
with their results.

2.1 Word line held open after DONE
----------------------------------

`make record-wordline-open` applies a deliberate test bug to a copy of the
project, in which WLEN no longer falls at DONE, and runs column_read at tt.
The word line and the mirror outputs then stay on until CLK rises on every
read, not only on one 200 nA read. The run of 2026-12-22 (schematic, tt,
first-order integration) read every bit correctly and printed 1.093 pJ a
read against 0.408 pJ without the bug. The VPUF share rose from 0.028 pJ to
0.622 pJ a read, so the 32 reads took 21.9 pJ more in all, far above the
1 pJ that the finding asks for. read_energy fails on it, and make reports
that failure.
