v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=A dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=A_N dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=B dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=B_N dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=VPC dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=VPC_B dir=in}
B 5 -42.5 97.5 -37.5 102.5 {name=VGND dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=VNB dir=inout}
B 5 37.5 -102.5 42.5 -97.5 {name=VPB dir=inout}
B 5 -42.5 -102.5 -37.5 -97.5 {name=VPWR dir=inout}
B 5 117.5 -52.5 122.5 -47.5 {name=Y dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=Y_N dir=out}
L 4 -120 -50 -100 -50 {}
T {A} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
T {A_N} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
T {B} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {B_N} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {VPC} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {VPC_B} -95 44 0 0 0.2 0.2 {}
L 4 -40 80 -40 100 {}
T {VGND} -40 64 0 0 0.2 0.2 {hcenter=true}
L 4 40 80 40 100 {}
T {VNB} 40 64 0 0 0.2 0.2 {hcenter=true}
L 4 40 -100 40 -80 {}
T {VPB} 40 -76 0 0 0.2 0.2 {hcenter=true}
L 4 -40 -100 -40 -80 {}
T {VPWR} -40 -76 0 0 0.2 0.2 {hcenter=true}
L 4 100 -50 120 -50 {}
T {Y} 95 -56 0 1 0.2 0.2 {}
L 4 100 -30 120 -30 {}
T {Y_N} 95 -36 0 1 0.2 0.2 {}
T {@symname} 0 106 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -122 0 0 0.2 0.2 {hcenter=true}
