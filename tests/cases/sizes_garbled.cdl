* ==============================================================================
* sizes_garbled.cdl   inverter with one garbled device line
* ==============================================================================

.SUBCKT sizes_garbled a Z VGND VNB VPB VPWR
*.PININFO a:I Z:O VGND:B VNB:B VPB:B VPWR:B
XMN0 Z a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Z a VPWR VPB sky130_fd_pr__pfet_01v8_hvt 0.42 0.15
.ENDS
