* olva_inv_hvt: inverter on sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt
.subckt olva_inv_hvt A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
.ends
