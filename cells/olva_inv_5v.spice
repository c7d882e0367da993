* olva_inv_5v: inverter on sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5
.subckt olva_inv_5v A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=4.0 l=0.5
.ends
