* ==============================================================================
* bench_g22x1_no_keeper.sp   g22x1 with its keeper taken off
* ==============================================================================

* Z is left dynamic while the inputs disagree, so the hold bench must see it
* drift within its 100 us hold at ss.
.SUBCKT g22x1 a b VGND VNB VPB VPWR O

* set network
XMN1 Z   a    n1   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN2 n1  b    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* reset network
XMP1 Z   a    p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP2 p1  b    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* output inverter
XMN0 O   Z    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP0 O   Z    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
