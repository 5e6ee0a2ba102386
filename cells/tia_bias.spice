* Beta-multiplier bias

.subckt tia_bias nbias pbias vdd vss

* core branches
xmref ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, so the filtered nbias meets the gate-line contract
xmk pbias ncore nres vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ K = 8 units, about 100 mV across R
xmpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, so pbias meets the gate-line contract
xmpmirror ncore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, equal branch currents
xr nres vss vss sky130_fd_pr__res_high_po w=1 l=30.5 $ sets I_u = 10 uA at tt with K = 8

* start-up
xmpullup start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, about 1 uA pull-up
xmsense start ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, overpowers the pull-up once the loop conducts
xmstart pbias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pbias down while nbias is dead

* nbias filter
* The reference device's noise reached the output through every NMOS source.
* pbias stays unfiltered, because the stage-3 source's Cgd then couples the
* output into a high-impedance gate line and lifts the loop gain near 3 MHz.
xrfn ncore nbias vss sky130_fd_pr__res_high_po w=0.35 l=108 $ 100 kohm
xcfn nbias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, corner near 1.6 MHz

* wire load estimates
cw_ncore ncore vss 2f
cw_nres nres vss 2f
cw_start start vss 2f

.ends tia_bias
