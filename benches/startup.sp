* Bias start-up on a 10 us supply ramp, en tied high and en left open
.include cells/tia.spice
.param cpd=200f

* Run to 5 us after the supply reaches 1.62 V
.csparam tstop={10u*1.62/vdd + 5u}

* Supply ramp and two devices under test
* x2's en is left open, so only its own pull-up raises it.
vdd vdd 0 pwl(0 0 10u {vdd})
x1 in out vdd vdd 0 tia
x2 in_open out_open en_open vdd 0 tia
.include benches/bias_probe.inc

* Bias probes on x2, as on x1
vprobe_bias_open probe_mid probe_bias_open 0
xprobe_bias_open probe_bias_open x2.xopen.nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe_start_open probe_mid probe_start_open 0
xprobe_start_open probe_start_open x2.xopen.xbias.start 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Dark photodiodes and limiting-stage loads
cpd in 0 {cpd}
cload out 0 150f
cpd_open in_open 0 {cpd}
cload_open out_open 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Ramp the supply
save i(vprobe_bias) i(vprobe_start) i(vprobe_bias_open) i(vprobe_start_open)
tran 2n $&tstop 0 2n
let ibias = i(vprobe_bias)
let istart = i(vprobe_start)
let ibias_open = i(vprobe_bias_open)
let istart_open = i(vprobe_start_open)
wrdata startup.txt ibias istart ibias_open istart_open
wrdata bias.txt ibias
.endc
.end
