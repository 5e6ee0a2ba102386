* tia_open extracted flat from the same three leaves, devices renumbered
.subckt tia_open fb inn out en vdd vss
X0 xbuffer_source cout vdd vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X1 xcore_fbr inn xcore_tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X2 nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X3 xcore_dio vref xcore_fbl vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X4 vdd pbias pbias vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.5
X5 xbias_ncore nbias vss sky130_fd_pr__res_high_po_0p35 l=17.18
X6 cout fb vss sky130_fd_pr__res_high_po_1p41 l=23.55
X7 xcore_o1 inn xcore_fbr vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X8 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X9 xcore_fbl vref xcore_tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X10 xbias_nres vss vss sky130_fd_pr__res_high_po w=1 l=30.5
X11 fb cout sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
X12 out hold vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X13 pbias xbias_ncore xbias_nres vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X14 cout xcore_cm1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
X15 vdd pbias cout vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X16 xcore_cm1 xcore_fbl vss sky130_fd_pr__res_high_po_1p41 l=2
X17 xbias_ncore xbias_ncore vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X18 net_2 nbias vss sky130_fd_pr__res_high_po_0p35 l=5
X19 xbias_ncore net_1 vss sky130_fd_pr__res_high_po_0p35 l=5
X20 net_1 net_2 vss sky130_fd_pr__res_high_po_0p35 l=5
C0 xcore_o1 vss 4.1f
C1 cout fb 4.5f
C2 xbias_ncore vss 1.5f
C3 nbias vss 25f
C4 xcore_o1 xbias_ncore 0.1f
C5 net_2 xcore_o1 0.1f
C6 net_1 vss 0.2f
.ends tia_open
