* ==============================================================================
* g22x1.cdl   2-input C-element with weak static feedback
* ==============================================================================

.SUBCKT g22x1 a b VGND VNB VPB VPWR O
*.PININFO a:I b:I VGND:I VNB:I VPB:I VPWR:I O:O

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
XMN3 kn  O    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
* Long channel with its gate on VPWR keeps the keeper weaker than the reset stack at every corner, and O drives no long gate.
XMN4 Z   VPWR kn   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=1.5
XMP3 kp  O    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Long channel with its gate on VGND keeps the keeper weaker than the set stack at every corner, and O drives no long gate.
XMP4 Z   VGND kp   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
.ENDS
