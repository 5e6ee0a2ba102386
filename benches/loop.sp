* Loop gain by Tian's method, broken between fb and inn
.include cells/tia_bias.spice
.include cells/tia_ref.spice
.include cells/tia_buffer.spice
.include cells/tia.spice
.param cpd=200f vtest=1 itest=0 istep=2u

* Supply and open loop
vdd vdd 0 {vdd}
x1 fb inn out vdd vdd 0 tia_open

* Bias probe: a unit of the nbias gate line, outside the IP
eprobe probe_mid 0 vdd 0 0.5
vprobe_bias probe_mid probe_bias 0
xprobe_bias probe_bias x1.nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Break the loop: series voltage and shunt current injection
vinj inn fb dc 0 ac {vtest}
iinj 0 fb dc 0 ac {itest}

* Photodiode on the amplifier side, limiting-stage load
ipd inn 0 pwl(0 0 50n 0 50.15n {istep})
cpd inn 0 {cpd}
cload out 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Check the bias
op
let ibias = i(vprobe_bias)
wrdata bias.txt ibias

* Inject voltage
ac dec 40 10 20g
let vinn_re = real(v(inn))
let vinn_im = imag(v(inn))
let vfb_re = real(v(fb))
let vfb_im = imag(v(fb))
let ivinj_re = real(i(vinj))
let ivinj_im = imag(i(vinj))
let vcout_re = real(v(x1.cout))
let vcout_im = imag(v(x1.cout))
wrdata tian_voltage.txt vinn_re vinn_im vfb_re vfb_im ivinj_re ivinj_im vcout_re vcout_im

* Inject current
alterparam vtest=0
alterparam itest=1
reset
ac dec 40 10 20g
let vinn_re = real(v(inn))
let vinn_im = imag(v(inn))
let vfb_re = real(v(fb))
let vfb_im = imag(v(fb))
let ivinj_re = real(i(vinj))
let ivinj_im = imag(i(vinj))
let vcout_re = real(v(x1.cout))
let vcout_im = imag(v(x1.cout))
wrdata tian_current.txt vinn_re vinn_im vfb_re vfb_im ivinj_re ivinj_im vcout_re vcout_im

* Step the closed loop by 2 uA
save v(out)
tran 20p 400n
let vout = v(out)
wrdata step.txt vout
.endc
.end
