* ==============================================================================
* g22x2.cdl   port order only, for the blif2v.tcl tests
* ==============================================================================

.SUBCKT g22x2 O b a VPWR VGND VPB VNB
.ENDS
