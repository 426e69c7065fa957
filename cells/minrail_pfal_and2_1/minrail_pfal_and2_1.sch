v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 -360 520 -360 {lab=VPB}
N 380 -360 360 -360 {lab=Y_N}
N 420 -390 420 -410 {lab=VPC}
N 840 -360 740 -360 {lab=VPB}
N 880 -360 900 -360 {lab=Y}
N 840 -390 840 -410 {lab=VPC}
N 420 -220 520 -220 {lab=VNB}
N 380 -220 360 -220 {lab=Y_N}
N 420 -190 420 -170 {lab=VGND}
N 840 -220 740 -220 {lab=VNB}
N 880 -220 900 -220 {lab=Y}
N 840 -190 840 -170 {lab=VGND}
N 420 -330 420 -290 {lab=Y}
N 420 -290 420 -250 {lab=Y}
N 420 -290 480 -290 {lab=Y}
N 840 -330 840 -290 {lab=Y_N}
N 840 -290 840 -250 {lab=Y_N}
N 840 -290 780 -290 {lab=Y_N}
N 120 0 220 0 {lab=VNB}
N 80 0 60 0 {lab=B}
N 120 -30 120 -50 {lab=VPC}
N 120 140 220 140 {lab=VNB}
N 80 140 60 140 {lab=A}
N 120 170 120 190 {lab=Y}
N 120 30 120 70 {lab=m1}
N 120 70 120 110 {lab=m1}
N 120 70 160 70 {lab=m1}
N 400 0 500 0 {lab=VNB}
N 360 0 340 0 {lab=B_N}
N 400 -30 400 -50 {lab=VPC}
N 400 140 500 140 {lab=VNB}
N 360 140 340 140 {lab=A}
N 400 170 400 190 {lab=Y_N}
N 400 30 400 70 {lab=m2}
N 400 70 400 110 {lab=m2}
N 400 70 440 70 {lab=m2}
N 680 0 780 0 {lab=VNB}
N 640 0 620 0 {lab=B}
N 680 -30 680 -50 {lab=VPC}
N 920 0 1020 0 {lab=VNB}
N 880 0 860 0 {lab=B_N}
N 920 -30 920 -50 {lab=VPC}
N 680 30 680 60 {lab=m3}
N 920 30 920 60 {lab=m3}
N 680 60 800 60 {lab=m3}
N 800 60 920 60 {lab=m3}
N 800 60 800 80 {lab=m3}
N 800 80 800 110 {lab=m3}
N 800 140 900 140 {lab=VNB}
N 760 140 740 140 {lab=A_N}
N 800 170 800 190 {lab=Y_N}
N 800 80 840 80 {lab=m3}
N 1160 140 1260 140 {lab=VNB}
N 1120 140 1100 140 {lab=A_N}
N 1160 110 1160 90 {lab=Y}
N 1160 170 1160 190 {lab=VGND}
N 120 400 220 400 {lab=VNB}
N 80 400 60 400 {lab=VPC_B}
N 120 370 120 350 {lab=Y}
N 120 430 120 450 {lab=VGND}
N 360 400 460 400 {lab=VNB}
N 320 400 300 400 {lab=VPC_B}
N 360 370 360 350 {lab=m1}
N 360 430 360 450 {lab=VGND}
N 600 400 700 400 {lab=VNB}
N 560 400 540 400 {lab=VPC_B}
N 600 370 600 350 {lab=m2}
N 600 430 600 450 {lab=VGND}
N 840 400 940 400 {lab=VNB}
N 800 400 780 400 {lab=VPC_B}
N 840 370 840 350 {lab=m3}
N 840 430 840 450 {lab=VGND}
N 1080 400 1180 400 {lab=VNB}
N 1040 400 1020 400 {lab=VPC_B}
N 1080 370 1080 350 {lab=Y_N}
N 1080 430 1080 450 {lab=VGND}
T {LATCH} 340 -480 0 0 0.4 0.4 {}
T {TREES} 40 -90 0 0 0.4 0.4 {}
T {RESETS} 40 310 0 0 0.4 0.4 {}
C {ipin.sym} -200 -480 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -450 0 0 {name=p2 lab=A_N}
C {ipin.sym} -200 -420 0 0 {name=p3 lab=B}
C {ipin.sym} -200 -390 0 0 {name=p4 lab=B_N}
C {ipin.sym} -200 -360 0 0 {name=p5 lab=VPC}
C {ipin.sym} -200 -330 0 0 {name=p6 lab=VPC_B}
C {iopin.sym} -200 -300 0 0 {name=p7 lab=VGND}
C {iopin.sym} -200 -270 0 0 {name=p8 lab=VNB}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=VPB}
C {iopin.sym} -200 -210 0 0 {name=p10 lab=VPWR}
C {opin.sym} -200 -180 0 0 {name=p11 lab=Y}
C {opin.sym} -200 -150 0 0 {name=p12 lab=Y_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -360 0 0 {name=MP_Y
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 860 -360 0 1 {name=MP_YN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}

C {sky130_fd_pr/nfet_01v8.sym} 400 -220 0 0 {name=MN_Y
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}

C {sky130_fd_pr/nfet_01v8.sym} 860 -220 0 1 {name=MN_YN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}

C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MT_B
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=MT_M1Y
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 380 0 0 0 {name=MT_BN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 380 140 0 0 {name=MT_M2YN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MT_M3B
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MT_M3BN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 780 140 0 0 {name=MT_M3YN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1140 140 0 0 {name=MT_YGND
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MR_Y
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 340 400 0 0 {name=MR_M1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 580 400 0 0 {name=MR_M2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 820 400 0 0 {name=MR_M3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1060 400 0 0 {name=MR_YN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -360 0 1 {name=l1 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 360 -360 0 0 {name=l2 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 420 -410 0 1 {name=l3 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 740 -360 0 0 {name=l4 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 900 -360 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 840 -410 0 0 {name=l6 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 520 -220 0 1 {name=l7 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 360 -220 0 0 {name=l8 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 420 -170 0 1 {name=l9 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 740 -220 0 0 {name=l10 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 900 -220 0 1 {name=l11 sig_type=std_logic lab=Y}
C {lab_pin.sym} 840 -170 0 0 {name=l12 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 480 -290 0 1 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 780 -290 0 0 {name=l14 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 220 0 0 1 {name=l15 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 60 0 0 0 {name=l16 sig_type=std_logic lab=B}
C {lab_pin.sym} 120 -50 0 1 {name=l17 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 220 140 0 1 {name=l18 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 60 140 0 0 {name=l19 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 190 0 1 {name=l20 sig_type=std_logic lab=Y}
C {lab_pin.sym} 160 70 0 1 {name=l21 sig_type=std_logic lab=m1}
C {lab_pin.sym} 500 0 0 1 {name=l22 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 340 0 0 0 {name=l23 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 400 -50 0 1 {name=l24 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 500 140 0 1 {name=l25 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 340 140 0 0 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 400 190 0 1 {name=l27 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 440 70 0 1 {name=l28 sig_type=std_logic lab=m2}
C {lab_pin.sym} 780 0 0 1 {name=l29 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 620 0 0 0 {name=l30 sig_type=std_logic lab=B}
C {lab_pin.sym} 680 -50 0 1 {name=l31 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 1020 0 0 1 {name=l32 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 860 0 0 0 {name=l33 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 920 -50 0 1 {name=l34 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 900 140 0 1 {name=l35 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 740 140 0 0 {name=l36 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 800 190 0 1 {name=l37 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 840 80 0 1 {name=l38 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1260 140 0 1 {name=l39 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1100 140 0 0 {name=l40 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 1160 90 0 1 {name=l41 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1160 190 0 1 {name=l42 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 220 400 0 1 {name=l43 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 60 400 0 0 {name=l44 sig_type=std_logic lab=VPC_B}
C {lab_pin.sym} 120 350 0 1 {name=l45 sig_type=std_logic lab=Y}
C {lab_pin.sym} 120 450 0 1 {name=l46 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 460 400 0 1 {name=l47 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 300 400 0 0 {name=l48 sig_type=std_logic lab=VPC_B}
C {lab_pin.sym} 360 350 0 1 {name=l49 sig_type=std_logic lab=m1}
C {lab_pin.sym} 360 450 0 1 {name=l50 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 700 400 0 1 {name=l51 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 540 400 0 0 {name=l52 sig_type=std_logic lab=VPC_B}
C {lab_pin.sym} 600 350 0 1 {name=l53 sig_type=std_logic lab=m2}
C {lab_pin.sym} 600 450 0 1 {name=l54 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 940 400 0 1 {name=l55 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 780 400 0 0 {name=l56 sig_type=std_logic lab=VPC_B}
C {lab_pin.sym} 840 350 0 1 {name=l57 sig_type=std_logic lab=m3}
C {lab_pin.sym} 840 450 0 1 {name=l58 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1180 400 0 1 {name=l59 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1020 400 0 0 {name=l60 sig_type=std_logic lab=VPC_B}
C {lab_pin.sym} 1080 350 0 1 {name=l61 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 1080 450 0 1 {name=l62 sig_type=std_logic lab=VGND}
