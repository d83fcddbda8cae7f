* ============================================================================
* wisbit_column.sp             wisbit read column
* ============================================================================

.subckt wisbit_column VDD VPUF VSS IREF CLK A0 A1 A2 A3 A4 DSEL T0 T1 T2 T3
+ DOUT DONE

xdec   VDD VSS WLEN DSEL A0 A1 A2 A3 A4
+      WLB0  WLB1  WLB2  WLB3  WLB4  WLB5  WLB6  WLB7
+      WLB8  WLB9  WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+      WLB16 WLB17 WLB18 WLB19 WLB20 WLB21 WLB22 WLB23
+      WLB24 WLB25 WLB26 WLB27 WLB28 WLB29 WLB30 WLB31 WLBD
+      puf_wl_decoder

xpair  VPUF VSS BL BLB
+      WLB0  WLB1  WLB2  WLB3  WLB4  WLB5  WLB6  WLB7
+      WLB8  WLB9  WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+      WLB16 WLB17 WLB18 WLB19 WLB20 WLB21 WLB22 WLB23
+      WLB24 WLB25 WLB26 WLB27 WLB28 WLB29 WLB30 WLB31 WLBD
+      puf_bitline_pair

xpre   VDD VSS VBP BL BLB puf_bl_precharge
xtrim  VDD VSS IREF T0 T1 T2 T3 BL BLB VBP CLK DONE puf_trim_dac
xsa    VDD VSS CLK BL BLB IREF WLEN DOUT DONE puf_sense_amp

.ends wisbit_column
