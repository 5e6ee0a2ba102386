* Drawn macro bandwidth
.param cpd=200f

* Supply and the macro, enabled
vdd vdd 0 {vdd}
x1 in out vdd vdd 0 tia

* Probe the nbias gate line with one unit, outside the IP
eprobe probe_mid 0 vdd 0 0.5
vprobe_bias probe_mid probe_bias 0
xprobe_bias probe_bias x1.xopen.nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
