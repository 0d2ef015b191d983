* linear 5 fF load in the shape of a cell, for the bench's own source
.subckt nokit__cap5f A VGND VNB VPB VPWR Y
c1 A VGND 5f
r1 Y VGND 1meg
.ends
