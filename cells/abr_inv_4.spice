* abr_inv_4, four times the width of abr_inv_1 in three fingers
.subckt abr_inv_4 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 m=3
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.56 l=0.15 m=3
.ends
