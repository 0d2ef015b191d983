* a capacitor just below zero
.subckt case_cell A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.27 ps=2.54 w=1 l=0.18
X1 Y A n1 VNB sky130_fd_pr__special_nfet_01v8 ad=0.05 pd=0.9 as=0.05 ps=0.9 w=0.36 l=0.15
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.104 ps=0.97 w=0.65 l=0.15
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.145 ps=1.29 w=1 l=0.18
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.2015 ps=1.92 w=0.65 l=0.15
C0 A VPB 0.08244f
C1 VGND Y -0.001f
C2 Y VPWR 0.20591f
.ends
