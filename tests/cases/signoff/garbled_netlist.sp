* A made-up netlist of the sign-off tests (not the kit's): its third line is not a SPICE line.
.subckt sky130_fd_sc_hd__or4_2 A B C D VGND VNB VPB VPWR X
this line is not a device
XMMN0 y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends sky130_fd_sc_hd__or4_2
