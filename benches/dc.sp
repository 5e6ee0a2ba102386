* Dark supply power and output level
.include cells/tia.spice
.param cpd=200f

* Supply ramp, then hold
vdd vdd 0 pwl(0 0 1u {vdd})
x1 in out vdd vdd 0 tia

* Dark photodiode and limiting-stage load
cpd in 0 {cpd}
cload out 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Settle from power-up, dark
save v(out) v(x1.xopen.xref.vhead) i(vdd) @m.x1.xopen.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
tran 5n 4u
let ivdd = i(vdd)
let vout = v(out)
* Compare with the replica's source, the level the output is designed for
let vlevel = v(x1.xopen.xref.vhead)
wrdata dc.txt ivdd vout vlevel
let ibias = @m.x1.xopen.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
wrdata bias.txt ibias
.endc
.end
