Bias start-up on a 10 us supply ramp
.include cells/tia_bias.spice

* supply ramp
vsupply vdd 0 pwl(0 0 10u {vdd})

* block under test
xbias vdd nbias pbias ready hold pd vdd 0 tia_bias

* gate-line loads of the full circuit
emid mid 0 vdd 0 0.5
xnload mid nbias 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=100 ad=29 as=29.58 pd=229 ps=233.58
xpload mid pbias vdd vdd sky130_fd_pr__pfet_01v8 w=440 l=0.5 nf=55 ad=64.96 as=64.96 pd=464.24 ps=464.24

* Bias probes on nets, readable on an extracted bias cell
* A unit of the nbias gate line carries the current that every NMOS source copies. A unit
* on the start-up node carries at least what the start-up device does, which is half a unit wide.
vprobe_bias mid probe_bias 0
xprobe_bias probe_bias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe_start mid probe_start 0
xprobe_start probe_start xbias.start 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(vdd) i(vprobe_bias) i(vprobe_start)
tran 5n 15u 0 5n

* reference time at 1.62 V
let vfinal = v(vdd)[length(v(vdd)) - 1]
let tref = 10u * 1.62 / vfinal
let tcheck = tref + 2u
echo "startup: supply passes 1.62 V at $&tref s"

* bias settling
let ibias = i(vprobe_bias)
let istart = i(vprobe_start)
let ifinal = ibias[length(ibias) - 1]
let error = abs(ibias / ifinal - 1)
let tsettle = -1
meas tran tsettle when error=0.1 cross=LAST
let tsettle_us = 1e6 * (tsettle - tref)
if tsettle_us < 0
  let tsettle_us = 0
end

* start-up share 2 us after 1.62 V
let ibias_check = -1
let istart_check = -1
meas tran ibias_check find ibias at=$&tcheck
meas tran istart_check find istart at=$&tcheck

* report figures only when found
if tsettle < 0 or ibias_check <= 0
  echo "startup: measurement failed"
  quit 1
end
let istart_pct = 100 * abs(istart_check) / ibias_check
let ifinal_ua = 1e6 * ifinal
let tsettle_ramp_us = 1e6 * tsettle
echo "ibias_ua = $&ifinal_ua"
echo "settled_at_us = $&tsettle_ramp_us"
echo "startup_us = $&tsettle_us"
echo "istart_pct = $&istart_pct"

* fail on a missed start-up limit
if istart_pct > 1 or tsettle_us > 2
  echo "startup: limit missed"
  quit 1
end
.endc
.end
