TIA core closed-loop testbench
.include cells/tia_core.spice

.param cpd=200f

* gate lines, one unit per line
.subckt gate_lines nbias pbias vdd vss
ibn vdd nbias 10u
xbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp pbias vss 10u
xbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends gate_lines

* supplies
vdd vdd 0 {vdd}
vdd_core vdd_core 0 {vdd}
vss vss 0 0

* reference in place of the replica
vref ref vss 1.0

* closed loop with the photodiode
* Every instance has its own gate lines. The large Cgd of the stage-3 source
* couples each core into its pbias, and shared lines would mix the AC sources.
xgc nbc pbc vdd vss gate_lines
xcore in ref in cout nbc pbc vdd_core vss tia_core
cpd in vss {cpd}
ipd in vss dc 0 ac 1 pulse(0 60u 20n 150p 150p 30n 100n)
cbuf cout vss 30f
cwire cout vss 10f

* loop broken between fb and inn, voltage injection
xgv nbv pbv vdd vss gate_lines
xloopv yv ref xv coutv nbv pbv vdd vss tia_core
cpdv xv vss {cpd}
cbufv coutv vss 30f
cwirev coutv vss 10f
vinjv yv xv dc 0 ac 1

* same break, current injection
xgi nbi pbi vdd vss gate_lines
xloopi yi ref xi couti nbi pbi vdd vss tia_core
cpdi xi vss {cpd}
cbufi couti vss 30f
cwirei couti vss 10f
vinji yi xi dc 0 ac 0
iinji 0 xi dc 0 ac 1

* open loop, inn held at its dc level by a large L and driven through a large C
xga nba pba vdd vss gate_lines
xopen ya ref xa couta nba pba vdd vss tia_core
cpda xa vss {cpd}
cbufa couta vss 30f
cwirea couta vss 10f
lbreak xa ya 1
cdrive ya yac 1
vdrive yac vss dc 0 ac 1

.control
set num_threads=1
save cout couta ya xv yv vinji#branch vdd_core#branch xcore.o1 xcore.o2 xcore.fbl xcore.fbr xcore.tail xcore.dio
let deg = 180/3.14159265
let failed = 0

* operating point
op
echo "dc_o1_v = $&v(xcore.o1)"
echo "dc_o2_v = $&v(xcore.o2)"
echo "dc_cout_v = $&v(cout)"
echo "dc_fbl_v = $&v(xcore.fbl)"
echo "dc_fbr_v = $&v(xcore.fbr)"
echo "dc_tail_v = $&v(xcore.tail)"
echo "dc_dio_v = $&v(xcore.dio)"
let icore = -i(vdd_core)*1e6
echo "supply_current_ua = $&icore"

* small signal at three photodiode values
* Change the capacitors with alter, because alterparam needs a reset that
* parses the PDK models again.
foreach cap 100f 200f 300f
  alter cpd = $cap
  alter cpdv = $cap
  alter cpdi = $cap
  alter cpda = $cap
  ac dec 50 1e5 2e10

  let zt = db(v(cout))
  let tv = -v(xv)/v(yv)
  let ti = 1/(-i(vinji)) - 1
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = cph(t)*deg
  let a = -v(couta)/v(ya)
  let adb = db(a)

  * mark each figure missing until its measure succeeds
  let zt_mid = -999
  let zt_peak = -999
  let bw = -999
  let fc = -999
  let ph_c = -999
  let fc1 = -999
  let ph_c1 = -999
  let a10 = -999
  let a0 = -999
  meas ac zt_mid find zt at=1e6
  meas ac zt_peak max zt from=1e6 to=2e10
  let zt_3db = zt_mid - 3
  meas ac bw when zt=zt_3db fall=last
  meas ac fc when tdb=0 fall=last
  meas ac ph_c find tph when tdb=0 fall=last
  meas ac fc1 when tdb=0 fall=1
  meas ac ph_c1 find tph when tdb=0 fall=1
  meas ac a10 find adb at=1e7
  meas ac a0 find adb at=1e5
  if zt_mid = -999 | zt_peak = -999 | bw = -999 | fc = -999 | ph_c = -999 | fc1 = -999 | ph_c1 = -999 | a10 = -999 | a0 = -999
    echo "core.sp: a small-signal figure was not found at cpd $cap"
    let failed = 1
  end

  * wrap both margins into (-180, 180]
  let ph0 = tph[0]
  let pm = 180 + ph_c - ph0
  while pm > 180
    let pm = pm - 360
  end
  while pm <= -180
    let pm = pm + 360
  end
  let pm1 = 180 + ph_c1 - ph0
  while pm1 > 180
    let pm1 = pm1 - 360
  end
  while pm1 <= -180
    let pm1 = pm1 + 360
  end
  let fc1_mhz = fc1/1e6
  let t0_db = tdb[0]
  let bw_mhz = bw/1e6
  let peak = zt_peak - zt_mid
  let fc_mhz = fc/1e6
  let gbw_mhz = 10*10^(a10/20)
  echo "zt_cout_dbohm_$cap = $&zt_mid"
  echo "bw_cout_mhz_$cap = $&bw_mhz"
  echo "peaking_cout_db_$cap = $&peak"
  echo "loop_t0_db_$cap = $&t0_db"
  * the first crossing is the main one, the last catches a late bump above 0 dB
  echo "loop_pm_deg_$cap = $&pm1"
  echo "loop_crossover_mhz_$cap = $&fc1_mhz"
  echo "loop_pm_last_deg_$cap = $&pm"
  echo "loop_crossover_last_mhz_$cap = $&fc_mhz"
  echo "open_loop_a0_db_$cap = $&a0"
  echo "open_loop_gbw_mhz_$cap = $&gbw_mhz"
end

* photocurrent step, 0 to 60 uA
alter cpd = 200f
alter cpdv = 200f
alter cpdi = 200f
alter cpda = 200f
* Short the open-loop break for the transient, because the 1 H and 1 F
* elements slow the time step by two orders of magnitude.
alter lbreak = 1e-12
alter cdrive = 1e-18
tran 10p 60n
let v_dark = -999
let v_light = -999
let v_max = -999
let v_lo = -999
let v_hi = -999
meas tran v_dark find v(cout) at=19.9n
meas tran v_light find v(cout) at=49.9n
meas tran v_max max v(cout) from=20n to=50n
meas tran v_lo min v(cout) from=40n to=50n
meas tran v_hi max v(cout) from=40n to=50n
if v_dark = -999 | v_light = -999 | v_max = -999 | v_lo = -999 | v_hi = -999
  echo "core.sp: a step figure was not found"
  let failed = 1
end
let swing_mv = (v_light - v_dark)*1e3
let overshoot_pct = 100*(v_max - v_light)/(v_light - v_dark)
let ripple_pct = 100*(v_hi - v_lo)/(v_light - v_dark)
echo "step_swing_mv = $&swing_mv"
echo "step_overshoot_pct = $&overshoot_pct"
echo "step_ripple_pct = $&ripple_pct"
echo "step_top_v = $&v_light"

if failed = 1
  echo "core.sp: incomplete, see the messages above"
end
.endc

.end
