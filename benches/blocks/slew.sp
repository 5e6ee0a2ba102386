* Slew and headroom budget of the core in the whole TIA
* The core's devices are read by their schematic names, so run this bench with --schematic.
.include cells/tia_bias.spice
.include cells/tia_ref.spice
.include cells/tia_buffer.spice
.include cells/tia_core.spice
.include cells/tia.spice

* Supply, dark photodiode and limiting-stage load
vdd vdd 0 {vdd}
x1 in in out vdd vdd 0 tia_open
cpd in 0 200f
cload out 0 150f

* Replicas of the stage-3 devices, drains driven at the dark cout level, to read their capacitance
xsource3_copy dsource pbias_copy vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=50 ad=58 as=60.32 pd=414.5 ps=431.08
xdrive3_copy ddrive o2_copy 0 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74
vdsource dsource 0 dc 0.97 ac 1
vddrive ddrive 0 dc 0.97 ac 1
vpbias_copy pbias_copy 0 0.7
vo2_copy o2_copy 0 0.7

.control
set num_threads=1
op

* Read stage currents and bias the replicas like the real devices
let itail = @m.x1.xcore.xtail.msky130_fd_pr__nfet_01v8[id]
let istage3 = @m.x1.xcore.xsource3.msky130_fd_pr__pfet_01v8[id]
let vdsat3 = abs(@m.x1.xcore.xsource3.msky130_fd_pr__pfet_01v8[vdsat])
let vdstail = v(x1.xcore.tail)
let vdsattail = @m.x1.xcore.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let pbias_dark = v(x1.pbias)
let o2_dark = v(x1.xcore.o2)
let cout_dark = v(x1.cout)
alter vpbias_copy dc = pbias_dark
alter vo2_copy dc = o2_dark
alter vdsource dc = cout_dark
alter vddrive dc = cout_dark

* Read the replicas' drain capacitance at 100 MHz
ac lin 1 100meg 100meg
let cdevices = abs(imag(i(vdsource)) + imag(i(vddrive))) / (2 * pi * 100meg)
setplot op1

* Add Cc1 and Cf as the kit gives them at this corner, the buffer gate and the wire load on cout
let cc1 = @c.x1.xcore.xcc1.c1[capacitance]
let cf = @c.x1.xcore.xcf.c1[capacitance]
let ccout = ac1.cdevices + cc1 + cf + 29f + 10f
let slew1 = itail / cc1 * 1e-9
let cc1_ff = cc1 * 1e15
let cf_ff = cf * 1e15
echo "cc1_ff = $&cc1_ff"
echo "cf_ff = $&cf_ff"
let slew3 = (istage3 - 60u) / ccout * 1e-9
let ceiling = {vdd} - vdsat3
let tail_ua = itail * 1e6
let stage3_ua = istage3 * 1e6
let ccout_ff = ccout * 1e15
let vdstail_mv = vdstail * 1e3
let vdsattail_mv = vdsattail * 1e3
echo "tail_ua = $&tail_ua"
echo "stage3_ua = $&stage3_ua"
echo "ccout_ff = $&ccout_ff"
echo "slew_stage1_v_per_ns = $&slew1"
echo "slew_stage3_v_per_ns = $&slew3"
echo "cout_dark_v = $&cout_dark"
echo "cout_ceiling_v = $&ceiling"
echo "tail_vds_mv = $&vdstail_mv"
echo "tail_vdsat_mv = $&vdsattail_mv"
echo "vref_v = $&v(x1.vref)"
echo "out_dark_v = $&v(out)"
.endc
.end
