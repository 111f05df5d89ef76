* ==============================================================================
* invx1.cdl   inverter, drive 1
* ==============================================================================

.SUBCKT invx1 a VGND VNB VPB VPWR O
*.PININFO a:I VGND:I VNB:I VPB:I VPWR:I O:O

* inverter
XMN0 O   a VGND VNB sky130_fd_pr__nfet_01v8     w=0.5 l=0.15
XMP0 O   a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
.ENDS
