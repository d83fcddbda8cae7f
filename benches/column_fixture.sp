* ============================================================================
* column_fixture.sp            Supply, reference and loads around the column
* ============================================================================
* Included by the whole-column benches. The supply ramp, the square wave,
* IREF, the clock and the address come from the bench's stimulus.

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
* The ramp and the square wave drive the supply through 10 ohm, with 1 pF of
* decoupling at the supplied node. VDD, VPUF and the IREF source each take
* their own ammeter after the decoupling, so the read energy counts every
* current into the column and nothing that the decoupling returns.
rsup   vsrc   vpin   10
cdec   vpin   0      1p
vmdd   vpin   vdd_c  0
vmpuf  vpin   vpuf_c 0
vmref  vpin   iref_t 0

* trim code 0
rt0    0      t0     1k
rt1    0      t1     1k
rt2    0      t2     1k
rt3    0      t3     1k

* ----------------------------------------------------------------------------
* Clock, address and dummy select
* ----------------------------------------------------------------------------
rclk   clks   clk    1k
rsel   sels   dsel   1k
ra0    a0s    a0     1k
ra1    a1s    a1     1k
ra2    a2s    a2     1k
ra3    a3s    a3     1k
ra4    a4s    a4     1k

* ----------------------------------------------------------------------------
* Column and loads
* ----------------------------------------------------------------------------
xcol   vdd_c  vpuf_c 0 iref_c clk a0 a1 a2 a3 a4 dsel t0 t1 t2 t3 dout done
+      wisbit_column
cdout  dout   0      5f
cdone  done   0      5f
