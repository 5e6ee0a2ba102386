* The cells of bench dc
* tia_open, extracted by Magic
.subckt tia_open fb inn out en vdd vss
X0 xbias_start pd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
X1 vdd pbias pbias vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.5
X2 pbias xbias_start vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 xbias_nres vss vss sky130_fd_pr__res_high_po w=1 l=30.5
X4 nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X5 xref_vhead xref_vhead vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X6 xref_vraw pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X7 xcore_o1 inn xcore_fbr vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X8 cout pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X9 cout fb vss sky130_fd_pr__res_high_po_1p41 l=23.55
C0 xbias_start vss 1.2f
C1 nbias vss 77.5f
C2 xref_vhead vss 3.1f
C3 xcore_o1 vss 4.1f
.ends tia_open
