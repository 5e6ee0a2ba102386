Bias operating point and gate-line check
.include cells/tia_bias.spice

* supply with a dc value for op and a ramp for tran
vsupply vdd 0 dc {vdd} pwl(0 0 2u {vdd})

* block under test
xbias vdd nbias pbias ready hold pd vdd 0 tia_bias

* unit devices on the gate lines
emid mid 0 vdd 0 0.5
vunitn mid dunitn 0
xunitn dunitn nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunitp dunitp mid 0
xunitp dunitp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up node probe, a unit read by net since a drawn bias cell keeps no device names
vunits mid dunits 0
xunits dunits xbias.start 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(nbias) v(pbias) i(vsupply) i(vunitn) i(vunitp) i(vunits)

* operating point, which can land on the dead state
op
let op_ibias_ua = 1e6 * i(vunitn)
echo "op_ibias_ua = $&op_ibias_ua"

* settle from a supply ramp and read the end of the run
tran 10n 6u 0 10n
let last = length(v(nbias)) - 1
let ibias_ua = 1e6 * i(vunitn)[last]
let istart_ua = 1e6 * abs(i(vunits)[last])
let nbias_v = v(nbias)[last]
let pbias_v = v(pbias)[last]
let iunitn_ua = 1e6 * i(vunitn)[last]
let iunitp_ua = 1e6 * i(vunitp)[last]
let iblock_ua = -1e6 * i(vsupply)[last] - iunitp_ua

* fail when the bias is not up
if ibias_ua < 1
  echo "bias: bias current not up"
  quit 1
end
echo "ibias_ua = $&ibias_ua"
echo "istart_ua = $&istart_ua"
echo "nbias_v = $&nbias_v"
echo "pbias_v = $&pbias_v"
echo "iunitn_ua = $&iunitn_ua"
echo "iunitp_ua = $&iunitp_ua"
echo "iblock_ua = $&iblock_ua"
.endc
.end
