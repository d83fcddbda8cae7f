* ============================================================================
* puf_bitline_pair.sp          32 cells, dummy row and wire loads
* ============================================================================

.subckt puf_bitline_pair VPUF VSS BL BLB
+ WLB0  WLB1  WLB2  WLB3  WLB4  WLB5  WLB6  WLB7
+ WLB8  WLB9  WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLB16 WLB17 WLB18 WLB19 WLB20 WLB21 WLB22 WLB23
+ WLB24 WLB25 WLB26 WLB27 WLB28 WLB29 WLB30 WLB31 WLBD

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
xc0   VPUF VSS WLB0   BL BLB puf_bitcell
xc1   VPUF VSS WLB1   BL BLB puf_bitcell
xc2   VPUF VSS WLB2   BL BLB puf_bitcell
xc3   VPUF VSS WLB3   BL BLB puf_bitcell
xc4   VPUF VSS WLB4   BL BLB puf_bitcell
xc5   VPUF VSS WLB5   BL BLB puf_bitcell
xc6   VPUF VSS WLB6   BL BLB puf_bitcell
xc7   VPUF VSS WLB7   BL BLB puf_bitcell
xc8   VPUF VSS WLB8   BL BLB puf_bitcell
xc9   VPUF VSS WLB9   BL BLB puf_bitcell
xc10  VPUF VSS WLB10  BL BLB puf_bitcell
xc11  VPUF VSS WLB11  BL BLB puf_bitcell
xc12  VPUF VSS WLB12  BL BLB puf_bitcell
xc13  VPUF VSS WLB13  BL BLB puf_bitcell
xc14  VPUF VSS WLB14  BL BLB puf_bitcell
xc15  VPUF VSS WLB15  BL BLB puf_bitcell
xc16  VPUF VSS WLB16  BL BLB puf_bitcell
xc17  VPUF VSS WLB17  BL BLB puf_bitcell
xc18  VPUF VSS WLB18  BL BLB puf_bitcell
xc19  VPUF VSS WLB19  BL BLB puf_bitcell
xc20  VPUF VSS WLB20  BL BLB puf_bitcell
xc21  VPUF VSS WLB21  BL BLB puf_bitcell
xc22  VPUF VSS WLB22  BL BLB puf_bitcell
xc23  VPUF VSS WLB23  BL BLB puf_bitcell
xc24  VPUF VSS WLB24  BL BLB puf_bitcell
xc25  VPUF VSS WLB25  BL BLB puf_bitcell
xc26  VPUF VSS WLB26  BL BLB puf_bitcell
xc27  VPUF VSS WLB27  BL BLB puf_bitcell
xc28  VPUF VSS WLB28  BL BLB puf_bitcell
xc29  VPUF VSS WLB29  BL BLB puf_bitcell
xc30  VPUF VSS WLB30  BL BLB puf_bitcell
xc31  VPUF VSS WLB31  BL BLB puf_bitcell
xcd   VPUF VSS WLBD   BL BLB puf_bitcell

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* each line runs the full column height beside its twin, about 15 fF
xwbl   BL   VSS cparasitic c=15f
xwblb  BLB  VSS cparasitic c=15f

* word lines cross the pair and the decoder edge, about 5 fF each
xww0   WLB0   VSS cparasitic c=5f
xww1   WLB1   VSS cparasitic c=5f
xww2   WLB2   VSS cparasitic c=5f
xww3   WLB3   VSS cparasitic c=5f
xww4   WLB4   VSS cparasitic c=5f
xww5   WLB5   VSS cparasitic c=5f
xww6   WLB6   VSS cparasitic c=5f
xww7   WLB7   VSS cparasitic c=5f
xww8   WLB8   VSS cparasitic c=5f
xww9   WLB9   VSS cparasitic c=5f
xww10  WLB10  VSS cparasitic c=5f
xww11  WLB11  VSS cparasitic c=5f
xww12  WLB12  VSS cparasitic c=5f
xww13  WLB13  VSS cparasitic c=5f
xww14  WLB14  VSS cparasitic c=5f
xww15  WLB15  VSS cparasitic c=5f
xww16  WLB16  VSS cparasitic c=5f
xww17  WLB17  VSS cparasitic c=5f
xww18  WLB18  VSS cparasitic c=5f
xww19  WLB19  VSS cparasitic c=5f
xww20  WLB20  VSS cparasitic c=5f
xww21  WLB21  VSS cparasitic c=5f
xww22  WLB22  VSS cparasitic c=5f
xww23  WLB23  VSS cparasitic c=5f
xww24  WLB24  VSS cparasitic c=5f
xww25  WLB25  VSS cparasitic c=5f
xww26  WLB26  VSS cparasitic c=5f
xww27  WLB27  VSS cparasitic c=5f
xww28  WLB28  VSS cparasitic c=5f
xww29  WLB29  VSS cparasitic c=5f
xww30  WLB30  VSS cparasitic c=5f
xww31  WLB31  VSS cparasitic c=5f
xwwd   WLBD   VSS cparasitic c=5f

.ends puf_bitline_pair
