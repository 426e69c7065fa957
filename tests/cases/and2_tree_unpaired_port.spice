* AND2, pair tree with a port C that has no C_N
.subckt minrail_pfal_and2_1 A A_N B B_N VPC VPC_B VGND VNB VPB VPWR Y Y_N C
XMP_Y Y Y_N VPC VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMP_YN Y_N Y VPC VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMN_Y Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_YN Y_N Y VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMR_Y Y VPC_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMR_YN Y_N VPC_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMT_B1 VPC B m1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMT_M1Y m1 A Y VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMT_BN2 VPC B_N m2 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMT_M2YN m2 A Y_N VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMT_B3 VPC B m3 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMT_BN3 VPC B_N m3 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMT_M3YN m3 A_N Y_N VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMR_M1 m1 VPC_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMR_M2 m2 VPC_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMR_M3 m3 VPC_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMT_YAN Y A_N VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
