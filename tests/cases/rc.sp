RC load tables for the table and response tests
i1 0 a dc 4u ac 1
r1 a 0 1k
c1 a 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1e5 1e10
let zt_re = real(v(a))
let zt_im = imag(v(a))
wrdata rc_ac.txt zt_re zt_im
op
let ibias = v(a)/1k
wrdata rc_op.txt ibias
.endc
.end
