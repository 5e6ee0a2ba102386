* Receive TIA top levels

* Open loop: fb and inn apart for the loop bench
.subckt tia_open fb inn out vdd vss
xbias nbias pbias vdd vss tia_bias
xref vref nbias pbias vdd vss tia_ref
xcore inn vref fb cout nbias pbias vdd vss tia_core
xbuffer cout out nbias vdd vss tia_buffer

* Estimate inter-block wire loads
cw_fb fb vss 8f
cw_inn inn vss 8f
cw_vref vref vss 6f
cw_cout cout vss 10f
cw_out out vss 6f
cw_nbias nbias vss 25f
cw_pbias pbias vss 25f
.ends tia_open

* Closed loop: the IP as the chip sees it
.subckt tia in out vdd vss
xopen in in out vdd vss tia_open
.ends tia
