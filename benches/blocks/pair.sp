Stage-1 pair: composite transconductance and tail headroom
.include cells/tia_bias.spice
.include cells/tia_ref.spice

* Pair sizes of tia_core, swept with --at (um, tail in gate-line units)
.param units=40 ltri=0.15 wlin=48 nflin=8 wsat=60 nfsat=6 wload=20

* Supply, gate lines and reference
vdd vdd 0 {vdd}
xbias vdd nbias pbias ready hold pd vdd 0 tia_bias
xref vref nbias pbias ready hold vdd 0 tia_ref

* Inputs at vref, driven differentially
einp inp_dc 0 vref 0 1
vacp inp inp_dc dc 0 ac 0.5 180
einn inn_dc 0 vref 0 1
vacn inn inn_dc dc 0 ac 0.5

* Split-length pair, tail and mirror load
* Diffusion areas follow the drawn rows: 0.29 um columns, shared between fingers.
xinp_sat dio inp fbl 0 sky130_fd_pr__nfet_01v8 w={wsat} l=0.15 nf={nfsat} ad={0.29*wsat/2} as={0.29*wsat/2} pd={wsat+0.58*nfsat} ps={wsat+0.58*nfsat}
xinp_lin fbl inp tail 0 sky130_fd_pr__nfet_01v8 w={wlin} l={ltri} nf={nflin} ad={0.29*wlin/2} as={0.29*wlin/2} pd={wlin+0.58*nflin} ps={wlin+0.58*nflin}
xinn_sat o1 inn fbr 0 sky130_fd_pr__nfet_01v8 w={wsat} l=0.15 nf={nfsat} ad={0.29*wsat/2} as={0.29*wsat/2} pd={wsat+0.58*nfsat} ps={wsat+0.58*nfsat}
xinn_lin fbr inn tail 0 sky130_fd_pr__nfet_01v8 w={wlin} l={ltri} nf={nflin} ad={0.29*wlin/2} as={0.29*wlin/2} pd={wlin+0.58*nflin} ps={wlin+0.58*nflin}
xtail tail nbias 0 0 sky130_fd_pr__nfet_01v8 w={2*units} l=0.5 nf={units} ad={0.29*units} as={0.29*units} pd={2*units+0.58*units} ps={2*units+0.58*units}
xload_dio dio dio vdd vdd sky130_fd_pr__pfet_01v8 w={wload} l=0.15 nf=2 ad={0.145*wload} as={0.145*wload} pd={wload+1.16} ps={wload+1.16}
xload_out o1 dio vdd vdd sky130_fd_pr__pfet_01v8 w={wload} l=0.15 nf=2 ad={0.145*wload} as={0.145*wload} pd={wload+1.16} ps={wload+1.16}

* Hold o1 at the diode's level, as stage 2 at the mirror's density does, and read its current
eo1 o1_dc 0 dio 0 1
vo1 o1_dc o1 dc 0

* Current into the output-side split node, off until the fraction run
iinj 0 fbr dc 0 ac 0

.control
set num_threads=1

* Operating point
op
let itail_ua = 1e6 * @m.xtail.msky130_fd_pr__nfet_01v8[id]
if itail_ua < 10
  echo "pair: tail not up"
  quit 1
end
let vref_v = v(vref)
let vgs_mv = 1e3 * (v(inn) - v(tail))
let tail_vds_mv = 1e3 * v(tail)
let tail_vdsat_mv = 1e3 * @m.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin_mv = tail_vds_mv - tail_vdsat_mv
let gm_sat_ms = 1e3 * @m.xinn_sat.msky130_fd_pr__nfet_01v8[gm]
let gm_lin_ms = 1e3 * @m.xinn_lin.msky130_fd_pr__nfet_01v8[gm]
let g_lin_ms = 1e3 * @m.xinn_lin.msky130_fd_pr__nfet_01v8[gds]
let lin_vds_mv = 1e3 * (v(fbr) - v(tail))
let lin_vdsat_mv = 1e3 * @m.xinn_lin.msky130_fd_pr__nfet_01v8[vdsat]
let gm_over_id = gm_sat_ms / (itail_ua / 2) * 1e3
let gr = gm_sat_ms / g_lin_ms
let lin_sum_ms = gm_lin_ms + g_lin_ms
let o1_v = v(o1)
echo "itail_ua = $&itail_ua"
echo "vref_v = $&vref_v"
echo "vgs_mv = $&vgs_mv"
echo "tail_vds_mv = $&tail_vds_mv"
echo "tail_vdsat_mv = $&tail_vdsat_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "gm_sat_ms = $&gm_sat_ms"
echo "gm_lin_ms = $&gm_lin_ms"
echo "g_lin_ms = $&g_lin_ms"
echo "lin_sum_ms = $&lin_sum_ms"
echo "lin_vds_mv = $&lin_vds_mv"
echo "lin_vdsat_mv = $&lin_vdsat_mv"
echo "gm_over_id = $&gm_over_id"
echo "gr = $&gr"
echo "o1_v = $&o1_v"

* Composite transconductance of one device, differential drive into the held o1
ac lin 1 1meg 1meg
let gm1_ms = 1e3 * abs(i(vo1))
echo "gm1_ms = $&gm1_ms"

* Input capacitance on inn at 100 MHz, inn driven alone
alter @vacp[acmag] = 0
alter @vacn[acmag] = 1
ac lin 1 100meg 100meg
let cin_ff = 1e15 * imag(-i(vacn)) / (2 * pi * 100meg)
echo "cin_ff = $&cin_ff"

* Share of a current at fbr that reaches o1
alter @vacn[acmag] = 0
alter @iinj[acmag] = 1
ac lin 1 1meg 1meg
let fraction = abs(i(vo1))
echo "fraction = $&fraction"
.endc
.end
