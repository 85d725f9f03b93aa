* One cell in the kit's pin order, for the converter's tests
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
