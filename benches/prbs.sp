* PRBS7 eye at 250 Mb/s
.include cells/tia.spice
.param ipp=20u cpd=200f

* Supply and device under test
vdd vdd 0 {vdd}
x1 in in out vdd vdd 0 tia_open
.include benches/bias_probe.inc

* Photodiode, PRBS7 photocurrent with 150 ps edges
.include benches/prbs7.inc
cpd in 0 {cpd}
cload out 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run the pattern
save v(out) i(vprobe_bias)
tran 20p 740n
let vout = v(out)
wrdata prbs.txt vout

* Keep the bias at the end of the run
let ibias = i(vprobe_bias)
wrdata bias.txt ibias
.endc
.end
