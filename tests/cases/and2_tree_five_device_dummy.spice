* AND2, five-device tree with an off dummy from VPC to Y (14 devices)
.subckt minrail_pfal_and2_1 A A_N B B_N VPC VPC_B VGND VNB VPB VPWR Y Y_N
XMP_Y Y Y_N VPC VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMP_YN Y_N Y VPC VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMN_Y Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_YN Y_N Y VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMR_Y Y VPC_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMR_YN Y_N VPC_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMT_B VPC B m1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMT_M1Y m1 A Y VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMT_BN VPC B_N m2 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMT_M2YN m2 A Y_N VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMT_AN VPC A_N Y_N VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMR_M1 m1 VPC_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMR_M2 m2 VPC_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMD_Y VPC VGND Y VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
