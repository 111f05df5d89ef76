* ==============================================================================
* g23x1.cdl   2-of-3 threshold gate with hysteresis and weak feedback
* ==============================================================================

.SUBCKT g23x1 a b c VGND VNB VPB VPWR O
*.PININFO a:I b:I c:I VGND:I VNB:I VPB:I VPWR:I O:O

* set network a(b + c) + bc
XMN1 Z   a    m    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN2 m   b    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN3 m   c    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN4 Z   b    n    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN5 n   c    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* reset network
XMP1 Z   a    p1   VPB sky130_fd_pr__pfet_01v8_hvt w=1.52 l=0.15
XMP2 p1  b    p2   VPB sky130_fd_pr__pfet_01v8_hvt w=1.52 l=0.15
XMP3 p2  c    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.52 l=0.15

* output inverter
XMN0 O   Z    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP0 O   Z    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* keeper
XMNK Z   O    kn   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
* Limiter 0.42/1.84 um, gate on VPWR. It sits at the VGND end, so its long
* channel never loads Z. Against it the 1.52 um reset stack still resets
* the cell at 1.6 V and -40 C, where the hvt stack is weakest.
XMNL kn  VPWR VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=1.84
XMPK Z   O    kp   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Limiter 0.42/1.0 um, gate on VGND. It sits at the VPWR end, so its long
* channel never loads Z, and its length keeps the keeper weaker than each
* two-high set path at the five corners of the flip bench.
XMPL kp  VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
.ENDS
