* ==============================================================================
* fill2.cdl   two-site filler, rails and wells only
* ==============================================================================

.SUBCKT fill2 VGND VNB VPB VPWR
.ENDS
