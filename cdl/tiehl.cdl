* ==============================================================================
* tiehl.cdl   tie cell, HI and LO from diode-held gates
* ==============================================================================

.SUBCKT tiehl VGND VNB VPB VPWR HI LO
*.PININFO VGND:I VNB:I VPB:I VPWR:I HI:O LO:O

* hi side
XMN1 gh gh VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP1 HI gh VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* lo side
XMP2 gl gl VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 LO gl VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
.ENDS
