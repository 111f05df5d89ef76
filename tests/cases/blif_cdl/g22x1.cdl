* ==============================================================================
* g22x1.cdl   port order only, for the blif2v.tcl tests
* ==============================================================================

.SUBCKT g22x1 a b VGND VNB VPB VPWR O
.ENDS
