* Replica reference for the non-inverting input

.subckt tia_ref vref nbias pbias ready hold vdd vss

* replica of the buffer follower
xmsource vraw pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ 5 units, 50 uA, a tenth of the buffer current
xmreplica vraw vraw vhead vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one follower finger, a tenth of its width at the same density
xrhead vhead vss vss sky130_fd_pr__res_high_po w=1 l=12 $ I_u times R of the bias resistor type, tracks the sink's Vdsat; 12 squares lift vref so the stage-1 tail stays 50 mV out of triode at ss_cold

* noise filter
xrfilter1 vraw vf1 vss sky130_fd_pr__res_high_po w=0.35 l=26.1 $ 270 kohm at tt, corner near 300 kHz with the 2 pF below; ten straight segments, 0.9 um shorter each for the extra heads
xrfilter2 vf1 vf2 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrfilter3 vf2 vf3 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrfilter4 vf3 vf4 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrfilter5 vf4 vf5 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrfilter6 vf5 vf6 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrfilter7 vf6 vf7 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrfilter8 vf7 vf8 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrfilter9 vf8 vf9 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrfilter10 vf9 vref vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xcfilter vref vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF

* filter bypass until ready
* The bypass's well sits on vraw. With the well on vdd, body effect leaves it five times
* weaker at ss_cold with 1 V on its terminals, too weak to charge the 2 pF before ready.
xmbypass vref ready vraw vraw sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ 4 kohm and 26 uA at ss_cold with 1 V on it, so vref settles well before ready
xmdummy vref hold vref vraw sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=2.175 as=0 pd=16.74 ps=0 $ half the bypass, takes back the charge it releases onto vref as it opens

.ends tia_ref
