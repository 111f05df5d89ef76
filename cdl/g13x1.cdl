* ==============================================================================
* g13x1.cdl   OR3 threshold gate, NOR3 and output inverter
* ==============================================================================

.SUBCKT g13x1 a b c VGND VNB VPB VPWR O
*.PININFO a:I b:I c:I VGND:I VNB:I VPB:I VPWR:I O:O

* nor3
XMN1 Z   b VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN2 Z   a VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN3 Z   c VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP1 p1  b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 p2  a p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 Z   c p2   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output inverter
XMN0 O   Z VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP0 O   Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
