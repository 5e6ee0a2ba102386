Output buffer gain, bandwidth and sink margin
.include cells/tia_buffer.spice

vsupply vdd 0 {vdd}

* nbias from an ideal unit current
ibias vdd nbias 10u
xunit nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input from the core output level
vin in 0 dc 1.0 ac 1 pulse(1.6 1.0 2n 20p 20p 3n 10n)

* block under test into the limiting stage
* Read the follower current at its drain pin and the sink's Vdsat from the unit, as a
* drawn buffer keeps no device names.
vsense vdd vddbuf dc 0
xbuffer in out nbias vdd 0 0 vddbuf 0 tia_buffer
cload out 0 150f

.control
set num_threads=1
save v(out) v(in) i(vin) i(vsense) @m.xunit.msky130_fd_pr__nfet_01v8[vdsat]

* operating point at in = 1.0 V
op
let out_v = v(out)
let sink_margin_mv = 1e3 * (v(out) - @m.xunit.msky130_fd_pr__nfet_01v8[vdsat])
let sink_ua = 1e6 * i(vsense)
let follower_vgs = v(in) - v(out)
echo "out_v = $&out_v"
echo "sink_margin_mv = $&sink_margin_mv"
echo "sink_ua = $&sink_ua"
echo "follower_vgs = $&follower_vgs"

* small-signal gain and bandwidth
ac dec 20 1meg 100g
let mag = abs(v(out))
let gain = mag[0]
let g3db = gain / sqrt(2)
let bw_hz = -1
meas ac bw_hz when mag=$&g3db fall=1
if gain <= 0 or bw_hz <= 0
  echo "buffer: ac figures not found"
  quit 1
end
let bw_ghz = bw_hz / 1e9
let cin = -imag(i(vin)) / (2 * pi * frequency)
let cin_ff = 1e15 * cin[20]
echo "gain = $&gain"
echo "bw_ghz = $&bw_ghz"
echo "cin_ff = $&cin_ff"

* sink discharge of 150 fF after a falling input edge
tran 2p 6n
let vstart = v(out)[0]
let vtarget = vstart - 0.4
let tfall = -1
meas tran tfall when v(out)=$&vtarget fall=1
if tfall <= 0
  echo "buffer: discharge edge not found"
  quit 1
end
let fall_ns = (tfall - 2n) * 1e9
echo "fall_ns = $&fall_ns"
.endc
.end
