* Dark supply power and output level
.include cells/tia.spice
.param cpd=200f

* Supply ramp, then hold
vdd vdd 0 pwl(0 0 1u {vdd})
x1 in in out vdd vdd 0 tia_open
.include benches/bias_probe.inc

* Dark photodiode and limiting-stage load
cpd in 0 {cpd}
cload out 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Settle from power-up, dark
* The reference filter and the bias loop settle over several microseconds, so the
* run lasts 16 us and the figures come from its second half.
save v(out) v(x1.xref.vhead) i(vdd) i(vprobe_bias)
tran 5n 16u
let ivdd = i(vdd)
let vout = v(out)
* Compare with the replica's source, the level the output is designed for
let vlevel = v(x1.xref.vhead)
wrdata dc.txt ivdd vout vlevel
let ibias = i(vprobe_bias)
wrdata bias.txt ibias
.endc
.end
