* Supply current and output level in power-down
.include cells/tia.spice
.param cpd=200f tfall=3u

* Run to 6 us after en falls
.csparam tstop={tfall + 6u}

* Supply ramp, then en falls once the bias is up
vdd vdd 0 pwl(0 0 1u {vdd})
ven endrive 0 pwl(0 0 1u {vdd} {tfall} {vdd} {tfall + 1n} 0)
ren endrive en 2k $ output resistance of the chip's driver
x1 in in out en vdd 0 tia_open
.include benches/bias_probe.inc

* Dark photodiode and limiting-stage load
cpd in 0 {cpd}
cload out 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Power down and hold
* Gear integration, because trapezoidal ringing on the supply current is larger than
* the leakage being measured.
save v(out) v(en) i(vdd) i(vprobe_bias)
option method=gear
tran 2n $&tstop 0 20n
let ivdd = i(vdd)
let vout = v(out)
let ven = v(en)
let ibias = i(vprobe_bias)
wrdata powerdown.txt ivdd vout ven ibias
.endc
.end
