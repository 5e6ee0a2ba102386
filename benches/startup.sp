* Bias start-up on a 10 us supply ramp, en tied high and en left open
.include cells/tia.spice
.param cpd=200f

* Run to 5 us after the supply reaches 1.62 V
.csparam tstop={10u*1.62/vdd + 5u}

* Supply ramp and two devices under test
* x2's en is left open, so only its own pull-up raises it.
vdd vdd 0 pwl(0 0 10u {vdd})
x1 in out vdd vdd 0 tia
x2 in_open out_open en_open vdd 0 tia

* Dark photodiodes and limiting-stage loads
cpd in 0 {cpd}
cload out 0 150f
cpd_open in_open 0 {cpd}
cload_open out_open 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Ramp the supply
save @m.x1.xopen.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @m.x1.xopen.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
save @m.x2.xopen.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @m.x2.xopen.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
tran 2n $&tstop 0 2n
let ibias = @m.x1.xopen.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let istart = @m.x1.xopen.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
let ibias_open = @m.x2.xopen.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let istart_open = @m.x2.xopen.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
wrdata startup.txt ibias istart ibias_open istart_open
wrdata bias.txt ibias
.endc
.end
