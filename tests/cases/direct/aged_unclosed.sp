* Aged netlist whose cell subcircuit loses its closing .ends
.subckt nokit__nand2_1 A B VGND VNB VPB VPWR Y
.subckt  sky130_fd_pr__nfet_01v8_aged  d g s b  mult=1 dvth=0 u0_ratio=1
.ends sky130_fd_pr__nfet_01v8_aged
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_aged w=0.65 l=0.15 dvth=0.03 u0_ratio=0.65
