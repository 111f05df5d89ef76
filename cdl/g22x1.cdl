* ==============================================================================
* g22x1.cdl   2-input C-element with weak static feedback
* ==============================================================================

.SUBCKT g22x1 a b VGND VNB VPB VPWR O
*.PININFO a:I b:I VGND:I VNB:I VPB:I VPWR:I O:O

* set network
XMN1 Z   a    n1   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN2 n1  b    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* reset network
XMP1 Z   a    p1   VPB sky130_fd_pr__pfet_01v8_hvt w=1.2  l=0.15
XMP2 p1  b    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.2  l=0.15

* output inverter
XMN0 O   Z    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP0 O   Z    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* keeper
XMN3 Z   O    kn   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
* Limiter 0.42/1.78 um, gate on VPWR. It sits at the VGND end, so its long
* channel never loads Z, and 1.78 um is the longest that fits the nine-site
* row. Against it the 1.2 um reset stack still resets the cell at 1.6 V and
* -40 C, where the hvt stack is weakest.
XMN4 kn  VPWR VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=1.78
XMP3 Z   O    kp   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Limiter 0.42/1.0 um, gate on VGND. It sits at the VPWR end, so its long
* channel never loads Z, and its length keeps the keeper weaker than the set
* stack at the five corners of the flip bench.
XMP4 kp  VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
.ENDS
