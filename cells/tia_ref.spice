* Replica reference for the non-inverting input

.subckt tia_ref vref nbias pbias vdd vss

* replica of the buffer follower
xmsource vraw pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ 5 units, 50 uA, a tenth of the buffer current
xmreplica vraw vraw vhead vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one follower finger, a tenth of its width at the same density
xrhead vhead vss vss sky130_fd_pr__res_high_po w=1 l=12 $ I_u times R of the bias resistor type, tracks the sink's Vdsat; 12 squares lift vref so the stage-1 tail stays 50 mV out of triode at ss_cold

* noise filter
xrfilter vraw vref vss sky130_fd_pr__res_high_po w=0.35 l=270 $ about 250 kohm, corner near 300 kHz with the 2 pF below
xcfilter vref vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF

* wire load estimates
cw_vraw vraw vss 5f
cw_vhead vhead vss 2f

.ends tia_ref
