* ==============================================================================
* sizes_nfet_w036.cdl   inverter with an nfet below the smallest model bin
* ==============================================================================

.SUBCKT sizes_nfet_w036 a Z VGND VNB VPB VPWR
*.PININFO a:I Z:O VGND:B VNB:B VPB:B VPWR:B
XMN0 Z a VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
XMP0 Z a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
