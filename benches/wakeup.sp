* Wake-up from power-down
.include cells/tia.spice
.param cpd=200f tramp=1u thigh=0 tlow=4u tedge=1n

* Timing of en: high for thigh after the supply ramp (none when thigh is 0),
* low for tlow, then rising; the run ends 10 us after it rises
.param vstart={thigh > 0 ? vdd : 0}
.param tfall={tramp + thigh + 10n}
.param trise={tlow + tfall + tedge}
.csparam tstop={trise + tedge + 10u}

* Supply ramp and en driver
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ven endrive 0 pwl(0 0 {tramp} {vstart} {tfall} {vstart} {tfall + tedge} 0 {trise} 0 {trise + tedge} {vdd})
ren endrive en 2k $ output resistance of the chip's driver
x1 in out en vdd 0 tia
.include benches/bias_probe.inc

* Dark photodiode and limiting-stage load
cpd in 0 {cpd}
cload out 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Wake and settle
save v(out) v(en) i(vprobe_bias)
tran 1n $&tstop 0 10n
let vout = v(out)
let ven = v(en)
wrdata wakeup.txt vout ven
let ibias = i(vprobe_bias)
wrdata bias.txt ibias
.endc
.end
