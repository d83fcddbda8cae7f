* ============================================================================
* puf_bitcell.sp               Oxide-breakdown PUF cell
* ============================================================================

.subckt puf_bitcell VPUF VSS WLB BL BLB

* word-line selector
* An hv device, because the later stress generator drives VPUF far above the
* core supply. Near minimum size keeps the leakage of the 31 unselected
* selectors low, and the drop at 20 nA stays in the millivolts.
xsel   g    WLB  VPUF VPUF  sg13_hv_pmos w=0.30u l=0.45u

* oxide pair
* Minimum gates with drain and source tied, so the gate oxide is the only
* path between g and its line.
xoxbl  BL   g    BL   VSS   sg13_lv_nmos w=0.15u l=0.13u
xoxblb BLB  g    BLB  VSS   sg13_lv_nmos w=0.15u l=0.13u

.ends puf_bitcell
