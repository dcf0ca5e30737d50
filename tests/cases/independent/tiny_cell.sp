* A made-up two-input cell for the deck writer's tests: three devices of the two kit models.
.subckt tiny_cell A B VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMN0_1 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265
+ sd=0.28
XMN0_2 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
.ends
