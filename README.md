# wisbit

wisbit is a hard macro on IHP SG13G2 that reads a column of 32 soft-oxide-breakdown PUF cells and returns one key bit per cell. It gives a wearable patient-monitor chip a device key without helper-data NVM. Each cell is a pair of minimum lv NMOS gates, one on BL and one on BLB, behind an hv PMOS word-line selector, and after stress exactly one of the two oxides carries a soft breakdown spot. A reference-free current-mirror sense amplifier compares the two bit-line currents directly, so no reference current or voltage decides the bit.

## 1 Block diagram

The column holds five blocks. The sense amplifier times its own word line, and the trim DAC and the line bias take all their current from IREF.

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

The table below holds the figures of the whole sign-off run of 2026-12-22 (`make check` in a fresh clone of commit 59feedc, schematic, all five corners). Every figure comes from the schematic, because the sense amplifier and the trim DAC are not drawn yet. The specification binds the read rows to extracted transistors, so signoff/pending keeps both drawn blocks open until their extractions are read.

| Row | Limit | Figure | Corner | Status |
|-----|-------|--------|--------|--------|
| read_typical | 0 bits wrong | 0 | tt | met, schematic |
| read_corners | 0 bits wrong | 0 at every corner | all five | met, schematic |
| oxide_bias | at least 0.6 V | 0.775 V | ss_cold | met, schematic |
| read_time | at most 2000 ns | 446 ns | ss_cold | met, schematic |
| read_energy | at most 0.6 pJ | 0.408 pJ | tt | met, schematic |
| offset_pretrim, offset_residual | 1.0 nA sigma, 1.5 nA at 3 sigma | | all five | sa_offset not built |
| model_read_time | within 15 % | | tt | model not built |
| sequencer rows | | | | sequencer not built |
| weak_2na_hot (stretch) | 0 bits wrong | | ss_cold, 70 C | weak_read not built |
| noise_margin (stretch) | at least 6 sigma | | all five | read_noise not built |

The project adds rows of its own. The zero-difference race on the dummy pair (sa_read.t0_ns) lasts 729 ns at tt and 1292 ns at ss_cold, its worst corner, against 2000 ns. The decoder selects every row with no wrong output, and its slowest word-line edge is 0.35 ns at ss_cold against 10 ns.

The read energy at tt splits into 0.117 pJ of bias and 0.291 pJ of switching. By pin it is 0.319 pJ into VDD, 0.028 pJ into VPUF and 0.060 pJ into the IREF source.

## 3 Verification

signoff runs three benches at every corner. column_read reads the default pattern on the whole column from power-up, with four warm-up reads on the dummy row, the supply square wave and inputs through 1 kohm. sa_read reads the dummy pair on a short bench of the sense amplifier, precharge and trim DAC, and wl_decoder walks every row of the decoder. A planted circuit fault, a wrong gate net on the SR latch, must fail read_typical in every run.

The project's own tests run the measurements of column_read and sa_read on behavioural stand-ins, whose bits, read times, oxide bias, energy, race time and line time constant are known. They also check that a read without DONE, a race that never ends and a missing pattern give no passing figure.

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
