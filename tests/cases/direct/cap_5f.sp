* Linear 5 fF load in the shape of a cell, for an ngspice run of the direct deck
.subckt nokit__cap_5f A VGND VNB VPB VPWR Y
c1 A VGND 5f
r1 Y VGND 1meg
.ends
