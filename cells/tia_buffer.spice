* Source-follower output buffer

.subckt tia_buffer in out nbias ready hold pd vdd vss

xmfollow vdd in follower vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ 10 uA/um keeps Vgs and vref low, short for small gate load
xmsink follower nbias vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=50 ad=15.08 as=15.08 pd=119.08 ps=119.08 $ 50 units in two rows of 25 on one gate line, 500 uA slews 150 fF by 0.4 V in 0.12 ns

* output switch
* out is held at vss and kept apart from the follower until ready, so the limiting stage
* sees none of the loop, vref and sink currents settling during wake-up.
xmconnect out ready follower vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ about 110 ohm at ss_hot, keeps the buffer over 2.5 GHz into 150 fF
xmholdout out hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a defined low for the limiting stage

* power-down switch
* Holding in (the core output) keeps the follower off with no path from vdd and
* absorbs the stage-3 source's leakage.
xmholdin in pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, about 1 fF on the core output

.ends tia_buffer
