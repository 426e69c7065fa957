.subckt minrail_pfal_case_1 A A_N VPC VPC_B VGND VNB VPB VPWR Y Y_N
ca A VGND 1.000f
can A_N VGND 1.053f
ry Y VGND 1k
ryn Y_N VGND 1k
.ends
