* Made-up cells for the converter's own tests: continuations, m unfolding, kept and dropped keys.
.SUBCKT gbw_case__inv A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:I VNB:I VPB:I VPWR:I
MMN0 Y A VGND VNB nfet_01v8 m=3 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.3 sd=0.28 topography=normal area=0.063 perim=1.14
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1 sa=0.27 sb=0.265
+ sd=0.29 topography=normal area=0.063 perim=1.14
.ENDS gbw_case__inv
.SUBCKT gbw_case__other A Y VGND VNB VPB VPWR
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
.ENDS gbw_case__other
