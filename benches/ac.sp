* Closed-loop transimpedance
.include cells/tia.spice
.param cpd=200f

* Supply and device under test
vdd vdd 0 {vdd}
x1 in in out vdd vdd 0 tia_open
.include benches/bias_probe.inc

* Photodiode and limiting-stage load
ipd in 0 dc 0 ac 1
cpd in 0 {cpd}
cload out 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Check the bias
op
let ibias = i(vprobe_bias)
wrdata bias.txt ibias

* Sweep the transimpedance
ac dec 40 100k 10g
let zt_re = real(v(out))
let zt_im = imag(v(out))
wrdata ac.txt zt_re zt_im
.endc
.end
