* ==============================================================================
* bench_g22x1_strong_nmos_keeper.sp   g22x1 whose NMOS keeper never loses
* ==============================================================================

* A full-strength NMOS keeper with no current limiter holds Z low against the
* reset stack, so no reset case of the flip bench may flip O.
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

* keeper
XMN3 Z   O    VGND VNB sky130_fd_pr__nfet_01v8     w=4.0  l=0.15
XMP3 kp  O    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 Z   VGND kp   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
.ENDS
