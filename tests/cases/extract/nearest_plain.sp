* plain netlist of the nearest-size cases, two pfet widths 0.8 % apart
.subckt case_cell A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.008 l=0.18
.ends case_cell
