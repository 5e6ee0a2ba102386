* Bias start-up on a 10 us supply ramp, en tied high and en left open
.include cells/tia.spice
.param cpd=200f ipulse=10u

* Run to 5 us after the supply reaches 1.62 V, then answer a light pulse
.param tpulse={10u*1.62/vdd + 5u}
.csparam tstop={tpulse + 500n}

* Supply ramp and two devices under test
* x2's en is left open, so only its own pull-up raises it.
vdd vdd 0 pwl(0 0 10u {vdd})
x1 in in out vdd vdd 0 tia_open
x2 in_open in_open out_open en_open vdd 0 tia_open
.include benches/bias_probe.inc

* Twin on a supply that never ramps, en tied high
* x1 already ties en high on the ramp, so the twin that tells whether both ended up on
* must be one that never went through a start-up.
vdd_twin vdd_twin 0 {vdd}
x3 in_twin in_twin out_twin vdd_twin vdd_twin 0 tia_open

* Bias probes on x2, as on x1
vprobe_bias_open probe_mid probe_bias_open 0
xprobe_bias_open probe_bias_open x2.nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe_start_open probe_mid probe_start_open 0
xprobe_start_open probe_start_open x2.xbias.start 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Dark photodiodes with the closing 200 ns pulse
vlight light 0 pwl(0 0 {tpulse} 0 {tpulse + 150p} {ipulse} {tpulse + 200n} {ipulse} {tpulse + 200n + 150p} 0)
glight in 0 light 0 1
cpd in 0 {cpd}
glight_open in_open 0 light 0 1
cpd_open in_open 0 {cpd}
glight_twin in_twin 0 light 0 1
cpd_twin in_twin 0 {cpd}

* Limiting-stage loads
cload out 0 150f
cload_open out_open 0 150f
cload_twin out_twin 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Ramp the supply
save i(vprobe_bias) i(vprobe_start) i(vprobe_bias_open) i(vprobe_start_open) v(out) v(out_open) v(out_twin) v(light)
tran 2n $&tstop 0 2n
let ibias = i(vprobe_bias)
let istart = i(vprobe_start)
let ibias_open = i(vprobe_bias_open)
let istart_open = i(vprobe_start_open)
let vout = v(out)
let vout_open = v(out_open)
let vtwin = v(out_twin)
let light = v(light)
wrdata startup.txt ibias istart ibias_open istart_open vout vout_open vtwin light
wrdata bias.txt ibias
.endc
.end
