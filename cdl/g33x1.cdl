* ==============================================================================
* g33x1.cdl   3-input C-element with weak static feedback
* ==============================================================================

.SUBCKT g33x1 a b c VGND VNB VPB VPWR O
*.PININFO a:I b:I c:I VGND:I VNB:I VPB:I VPWR:I O:O

* set network
XMN1 Z   a    n1   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN2 n1  b    n2   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN3 n2  c    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* reset network
XMP1 Z   a    p1   VPB sky130_fd_pr__pfet_01v8_hvt w=1.62 l=0.15
XMP2 p1  b    p2   VPB sky130_fd_pr__pfet_01v8_hvt w=1.62 l=0.15
XMP3 p2  c    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.62 l=0.15

* output inverter
XMN0 O   Z    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP0 O   Z    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* keeper
XMNK Z   O    kn   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
* Limiter 0.42/2.0 um, gate on VPWR. It sits at the VGND end, so its long
* channel never loads Z. Against it the 1.62 um reset stack still resets
* the cell at 1.6 V and -40 C, where the hvt stack is weakest.
XMNL kn  VPWR VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=2.0
XMPK Z   O    kp   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Limiter 0.42/1.0 um, gate on VGND. It sits at the VPWR end, so its long
* channel never loads Z, and its length keeps the keeper weaker than the
* three-high set stack at the five corners of the flip bench.
XMPL kp  VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
.ENDS
