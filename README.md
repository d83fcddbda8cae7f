# wisbit

wisbit is a hard macro on IHP SG13G2 that reads a column of 32 soft-oxide-breakdown PUF cells and returns one key bit per cell. It gives a wearable patient-monitor chip a device key without helper-data NVM. Each cell is a pair of minimum lv NMOS gates, one on BL and one on BLB, behind an hv PMOS word-line selector, and after stress exactly one of the two oxides carries a soft breakdown spot. A reference-free current-mirror sense amplifier compares the two bit-line currents directly, so no reference current or voltage decides the bit.

## 1 Block diagram

The column holds five blocks. The sense amplifier times its own word line, and the trim DAC and the line bias take all their current from IREF. The decoder opens the dummy row in every sense phase, and DSEL keeps the addressed row closed, so that a read with DSEL high reads the dummy pair alone. The trim DAC also holds the bias start-up path, which speeds VBN, VBP and the lines to rest after power-up and is released by the DONE of the second read. Its latches come up in their start state while the supply ramps with CLK high, so CLK starts only once VDD is within its range of 1.08 to 1.32 V (design notes, 2.6).

```
          A[4:0] DSEL              CLK         TRIM[3:0]   IREF
               |                     |              |        |
     +---------v--------+  WLEN  +---v---------+  +-v--------v---+
     | puf_wl_decoder   |<-------| puf_sense_  |  | puf_trim_dac |
     | 32 rows + dummy  |        | amp         |  | bias mirror  |
     +---------+--------+        |             |  +--+------+----+
       WLB[31:0], WLBD           | diodes and  |     |      | VBP
               |                 | mirrors,    |<----+      |
VPUF  +--------v---------+  BL   | VL/VR race, |  trim      |
 ---->| puf_bitline_pair |======>| latch, SR   |---> DOUT   |
      | 32 cells + dummy |  BLB  |             |---> DONE   |
      +------------------+       +------^------+            |
                                        |                   |
                                 +------+-----------+       |
                                 | puf_bl_precharge |<------+
                                 | IB and clamps    |
                                 +------------------+
```

## 2 Results

The table below holds the figures of the sign-off run of 2026-12-24 on the column with the repairs of the review, the series word-line pull-up, the local bias of the detector sink and the dummy row opened in every sense phase (`make check` in a fresh clone of commit 29134d8, schematic, all five corners, 40 mismatch samples a corner for the offset rows). Every figure comes from the schematic, because the sense amplifier and the trim DAC are not drawn yet. The specification binds the read rows to extracted transistors, so signoff/pending keeps both drawn blocks open until their extractions are read.

| Row | Limit | Figure | Corner | Status |
|-----|-------|--------|--------|--------|
| read_typical | 0 bits wrong | 0 | tt | met, schematic |
| read_corners | 0 bits wrong | 0 at every corner | all five | met, schematic |
| start_up | 0 wrong warm-up or weak reads from power-up | 0 at every corner | all five | met, schematic |
| oxide_bias | at least 0.6 V | 0.773 V | ss_cold | met, schematic |
| read_time | at most 2000 ns | 499.5 ns | ss_cold | met, schematic |
| read_energy | at most 0.6 pJ | 0.547 pJ | tt | met, schematic |
| offset_pretrim | sigma at most 1.0 nA | 0.582 nA at worst | ss_cold | met, schematic |
| offset_residual | within 1.5 nA at 3 sigma | -1.116 to 1.326 nA at worst | sf_hot | met, schematic |
| model_read_time | within 15 % | | tt | model not built |
| sequencer rows | | | | sequencer not built |
| weak_2na_hot (stretch) | 0 bits wrong | 0 | ss_cold, 70 C | met, schematic |
| noise_margin (stretch) | at least 6 sigma | 24.0 sigma at ff_hot | all five | met, estimate from .noise |

Each column read takes the corner's worst supply phase from sa_read, and the column runs in segments. Its weak reads took 203.7 / 203.7 ns (BL / BLB) at tt, 499.4 / 499.5 at ss_cold, 89.1 / 89.1 at ff_hot, 280.6 / 280.9 at sf_hot and 323.0 / 323.7 at fs_cold. The segments needed 6, 9, 0, 1 and 7 reruns in that order. From power-up every warm-up read raised DONE at every corner, the first DONE came 0.50 to 0.72 us after the supply ramp began, and the lines started the first weak read at most 0.081 mV from rest (ss_cold), against 0.7 mV.

The project adds rows of its own. On the short bench at the worst of eight supply phases, the zero-difference race (sa_read.t0_ns) lasts 939 ns at tt and 1615 ns at ss_cold, its worst corner, against 2000 ns, DONE rises 0.123 to 0.319 ns after DOUT has settled, and DOUT never crosses VDD/2 again (sa_done_after_dout and sa_dout_crossings). VBN stands at most 0.0154 mV from its operating point as the second of two back-to-back reads starts, against 0.35 mV (sa_vbn_recovery; the first cut's sink gave 2.0 mV at tt). No unbroken oxide of the short bench rises above the top of the supply square wave, with 0.0153 V to spare at ff_hot (sa_oxide_headroom), and no oxide of the column does, with 0.0230 V to spare at ff_hot (oxide_headroom). The smallest trim step as the latch sees it (trim_transfer) is 0.468 nA at fs_cold, and no step is negative. The decoder selects every row with no wrong output and opens the dummy row in every cycle; its word lines fall in at most 0.345 ns and rise in at most 9.23 ns, at ss_cold, against 10 ns.

In the CI run of commit 4f128ec the dummy cell's floating gate node followed BLB up during the read of a 200 nA cell on BLB, and at ff_hot its unbroken oxide on BL saw 1.365 V, 0.0147 V past the 1.35 V top of the square wave. The decoder now opens the dummy row in every sense phase, so its gate node is held at VPUF while a strong cell moves its line (design notes, 8.2). The largest oxide bias of the column at ff_hot is now the dummy's own word-line kick as its row closes.

The read energy at tt splits into 0.180 pJ of bias and 0.367 pJ of switching. By pin it is 0.457 pJ into VDD, 0.030 pJ into VPUF and 0.060 pJ into the IREF source. The local sink bias and the series word-line pull-up raised it from 0.475 pJ, and the dummy line's switching from 0.537 pJ (design notes, 1.5, 8.1 and 8.2).

That CI run took 94.2 minutes on 8 cores and 644 CPU minutes, tests included, and the benches' runs added up to about 633 core-minutes. This is over the binding limit of 80 minutes on 8 cores, and signoff/pending carries it. The same benches took 48.2 minutes in the CI run of commit 4f128ec on another machine, and the Newton iteration counts that each bench now prints are the measure that carries from one machine to the next (design notes, 7.5 and 7.6).

## 3 Verification

signoff runs column_read, power_up, sa_read, trim_transfer, read_noise and wl_decoder at every corner, weak_read at ss_cold and 70 C, and sa_offset at every corner over 40 fixed-seed mismatch samples. column_read reads the default pattern on the whole column from power-up, with four warm-up reads on the dummy row, the supply square wave and inputs through 1 kohm. weak_read does the same for the 2 nA cells of the stretch pattern at 70 C. sa_read reads the dummy pair on a short bench of the sense amplifier, precharge and trim DAC, with the balanced race and both weak reads at eight phases of the supply square wave (a command that repeats a run stopped by "timestep too small" at a finer step, design notes 3.17), trim_transfer reads all 16 trim codes on it as the latch sees them, and read_noise estimates the noise margin of the weakest read from .noise on it. sa_read also prints the largest bias on an unbroken oxide and how far VBN has moved as the second of two back-to-back races starts, and column_read prints the largest bias on any oxide of the column. wl_decoder walks every row of the decoder and checks that the dummy line falls in every cycle. power_up starts the whole column from a supply ramp with IREF starting at the same time, makes the four warm-up reads and then reads a 5 nA cell on BL and one on BLB, and prints the wrong or undecided reads and each line's distance from rest as the first weak read starts.

column_read, weak_read and power_up run their transients in segments of one read (benches/segments.tcl), because the kit's compiled MOS model can return a NaN at a Newton iterate during a latch snap and so end a long transient at a point that depends on its time grid alone (design notes, 3.20). Each segment is its own ngspice run. It starts from every node voltage at the end of the one before, held through the operating point, and the bench checks that its first point equals that state. Every source of the stimulus (benches/column_stimulus.tcl) continues across a boundary with the same phase, and each boundary sits in precharge, about 100 ns before CLK falls and clear of every edge of CLK, the address lines and the supply square wave. A segment that stops with "timestep too small" is run again from the same state on a finer step cap, the bench prints the number of such reruns as segment_reruns, and a third stop of one segment fails the bench. Each segment's own ngspice log stays in the run folder.

sa_offset is the production trim procedure (lib/trim.tcl) on the short bench, one ngspice process a mismatch sample. The procedure reads the amplifier through a command and holds no simulator code, so the same file serves a tester; the bench's ngspice session is benches/spice_session.tcl. It reads the dummy pair at 27 C and 1.2 V from code 0 and steps the code outward until the reading changes, keeps that code, then finds the toggle point of a static test current at the corner by bisection to 0.1 nA, at code 0 and at the kept code. It prints the code, the trim step seen at the latch, the read count and whether the sample kept its mismatch draw across the corner change.

Every bench prints what its simulation cost as two counts, newton_iterations and accepted_points, from ngspice's `rusage totiter accept`, added up over all of its ngspice runs with the stopped runs and their reruns included. A count is the same for a commit on any machine, where a run time is not. A missing or garbled count fails the bench, and the counts have no limit rows (design notes, 7.5).

A planted circuit fault, a low predecoder gate of the word-line decoder on the wrong address line, must fail the decoder's row decoder_select in every run. wl_decoder counts an addressed line that never falls as a wrong output and still prints wrong_outputs.

The project's own tests run the measurements of column_read, power_up, weak_read, sa_read, trim_transfer and read_noise on behavioural stand-ins with known answers, and the trim procedure on a stand-in amplifier with a known offset. They also check that a read without DONE, a race that never ends, a missing input and a silent noise source give no passing figure.

The recorded run of the design review, with the word line held open after DONE, is `make record-wordline-open`. `make crossings` runs the short benches at the four crossings of the supply and temperature ranges that no corner covers, from crossings/wisbit_crossings.toml, which CI does not run (design notes, 5).

## 4 Tools

The project needs the sign-off command `signoff`, which is installed on the project's machines. It runs the project's benches at every corner of the specification and holds each figure to its limit. Its last line is its verdict, and only SIGNOFF PASS means that the column is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The other tools are ngspice 45, OpenVAF, Tcl 8.6 with tcllib, GNU make and patch, and the IHP SG13G2 kit under `$PDK_ROOT`.

## 5 Commands

The main job reads the default pattern on the whole column at the typical corner and prints each bit and the read figures:

```
make read
```

The tests and the whole sign-off run, as CI runs them:

```
make check
```
