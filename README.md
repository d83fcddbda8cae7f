# wisbit

wisbit is a hard macro on IHP SG13G2 that reads a column of 32 soft-oxide-breakdown PUF cells and returns one key bit per cell. Each cell is a pair of minimum lv NMOS gates, one on each bit line, behind an hv PMOS word-line selector, and exactly one of the two oxides carries a soft breakdown spot. A reference-free current-mirror sense amplifier compares the two bit-line currents directly, so the key needs no helper data and no stored reference. The macro serves as the device key of a wearable patient-monitor chip.

## 1 Status

The column is being built. The list of every row, block and planted fault that is not met or not built yet is in signoff/pending, which CI prints at the end of each run.

## 2 Tools

The project needs the sign-off command `signoff`, which is installed on the project's machines. It runs the project's benches at every corner of the specification and holds each figure to its limit. Its last line is its verdict, and only SIGNOFF PASS means that the column is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The other tools are ngspice 45, OpenVAF, Tcl 8.6 with tcllib, and the IHP SG13G2 kit under `$PDK_ROOT`.

## 3 Commands

The tests and the whole sign-off run, on a fresh machine:

```
make check
```
