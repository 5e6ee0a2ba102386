* TIA core amplifier

.subckt tia_core inn inp fb cout nbias pbias vdd vss

* input pair, split length
xinp_sat dio inp fbl vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ wide, so Vgs stays low and the tail keeps its headroom
xinp_lin fbl inp tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ minimum length, so the GBW it sets moves with temperature as the non-dominant poles do; 75 fF on inn
xinn_sat o1 inn fbr vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ matches xinp_sat
xinn_lin fbr inn tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ matches xinp_lin
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=40 ad=11.6 as=11.89 pd=91.6 ps=93.89 $ 40 units, 400 uA for the pair's gm

* mirror load
xload_dio dio dio vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58 $ 10 uA/um, minimum length keeps the mirror pole high
xload_out o1 dio vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xload_dio

* second stage
xdrive2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ mirror density, so o1 rests at the dio level; 180 uA lifts the non-dominant pair
xsink2 o2 nbias vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=18 ad=5.22 as=5.51 pd=41.22 ps=43.51 $ 18 units, 180 uA

* output stage
xdrive3 cout o2 vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74 $ about 6 mS at 500 uA, keeps the o2 pole above the inner loop's crossover
xsource3 cout pbias vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=50 ad=58 as=60.32 pd=414.5 ps=431.08 $ 50 units, 500 uA, vdsat 0.14 V

* inner compensation loop
* Keep Rc2 small. The split node adds its own resistance in series, and more
* lets the inner loop ring near 2 GHz at the fast cold corners.
xcc2 o2 cm2 sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7 $ 385 fF, damps the Cc1 branch loop against the faster stage 2
xrc2 cm2 fbr vss sky130_fd_pr__res_high_po w=5.73 l=0.93 $ 125 ohm

* outer compensation loop
xcc1 cout cm1 sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5 $ 365 fF, GBW near 1.6 GHz at tt
xrc1 cm1 fbl vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm, keeps the Cc1 branch capacitive through the outer loop's crossover

* feedback network
xrf cout fb vss sky130_fd_pr__res_high_po w=1.41 l=23.55 $ 5.7 kohm, 71.5 dBohm at the low corner with a 0.84 follower
xcf fb cout sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ 94 fF, bandwidth over 250 MHz with passives high, peaking under 1.1 dB at 300 fF; top plate on fb, so the bottom plate's substrate capacitance stays off the input

.ends tia_core
