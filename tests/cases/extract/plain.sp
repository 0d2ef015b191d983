* plain netlist of the comparison cases, two devices written with m=2
.subckt case_cell A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 m=2
X2 Y A n1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends case_cell
