* small, extracted by Magic
.subckt small inn fb cout o1 vss
X0 cout o1 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4.2 as=1 ps=4.2 w=1 l=0.15
+ m=1
Cw0 inn fb 1.0e-15
Cw1 inn vss 2.0e-15
Cw2 cout fb 4.0f
Cw3 fb vss 0.5f
Cw4 o1 vss 3e-15
Cw5 cout o1 1.5e-15
.ends small
