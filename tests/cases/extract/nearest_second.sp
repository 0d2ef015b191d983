* a finger within the tolerance of both plain widths, nearer the wider one
.subckt case_cell A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.145 ps=1.29 w=1 l=0.18
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.27 ps=2.54 w=1.0048 l=0.18
C0 A VPB 0.08244f
.ends
