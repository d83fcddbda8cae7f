* ============================================================================
* rppd_silent.sp               Noiseless stand-in for the kit poly resistor
* ============================================================================
* Test input only. It takes the place of the kit's resistor library, with
* the kit's sheet resistance and no noise.

.subckt rppd 1 2 bn w=0.5u l=0.5u
r1     1      2      {260*l/w} noisy=0
.ends rppd
