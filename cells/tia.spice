* Receive TIA top levels

* Open loop: fb and inn apart for the loop bench
.subckt tia_open fb inn out en vdd vss
xbias en nbias pbias ready hold pd vdd vss tia_bias
xref vref nbias pbias ready hold vdd vss tia_ref
xcore inn vref fb cout nbias pbias vdd vss tia_core
xbuffer cout out nbias ready hold pd vdd vss tia_buffer
.ends tia_open

* Closed loop: the IP as the chip sees it
.subckt tia in out en vdd vss
xopen in in out en vdd vss tia_open
.ends tia
