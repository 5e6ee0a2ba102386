* Supply ripple to the output
.include cells/tia.spice
.param cpd=200f

* Supply with its ripple source, and the device under test
vdd vdd_dc 0 {vdd}
vripple vdd vdd_dc dc 0 ac 1
x1 in in out vdd vdd 0 tia_open
.include benches/bias_probe.inc

* Dark photodiode and limiting-stage load
ipd in 0 dc 0 ac 0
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

* Sweep the ripple to the output
ac dec 40 100k 1g
let supply_re = real(v(out))
let supply_im = imag(v(out))
wrdata supply.txt supply_re supply_im

* Sweep the transimpedance with the ripple off
alter vripple acmag=0
alter ipd acmag=1
ac dec 40 100k 1g
let zt_re = real(v(out))
let zt_im = imag(v(out))
wrdata zt.txt zt_re zt_im
.endc
.end
