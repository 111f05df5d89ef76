* ==============================================================================
* g13x1.cdl   port order only, for the blif2v.tcl tests
* ==============================================================================

.SUBCKT g13x1 a b c VGND VNB VPB VPWR O
.ENDS
