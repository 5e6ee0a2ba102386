* Receive TIA top levels

* Open loop: fb and inn apart for the loop bench
.subckt tia_open fb inn out en vdd vss
xbias en nbias pbias ready hold pd vdd vss tia_bias
xref vref nbias pbias ready hold vdd vss tia_ref
xcore inn vref fb cout nbias pbias vdd vss tia_core
xbuffer cout out nbias ready hold pd vdd vss tia_buffer

* Estimate inter-block wire loads
cw_fb fb vss 8f $ about 40 um of metal 2 from the input pad side to Rf and Cf
cw_inn inn vss 8f $ about 40 um of metal 2 to the input pair gate
cw_vref vref vss 6f $ reference to the non-inverting gate
cw_cout cout vss 10f $ core output to the follower gate, about 50 um
cw_out out vss 6f $ buffer output to the output pin
cw_nbias nbias vss 25f $ gate line across core, reference and buffer, about 120 um
cw_pbias pbias vss 25f $ gate line across core and reference, about 120 um
cw_pd pd vss 8f $ power-down line from the bias to the buffer's switches, about 60 um
cw_ready ready vss 12f $ from the bias to the reference's bypass and the buffer's output switch, about 90 um
cw_hold hold vss 12f $ along ready to the bypass's dummy and the output hold, about 90 um
cw_en en vss 4f $ enable pin to the bias cell
.ends tia_open

* Closed loop: the IP as the chip sees it
.subckt tia in out en vdd vss
xopen in in out en vdd vss tia_open
.ends tia
