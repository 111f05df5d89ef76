* ==============================================================================
* tap.cdl   well tap, n-well to VPWR and p-well to VGND
* ==============================================================================

.SUBCKT tap VGND VPWR
.ENDS
