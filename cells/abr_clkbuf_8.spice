* abr_clkbuf_8, delays balanced at 50 fF
.subckt abr_clkbuf_8 A VGND VNB VPB VPWR X
XMN1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3
XMP1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3
XMN2 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=8
XMP2 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=8
.ends
