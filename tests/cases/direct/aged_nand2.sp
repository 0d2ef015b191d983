* Aged netlist in the layout that probecap age writes: comment lines, then the cell with its aged
* device subcircuits nested inside. Level-1 devices stand in for the kit's, so ngspice runs it alone.
* X0 nfet_01v8 0.65/0.15: dvth 0.03 V, u0_ratio 0.65
.subckt nokit__nand2_1 A B VGND VNB
+ VPB VPWR Y
.subckt  sky130_fd_pr__nfet_01v8_aged  d g s b  mult=1 dvth=0 u0_ratio=1
+ 
.param  l = 1 w = 1
.model nshort_model_aged nmos level=1 vto={0.5+dvth} kp={170u*u0_ratio} tox=4.1n cgso=0.3n cgdo=0.3n
Msky130_fd_pr__nfet_01v8  d g s b nshort_model_aged l = {l} w = {w}
.ends sky130_fd_pr__nfet_01v8_aged
.subckt  sky130_fd_pr__pfet_01v8_hvt_aged  d g s b  mult=1 dvth=0 u0_ratio=1
.param  l = 1 w = 1
.model phvt_model_aged pmos level=1 vto={-0.7+dvth} kp={60u*u0_ratio} tox=4.1n cgso=0.3n cgdo=0.3n
Msky130_fd_pr__pfet_01v8_hvt  d g s b phvt_model_aged l = {l} w = {w}
.ends sky130_fd_pr__pfet_01v8_hvt_aged
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_aged w=0.65 l=0.15 dvth=0.03 u0_ratio=0.65
X1 Y B n1 VNB sky130_fd_pr__nfet_01v8_aged w=0.65 l=0.15 dvth=0.03 u0_ratio=0.65
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt_aged w=1 l=0.15 dvth=-0.007 u0_ratio=1
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt_aged w=1 l=0.15 dvth=-0.007 u0_ratio=1
.ends
.subckt nokit__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_aged w=0.65 l=0.15
.ends
