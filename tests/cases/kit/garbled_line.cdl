* A made-up cell whose second device line lost its model and sizes (a garbled line).
.SUBCKT gbw_case__garbled A Y VGND VNB VPB VPWR
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265 sb=0.265
+ sd=0.28 topography=normal area=0.063 perim=1.14
MMP0 Y A VPWR
.ENDS gbw_case__garbled
