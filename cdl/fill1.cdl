* ==============================================================================
* fill1.cdl   one-site filler, rails and wells only
* ==============================================================================

.SUBCKT fill1 VGND VNB VPB VPWR
.ENDS
