* Transimpedance compression at 60 uA
.include cells/tia.spice
.param cpd=200f iamp=2u

* Supply and device under test
vdd vdd 0 {vdd}
x1 in in out vdd vdd 0 tia_open
.include benches/bias_probe.inc

* Photocurrent square with 150 ps edges
ipd in 0 pwl(0 0 100n 0 100.15n {iamp} 400n {iamp} 400.15n 0)
cpd in 0 {cpd}
cload out 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(vprobe_bias)

* Run the small square
tran 50p 700n
let vout = v(out)
wrdata small.txt vout

* Run the large square on the same sample
alterparam iamp=60u
reset
tran 50p 700n
let vout = v(out)
wrdata large.txt vout
let ibias = i(vprobe_bias)
wrdata bias.txt ibias
.endc
.end
