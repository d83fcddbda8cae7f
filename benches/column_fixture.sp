* ============================================================================
* column_fixture.sp            Supply, reference and loads around the column
* ============================================================================
* Included by the whole-column benches, which add the clock, the address and
* the breakdown pattern.

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
* The supply ramps up in 1 us and carries a 60 mV square wave at 10 MHz,
* through 10 ohm, with 1 pF of decoupling at the supplied node. VDD, VPUF and
* the IREF source each take their own ammeter after the decoupling, so the
* read energy counts every current into the column and nothing that the
* decoupling returns.
vramp  vmid   0      pwl(0 0 1u {vdd})
vsup   vsrc   vmid   pulse(-0.03 0.03 0 1n 1n 49n 100n)
rsup   vsrc   vpin   10
cdec   vpin   0      1p
vmdd   vpin   vdd_c  0
vmpuf  vpin   vpuf_c 0
vmref  vpin   iref_t 0

* IREF steps from iref0 to 20 nA at tiref, once the supply is up
iref   iref_t iref_c pulse({iref0} 20n {tiref} 1n 1n 1 2)

* trim code 0
rt0    0      t0     1k
rt1    0      t1     1k
rt2    0      t2     1k
rt3    0      t3     1k

* ----------------------------------------------------------------------------
* Column and loads
* ----------------------------------------------------------------------------
xcol   vdd_c  vpuf_c 0 iref_c clk a0 a1 a2 a3 a4 dsel t0 t1 t2 t3 dout done
+      wisbit_column
cdout  dout   0      5f
cdone  done   0      5f

