# wisbit

wisbit is a hard macro on IHP SG13G2 that reads a column of 32 soft-oxide-breakdown PUF cells and returns one key bit per cell. It gives a wearable patient-monitor chip a device key without helper-data NVM. Each cell is a pair of minimum lv NMOS gates, one on BL and one on BLB, behind an hv PMOS word-line selector, and after stress exactly one of the two oxides carries a soft breakdown spot. A reference-free current-mirror sense amplifier compares the two bit-line currents directly, so no reference current or voltage decides the bit.

## 1 Block diagram

The column holds five blocks. The sense amplifier times its own word line, and the trim DAC and the line bias take all their current from IREF. The trim DAC also holds the bias start-up path, which speeds VBN, VBP and the lines to rest after power-up and is released by the DONE of the second read.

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

The table below holds the figures of the whole sign-off run of 2026-12-22 (`make check` in a fresh clone of commit 833eee6, schematic, all five corners, 40 mismatch samples a corner for the offset rows). Every figure comes from the schematic, because the sense amplifier and the trim DAC are not drawn yet. The specification binds the read rows to extracted transistors, so signoff/pending keeps both drawn blocks open until their extractions are read.

| Row | Limit | Figure | Corner | Status |
|-----|-------|--------|--------|--------|
| read_typical | 0 bits wrong | 0 | tt | met, schematic |
| read_corners | 0 bits wrong | 0 at every corner | all five | met, schematic |
| oxide_bias | at least 0.6 V | 0.775 V | ss_cold | met, schematic |
| read_time | at most 2000 ns | 446 ns | ss_cold | met, schematic |
| read_energy | at most 0.6 pJ | 0.408 pJ | tt | met, schematic |
| offset_pretrim | sigma at most 1.0 nA | 0.633 nA sigma at fs_cold | all five | met, schematic |
| offset_residual | within 1.5 nA at 3 sigma | -1.261 nA at sf_hot | all five | met, schematic |
| model_read_time | within 15 % | | tt | model not built |
| sequencer rows | | | | sequencer not built |
| weak_2na_hot (stretch) | 0 bits wrong | 0 | ss_cold, 70 C | met, schematic |
| noise_margin (stretch) | at least 6 sigma | 24.8 sigma at ff_hot | all five | met, estimate from .noise |

The column's circuits are unchanged since that run. Its benches now run in segments, and the segmented column_read at tt gave the same 32 bits, weak reads within 0.03 ns, the oxide bias within 13 uV and the energy within 0.3 % (design notes, 3.20).

The repairs of the review (the start-up path, the completion logic that raises DONE after DOUT, IREF joined to VBN and the reads at each corner's worst supply phase) ran in the segmented column and met every row at every corner: 0 bits wrong, 500 ns at ss_cold, 0.773 V, 0.475 pJ at tt, 0 warm-up reads without DONE and at most 0.08 mV from rest, DONE 0.13 to 0.32 ns after DOUT with no extra crossing (signoff sim of each bench, schematic, each corner, 2026-12-23; design notes, 6 and 7). They are held out of the column because the short bench with them runs about three times as long, and CI would then pass its 120-minute limit (design notes, 7.2). The start-up rows (start_up and the project's start_up_rest) came after it and are not met yet. From power-up the first cut's warm-up reads raise no DONE (2 at tt, 3 at ss_cold) and its lines start the first weak read 5.04 mV (tt) and 70.9 mV (ss_cold) from rest, against 0.7 mV (signoff sim of power_up, schematic, 2026-12-23). A start-up path that meets both rows at every corner exists, but with it in the column the column transient stopped at three corners, so it waits outside the column (design notes, 2.3 and 3.19).

The offset figures at each corner are given below. The pre-trim offset is the toggle point of a static test current at code 0, the residual is the same at the code that the trim procedure found at 27 C and 1.2 V, and the last column counts wrong or undecided reads of a 5 nA spot on either line at that code.

| Corner | Pre-trim mean (nA) | Pre-trim sigma (nA) | Residual mean - 3 sigma (nA) | Residual mean + 3 sigma (nA) | Trim codes | weak_errors |
|--------|------|-------|--------|-------|---------|---|
| tt      | 0.100 | 0.588 | -1.020 | 0.875 | -2 to 3 | 0 |
| ss_cold | 0.080 | 0.620 | -0.939 | 0.894 | -2 to 3 | 0 |
| ff_hot  | 0.130 | 0.528 | -1.164 | 0.954 | -2 to 4 | 0 |
| sf_hot  | 0.088 | 0.477 | -1.261 | 1.041 | -2 to 3 | 0 |
| fs_cold | 0.090 | 0.633 | -1.011 | 0.856 | -2 to 3 | 0 |

Every sample kept its mismatch draw across the change from 27 C and 1.2 V to the corner, no trim ran to the end of its range, and the trim step seen at the latch lay between 0.35 and 0.65 nA. A sample took 12 to 17 reads. Over the 200 runs, 33 reads stopped with "timestep too small" and were repeated on a finer step (design notes, 3.12).

The project adds rows of its own. The zero-difference race on the dummy pair (sa_read.t0_ns) lasted 729 ns at tt and 1292 ns at ss_cold in that run. sa_read now takes it at the worst of eight supply phases, where it is 968 ns at tt and 1603 ns at ss_cold, its worst corner, against 2000 ns. At the same phases the first cut's DONE rises 3.1 to 8.2 ns before DOUT has settled and DOUT crosses VDD/2 again in balanced races, so the rows sa_done_after_dout and sa_dout_crossings are open (signoff sim of sa_read, schematic, each corner, 2026-12-23; design notes, 1.4 and 4.1). The smallest trim step as the latch sees it (trim_transfer) is 0.465 nA at fs_cold (0.490 nA at its best corner), and no step is negative. The decoder selects every row with no wrong output, and its slowest word-line edge is 0.35 ns at ss_cold against 10 ns.

The read energy at tt splits into 0.117 pJ of bias and 0.291 pJ of switching. By pin it is 0.319 pJ into VDD, 0.028 pJ into VPUF and 0.060 pJ into the IREF source.

## 3 Verification

signoff runs column_read, power_up, sa_read, trim_transfer, read_noise and wl_decoder at every corner, weak_read at ss_cold and 70 C, and sa_offset at every corner over 40 fixed-seed mismatch samples. column_read reads the default pattern on the whole column from power-up, with four warm-up reads on the dummy row, the supply square wave and inputs through 1 kohm. weak_read does the same for the 2 nA cells of the stretch pattern at 70 C. sa_read reads the dummy pair on a short bench of the sense amplifier, precharge and trim DAC, with the balanced race and both weak reads at eight phases of the supply square wave (a command that repeats a run stopped by "timestep too small" at a finer step, design notes 3.17), trim_transfer reads all 16 trim codes on it as the latch sees them, and read_noise estimates the noise margin of the weakest read from .noise on it. wl_decoder walks every row of the decoder. power_up starts the whole column from a supply ramp with IREF starting at the same time, makes the four warm-up reads and then reads a 5 nA cell on BL and one on BLB, and prints the wrong or undecided reads and each line's distance from rest as the first weak read starts.

column_read, weak_read and power_up run their transients in segments of one read (benches/segments.tcl), because the kit's compiled MOS model can return a NaN at a Newton iterate during a latch snap and so end a long transient at a point that depends on its time grid alone (design notes, 3.20). Each segment is its own ngspice run. It starts from every node voltage at the end of the one before, held through the operating point, and the bench checks that its first point equals that state. Every source of the stimulus (benches/column_stimulus.tcl) continues across a boundary with the same phase, and each boundary sits in precharge, about 100 ns before CLK falls and clear of every edge of CLK, the address lines and the supply square wave. A segment that stops with "timestep too small" is run again from the same state on a finer step cap, the bench prints the number of such reruns as segment_reruns, and a third stop of one segment fails the bench. Each segment's own ngspice log stays in the run folder.

sa_offset is the production trim procedure (lib/trim.tcl) on the short bench, one ngspice process a mismatch sample. It reads the dummy pair at 27 C and 1.2 V from code 0 and steps the code outward until the reading changes, keeps that code, then finds the toggle point of a static test current at the corner by bisection to 0.1 nA, at code 0 and at the kept code. It prints the code, the trim step seen at the latch, the read count and whether the sample kept its mismatch draw across the corner change.

A planted circuit fault, a low predecoder gate of the word-line decoder on the wrong address line, must fail the decoder's row decoder_select in every run. wl_decoder counts an addressed line that never falls as a wrong output and still prints wrong_outputs.

The project's own tests run the measurements of column_read, power_up, weak_read, sa_read, trim_transfer and read_noise on behavioural stand-ins with known answers, and the trim procedure on a stand-in amplifier with a known offset. They also check that a read without DONE, a race that never ends, a missing input and a silent noise source give no passing figure.

The recorded run of the design review, with the word line held open after DONE, is `make record-wordline-open`.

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
