* ==============================================================================
* g12x1.cdl   OR2 threshold gate, NOR2 and output inverter
* ==============================================================================

.SUBCKT g12x1 a b VGND VNB VPB VPWR O
*.PININFO a:I b:I VGND:I VNB:I VPB:I VPWR:I O:O

* nor2
XMN1 Z   b VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN2 Z   a VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP1 p1  b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 Z   a p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output inverter
XMN0 O   Z VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP0 O   Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
