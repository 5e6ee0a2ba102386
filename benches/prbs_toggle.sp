* PRBS7 eye before and after en falls and rises during the pattern
.include cells/tia.spice
.param ipp=60u cpd=200f tfall=1u tlow=1u

* Supply, en driver and device under test
vdd vdd 0 {vdd}
ven endrive 0 pwl(0 {vdd} {tfall} {vdd} {tfall + 1n} 0 {tlow + tfall + 1n} 0 {tlow + tfall + 2n} {vdd})
ren endrive en 2k $ output resistance of the chip's driver
x1 in in out en vdd 0 tia_open
.include benches/bias_probe.inc

* Photodiode, 16 PRBS7 patterns back to back with 150 ps edges
.include benches/prbs7_long.inc
cpd in 0 {cpd}
cload out 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run the stream through power-down and wake-up
save v(out) v(en) i(vprobe_bias)
tran 20p 7.9u
let vout = v(out)
let ven = v(en)
let ibias = i(vprobe_bias)
wrdata toggle.txt vout ven ibias
wrdata bias.txt ibias
.endc
.end
