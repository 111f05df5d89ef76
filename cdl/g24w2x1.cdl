* ==============================================================================
* g24w2x1.cdl   2-of-4 gate, a weighted 2, with weak static feedback
* ==============================================================================

.SUBCKT g24w2x1 a b c d VGND VNB VPB VPWR O
*.PININFO a:I b:I c:I d:I VGND:I VNB:I VPB:I VPWR:I O:O

* set network
XMN1 Z   a    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN2 Z   b    x    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN3 x   c    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN4 x   d    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN5 Z   c    y    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN6 y   d    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* reset network
XMP1 Z   c    p1   VPB sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15
XMP2 p1  d    p2   VPB sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15
XMP3 p2  a    p3   VPB sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15
XMP4 p3  b    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15

* output inverter
XMN0 O   Z    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP0 O   Z    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* keeper
XMNK Z   O    kn   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
* Limiter 0.42/2.83 um, gate on VPWR. It sits at the VGND end, so its long
* channel never loads Z. Against it the four-high 1.5 um reset stack still
* resets the cell at 1.6 V and -40 C, where the hvt stack is weakest.
XMNL kn  VPWR VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=2.83
XMPK Z   O    kp   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Limiter 0.42/1.0 um, gate on VGND. It sits at the VPWR end, so its long
* channel never loads Z, and its length keeps the keeper weaker than the
* two-high set paths at the five corners of the flip bench.
XMPL kp  VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
.ENDS
