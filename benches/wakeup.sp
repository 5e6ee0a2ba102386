* Wake-up from power-down
.include cells/tia.spice
.param cpd=200f tramp=1u thigh=0 tlow=4u tedge=1n idc=0 ipulse=10u

* Timing of en: high for thigh after the supply ramp (none when thigh is 0),
* low for tlow, then rising; a light pulse 6 us after it rises ends the run
.param vstart={thigh > 0 ? vdd : 0}
.param tfall={tramp + thigh + 10n}
.param trise={tlow + tfall + tedge}
.param tpulse={trise + tedge + 6u}
.csparam tstop={tpulse + 500n}

* Supply ramp and en driver
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ven endrive 0 pwl(0 0 {tramp} {vstart} {tfall} {vstart} {tfall + tedge} 0 {trise} 0 {trise + tedge} {vdd})
ren endrive en 2k $ output resistance of the chip's driver
x1 in in out en vdd 0 tia_open
.include benches/bias_probe.inc

* Twin with en tied high, which never powers down
x2 in_twin in_twin out_twin vdd vdd 0 tia_open

* Photodiodes with dc light, the closing 200 ns pulse and their junctions
* The junction keeps in from running far below vss while the held IP returns no
* photocurrent through Rf.
vlight light 0 pwl(0 0 {tpulse} 0 {tpulse + 150p} {ipulse} {tpulse + 200n} {ipulse} {tpulse + 200n + 150p} 0)
glight in 0 light 0 1
ipd in 0 {idc}
xjunction 0 in sky130_fd_pr__diode_pw2nd_05v5 area=4 pj=8
cpd in 0 {cpd}
glight_twin in_twin 0 light 0 1
ipd_twin in_twin 0 {idc}
xjunction_twin 0 in_twin sky130_fd_pr__diode_pw2nd_05v5 area=4 pj=8
cpd_twin in_twin 0 {cpd}

* Limiting-stage loads
cload out 0 150f
cload_twin out_twin 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Wake, settle and answer the pulse
* Gear integration, because trapezoidal ringing at the output's release reads as tens
* of millivolts of excursion. With Gear a 4 ns step reads within 1 mV of a 1 ns one.
save v(out) v(en) v(light) v(out_twin) i(vprobe_bias)
option method=gear
tran 1n $&tstop 0 4n
let vout = v(out)
let ven = v(en)
let light = v(light)
let vtwin = v(out_twin)
wrdata wakeup.txt vout ven light vtwin
let ibias = i(vprobe_bias)
wrdata bias.txt ibias
.endc
.end
