* Output noise of the whole TIA by device, 1 to 200 MHz
.include cells/tia_bias.spice
.include cells/tia_ref.spice
.include cells/tia_buffer.spice
.include cells/tia_core.spice
.include cells/tia.spice

* Supply, photodiode and limiting-stage load
vdd vdd 0 {vdd}
x1 in in out vdd vdd 0 tia_open
ipd in 0 dc 0 ac 1
cpd in 0 200f
cload out 0 150f

.control
set num_threads=1
op

* Integrate each device's output noise over the band
noise v(out) ipd lin 400 1meg 200meg 1
setplot noise2
print all
.endc
.end
