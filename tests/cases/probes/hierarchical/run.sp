* run at tt, 1.8 V, 27 C
.temp 27
.param vdd=1.8
.include cells.spice
.subckt tia_open fb inn out en vdd vss
xbias en nbias pbias ready hold pd vdd vss tia_bias
xref vref nbias pbias ready hold vdd vss tia_ref
xcore inn vref fb cout nbias pbias vdd vss tia_core
cw_nbias nbias vss 25f
.ends tia_open
.subckt tia in out en vdd vss
xopen in in out en vdd vss tia_open
.ends tia
vdd vdd 0 pwl(0 0 1u {vdd})
x1 in in out vdd vdd 0 tia_open
eprobe probe_mid 0 vdd 0 0.5
vprobe_bias probe_mid probe_bias 0
xprobe_bias probe_bias x1.nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe_start probe_mid probe_start 0
xprobe_start probe_start x1.xbias.start 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpd in 0 200f
cload out 0 150f
.control
set num_threads=1
save v(out) v(x1.xref.vhead) i(vdd) i(vprobe_bias)
tran 5n 16u
let vlevel = v(x1.xref.vhead)
echo "cout_v = $&v(x1.cout)"
wrdata dc.txt vlevel
.endc
.end
