* ==============================================================================
* bufx2.cdl   buffer of double drive, two inverters
* ==============================================================================

.SUBCKT bufx2 a VGND VNB VPB VPWR O
*.PININFO a:I VGND:I VNB:I VPB:I VPWR:I O:O

* input inverter
* XMP1 is 0.5 um rather than 0.42: at 0.42 it charges Z too slowly and the
* fall delay at 20 fF ends 1.32 times buf_2's.
XMN1 Z   a VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP1 Z   a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5  l=0.15

* output inverter, two fingers
XMN2 O   Z VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN3 O   Z VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP2 O   Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP3 O   Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
