* TIA core amplifier

.subckt tia_core inn inp fb cout nbias pbias vdd vss

* input pair, split length
xinp_sat dio inp fbl vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ minimum length, 1/(gm+gmb) near 570 ohm at fbl
xinp_lin fbl inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=1.2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 8x the saturated half, g*r near 3.3 (77 % to o1)
xinn_sat o1 inn fbr vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches xinp_sat
xinn_lin fbr inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=1.2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches xinp_lin
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ 20 units, 200 uA

* mirror load
xload_dio dio dio vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA/um, minimum length keeps the mirror pole high
xload_out o1 dio vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xload_dio

* second stage
xdrive2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror density, so o1 rests at the dio level, and a small gm2 for the inner margin
xsink2 o2 nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ 6 units, 60 uA

* output stage
xdrive3 cout o2 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ about 5 mS at 500 uA, narrow to keep the o2 pole above the inner loop's crossover
xsource3 cout pbias vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=50 ad=58 as=60.32 pd=414.5 ps=431.1 $ 50 units, 500 uA, vdsat 0.14 V

* inner compensation loop
* Keep Rc2 near its minimum. The split node already adds about 570 ohm in series,
* and a few hundred ohm more lets the inner loop ring near 2 GHz.
xcc2 o2 cm2 sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 460 fF, 4.5x Cc1 so the outer loop crosses well inside the inner one
xrc2 cm2 fbr vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ 100 ohm, zero near 500 MHz with the split node's 570 ohm

* outer compensation loop
xcc1 cout cm1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, GBW near 1 GHz at tt
xrc1 cm1 fbl vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ 100 ohm, keeps the Cc1 branch capacitive through the outer loop's crossover

* feedback network
xrf cout fb vss sky130_fd_pr__res_high_po w=1.41 l=23.55 $ 5.7 kohm, 71.5 dBohm at the low corner with a 0.8 follower
xcf cout fb sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 $ 120 fF, damping at 300 fF and low caps

* wire load estimates
cw_tail tail vss 5f
cw_fbl fbl vss 3f
cw_fbr fbr vss 3f
cw_dio dio vss 4f
cw_o1 o1 vss 5f
cw_o2 o2 vss 5f
cw_cm1 cm1 vss 2f
cw_cm2 cm2 vss 2f
cw_cout cout vss 8f
cw_fb fb vss 5f

.ends tia_core
