* Made-up cells for the independent check's tests, in the form of the kit's CDL (m, mult, sa sb sd,
* topography, area, perim; + continuation lines). They are not cells of the kit: their names carry
* the hd prefix only so that `gbw-independent --library hd --cell tiny_cell --cdl <this file>` finds
* them. tiny_cell is a two-input NAND (Y = !(A & B)); tiny_inv stands before it so that the
* converter has to pick the cell asked for.
.SUBCKT sky130_fd_sc_hd__tiny_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.265 sb=0.265
+ sd=0.28 topography=normal area=0.063 perim=1.14
MN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265
+ sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS

.SUBCKT sky130_fd_sc_hd__tiny_cell A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1 sa=0.265 sb=0.265
+ sd=0.28 topography=normal area=0.063 perim=1.14
MP1 Y B VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1 sa=0.265 sb=0.265
+ sd=0.28 topography=normal area=0.063 perim=1.14
MN0 Y A mid VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265
+ sd=0.28 topography=normal area=0.063 perim=1.14
MN1 mid B VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.3 sb=0.265
+ sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS
