Loop broken by vinj and iinj, the network of the loop tests
* Amplifier input
rin inn 0 20k
cin inn 0 150f
* Photodiode side of the break
cpd fb 0 200f
* Inverting stage and its output pole
g1 n1 0 inn 0 5m
r1 n1 0 10k
c1 n1 0 50f
rl n1 out 1k
ro out 0 5k
co out 0 100f
* Feedback and a coupling from n1 to the photodiode node
rf out fb 6k
cf out fb 100f
cpar fb n1 40f
* Loop break
vinj inn fb dc 0 ac 1
iinj 0 fb dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 1k 100g
let vinn_re = real(v(inn))
let vinn_im = imag(v(inn))
let vfb_re = real(v(fb))
let vfb_im = imag(v(fb))
let ivinj_re = real(i(vinj))
let ivinj_im = imag(i(vinj))
let vcout_re = real(v(out))
let vcout_im = imag(v(out))
wrdata tian_voltage.txt vinn_re vinn_im vfb_re vfb_im ivinj_re ivinj_im vcout_re vcout_im
* Swap the injections for the current run
alter vinj ac = 0
alter iinj ac = 1
ac dec 100 1k 100g
let vinn_re = real(v(inn))
let vinn_im = imag(v(inn))
let vfb_re = real(v(fb))
let vfb_im = imag(v(fb))
let ivinj_re = real(i(vinj))
let ivinj_im = imag(i(vinj))
let vcout_re = real(v(out))
let vcout_im = imag(v(out))
wrdata tian_current.txt vinn_re vinn_im vfb_re vfb_im ivinj_re ivinj_im vcout_re vcout_im
.endc
.end
