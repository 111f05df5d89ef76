* ==============================================================================
* sizes_missing_w.cdl   inverter whose nfet has no width
* ==============================================================================

.SUBCKT sizes_missing_w a Z VGND VNB VPB VPWR
*.PININFO a:I Z:O VGND:B VNB:B VPB:B VPWR:B
XMN0 Z a VGND VNB sky130_fd_pr__nfet_01v8 l=0.15
XMP0 Z a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
