Replica reference level, buffer margin and noise
.include cells/tia_bias.spice
.include cells/tia_ref.spice
.include cells/tia_buffer.spice

vsupply vdd 0 dc {vdd} ac 1

* gate lines from ideal unit currents
inbias vdd nbias 10u
xnunit nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipbias pbias 0 10u
xpunit pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference with the buffer tied to it
* Read the reference current at its supply pin, as a drawn reference keeps no device names.
vsense vdd vddref dc 0
xref vref nbias pbias vdd 0 vddref 0 tia_ref
xbuffer vref out nbias vdd 0 0 vdd 0 tia_buffer
cload out 0 150f

* same pair on the bias cell
xbias vdd cnbias cpbias cready chold cpowerdown vdd 0 tia_bias
xcref cvref cnbias cpbias cready chold vdd 0 tia_ref
xcbuffer cvref cout cnbias cready chold cpowerdown vdd 0 tia_buffer
ccload cout 0 150f

* Probe the bias cell's nbias line with one unit, drain at half the supply
* A drawn bias cell or buffer keeps no device names, so margins are taken against the
* Vdsat of a unit on the same gate line.
emid mid 0 vdd 0 0.5
vcprobe mid cprobe 0
xcprobe cprobe cnbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* operating point
op
let vref = v(vref)
let out_v = v(out)
let sink_margin_mv = 1e3 * (v(out) - @m.xnunit.msky130_fd_pr__nfet_01v8[vdsat])
let iref_ua = 1e6 * i(vsense)
echo "vref = $&vref"
echo "out_v = $&out_v"
echo "sink_margin_mv = $&sink_margin_mv"
echo "iref_ua = $&iref_ua"

* bias cell copy, only when its loop is up
let cell_ibias_ua = 1e6 * i(vcprobe)
if cell_ibias_ua < 1
  echo "ref: bias cell not up"
  quit 1
end
let cell_vref = v(cvref)
let cell_out_v = v(cout)
let cell_sink_margin_mv = 1e3 * (v(cout) - @m.xcprobe.msky130_fd_pr__nfet_01v8[vdsat])
echo "cell_ibias_ua = $&cell_ibias_ua"
echo "cell_vref = $&cell_vref"
echo "cell_out_v = $&cell_out_v"
echo "cell_sink_margin_mv = $&cell_sink_margin_mv"

* vref noise over 1 to 200 MHz
noise v(vref) vsupply dec 20 1meg 200meg
setplot noise2
let vref_noise_uv = 1e6 * onoise_total
echo "vref_noise_uv = $&vref_noise_uv"
.endc
.end
