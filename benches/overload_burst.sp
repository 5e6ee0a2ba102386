* Recovery from a photocurrent burst
.include cells/tia.spice
.param iburst=1m tburst=100n cpd=200f
.param tstart=200n tedge=150p
.csparam tstop={tstart + tburst + 3u}

* Supply and device under test
vdd vdd 0 {vdd}
x1 in in out vdd vdd 0 tia_open
.include benches/bias_probe.inc

* Photodiode: the burst, 50 % to 50 % wide, sensed, beside its junction
vphoto in photo 0
ipd photo 0 pulse(0 {iburst} {tstart} {tedge} {tedge} {tburst - tedge} 1)
.include benches/photodiode_junction.inc
cpd in 0 {cpd}
cload out 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run the burst and the recovery
save v(out) v(in) i(vphoto) i(vprobe_bias)
tran 20p $&tstop 0 200p
let vout = v(out)
let vin = v(in)
let iphoto = i(vphoto)
wrdata burst.txt vout vin iphoto

* Keep the bias at the end of the run
let ibias = i(vprobe_bias)
wrdata bias.txt ibias
.endc
.end
