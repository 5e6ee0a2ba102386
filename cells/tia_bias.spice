* Beta-multiplier bias

.subckt tia_bias en nbias pbias ready hold pd vdd vss

* core branches
xmref ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, so the filtered nbias meets the gate-line contract
xmk pbias ncore nres vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=3.48 pd=18.32 ps=27.48 $ K = 8 units, about 100 mV across R; four fingers each side of xmref
xmpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=1.16 pd=16.58 ps=8.29 $ one unit, so pbias meets the gate-line contract
xmpmirror ncore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=1.16 pd=16.58 ps=8.29 $ one unit, equal branch currents
xr nres vss vss sky130_fd_pr__res_high_po w=1 l=30.5 $ sets I_u = 10 uA at tt with K = 8

* start-up, off while pd is high
xmpullup start pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 1 uA pull-up
xmsense start ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, overpowers the pull-up once the loop conducts
xmstart pbias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pbias down while nbias is dead
xmhold start pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps leakage from lifting start at ff_hot

* nbias filter
* The reference device's noise reached the output through every NMOS source.
* pbias stays unfiltered, because the stage-3 source's Cgd then couples the
* output into a high-impedance gate line and lifts the loop gain near 3 MHz.
* Drawn as six straight segments across the MIM's width. At 17.18 um each, the five
* extra heads leave the total at the one-piece value of l=108 (108.3 against 108.4 kohm at tt).
xrfn1 ncore fn1 vss sky130_fd_pr__res_high_po w=0.35 l=17.18 $ 100 kohm in six segments
xrfn2 fn1 fn2 vss sky130_fd_pr__res_high_po w=0.35 l=17.18 $ same
xrfn3 fn2 fn3 vss sky130_fd_pr__res_high_po w=0.35 l=17.18 $ same
xrfn4 fn3 fn4 vss sky130_fd_pr__res_high_po w=0.35 l=17.18 $ same
xrfn5 fn4 fn5 vss sky130_fd_pr__res_high_po w=0.35 l=17.18 $ same
xrfn6 fn5 nbias vss sky130_fd_pr__res_high_po w=0.35 l=17.18 $ same
xcfn nbias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, corner near 1.6 MHz

* enable
* The pull-up keeps an open en high, so the IP starts on a supply ramp by itself.
* The kit's PMOS stops at l=20, so three in series make the 60 um channel.
xmenpull1 en vss enpull1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.18 uA into an en driven low at tt
xmenpull2 enpull1 vss enpull2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xmenpull3 enpull2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xmpdp pd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, twice the NMOS width for a mid-rail threshold
xmpdn pd en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmactp active pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores en for the pbias clamp, so both clamps switch on one edge
xmactn active pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* power-down clamps
xmclampp pbias active vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds pbias at vdd, so every PMOS source is off
xmclampc ncore pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the loop in its dead state
xmclampn nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so its leakage through the 100 kohm filter moves nbias under 1 mV at ff_hot

* wake-up detector
* ready waits for the filtered nbias, which lags pbias and ncore by its filter. It never
* comes from start, which xmhold keeps at vss all through power-down.
xmdetp sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ four pbias units
xmdetn sense nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ five nbias units, so sense falls once nbias carries 80 % of the core current
xmdetpull sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.5 uA, keeps sense high while both gate lines are dead
* Reset sense while pd is high, so en low for 20 ns or more clears ready until nbias is up again.
xmdetreset sense active vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, pulls up harder than the five nbias units can sink

* Schmitt trigger on sense
xmschp1 schp sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xmschp2 up sense schp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xmschn2 up sense schn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmschn1 schn sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmschpf schp up vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, lowers the falling threshold
xmschnf schn up vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, raises the rising threshold

* ready only while en is high
xmnandp1 wait up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xmnandp2 wait active vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xmnandn1 wait up nandmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the minimum, in series
xmnandn2 nandmid active vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same
xmreadyp ready wait vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives about 90 fF of line and gates
xmreadyn ready wait vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmholdp hold ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xmholdn hold ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends tia_bias
