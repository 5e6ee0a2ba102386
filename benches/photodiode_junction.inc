* Photodiode junction beside the photocurrent, anode on vss
* A 3 by 3 um n+ to p-well junction adds 7 to 10 fF to cpd at the dark input level and carries
* 0.6 mA at 0.71 to 0.87 V forward over the corners, so the overload current has its real return
* path and in stays near a diode drop below vss instead of the volts an ideal source would force.
* The perimeter is left out because ngspice stops with a time step too small at 0.1 V forward,
* where the kit's sidewall charge changes form; the sidewall adds only 0.4 fF.
xjunction 0 in sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=0
