* tia_open over three small leaves, as the schematic wires them
.subckt tia_bias en nbias pbias ready hold pd vdd vss
X0 ncore ncore vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X1 pbias ncore nres vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X2 nres vss vss sky130_fd_pr__res_high_po w=1 l=30.5
X3 ncore nbias vss sky130_fd_pr__res_high_po_0p35 l=17.18
X4 vdd pbias pbias vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.5
X5 nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X6 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X7 ncore net_1 vss sky130_fd_pr__res_high_po_0p35 l=5
X8 net_1 net_2 vss sky130_fd_pr__res_high_po_0p35 l=5
X9 net_2 nbias vss sky130_fd_pr__res_high_po_0p35 l=5
C0 ncore vss 1.5f
.ends tia_bias
.subckt tia_core inn inp fb cout nbias pbias vdd vss
X0 dio inp fbl vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X1 o1 inn fbr vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X2 fbl inp tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X3 fbr inn tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X4 vdd pbias cout vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X5 cout fb vss sky130_fd_pr__res_high_po_1p41 l=23.55
X6 fb cout sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
X7 cout cm1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
X8 cm1 fbl vss sky130_fd_pr__res_high_po_1p41 l=2
C0 o1 vss 4.1f
C1 cout fb 4.5f
.ends tia_core
.subckt tia_buffer in out nbias ready hold pd vdd vss
X0 out hold vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X1 vdd in source vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
.ends tia_buffer
.subckt tia_open fb inn out en vdd vss
xbias en nbias pbias ready hold pd vdd vss tia_bias
xcore inn vref fb cout nbias pbias vdd vss tia_core
xbuffer cout out nbias ready hold pd vdd vss tia_buffer
cw_nbias nbias vss 25f
.ends tia_open
