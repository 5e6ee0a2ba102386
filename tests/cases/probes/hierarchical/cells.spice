* The cells of bench dc
* tia_bias, extracted by Magic
.subckt tia_bias en nbias pbias ready hold pd vdd vss
X0 start pd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
X1 vdd pbias pbias vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.5
X2 pbias start vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 nres vss vss sky130_fd_pr__res_high_po w=1 l=30.5
X4 nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
C0 start vss 1.2f
C1 nbias vss 52.5f
.ends tia_bias
* tia_ref, extracted by Magic
.subckt tia_ref vref nbias pbias ready hold vdd vss
X0 vhead vhead vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X1 vraw pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
C0 vhead vss
+ 3.1f
.ends tia_ref
* tia_core, extracted by Magic
.subckt tia_core inn inp fb cout nbias pbias vdd vss
X0 o1 inn fbr vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X1 cout pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X2 cout fb vss sky130_fd_pr__res_high_po_1p41 l=23.55
C0 o1 vss 4.1f
.ends tia_core
