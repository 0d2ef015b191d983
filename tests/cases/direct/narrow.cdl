* Made-up CDL cells for the awk rewrite tests
.SUBCKT nokit__narrow A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN1 Y A n1 VNB nfet_01v8 m=1 w=0.36 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28
MN2 n1 A n2 VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MN3 n2 A VGND VNB nfet_01v8 m=1 w=0.419 l=0.15 mult=1
MP1 Y A VPWR VPB pfet_01v8_hvt w=0.36 l=0.18
.ENDS nokit__narrow
.SUBCKT nokit__garbled A VGND VNB VPB VPWR Y
MN1 Y A VGND VNB nfet_01v8 m=1 w=0.6u l=0.15
.ENDS nokit__garbled
