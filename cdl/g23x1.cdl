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
XMP1 Z   a    p1   VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
XMP2 p1  b    p2   VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
XMP3 p2  c    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15

* output inverter
XMN0 O   Z    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP0 O   Z    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* keeper
XMNK Z   O    kn   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
* Limiter 0.42/1.38 um, gate on VPWR. It sits at the VGND end, so its long
* channel never loads Z, and 1.38 um is the longest that fits the twelve-site
* row. The reset stack is 1.26 um wide so that the keeper still loses to it
* at every corner.
XMNL kn  VPWR VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=1.38
XMPK Z   O    kp   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Limiter 0.42/1.0 um, gate on VGND. It sits at the VPWR end, so its long
* channel never loads Z, and its length keeps the keeper weaker than each
* two-high set path at every corner.
XMPL kp  VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
.ENDS
