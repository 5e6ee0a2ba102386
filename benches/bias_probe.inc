* Bias probes on x1, outside the IP
* A unit of the nbias gate line carries the current that every NMOS source copies. A second
* unit, on the start-up node, carries at least what the start-up device does, since that
* device is half a unit wide. Probing by net keeps both readable on an extracted bias cell.
* x1 must be the tia_open that the deck instantiates, with fb and inn joined in the deck,
* because signoff renames x1.xbias.start to the flat x1.xbias_start only below an extracted
* cell that the deck itself instantiates. Through the tia wrapper the path names no node.
eprobe probe_mid 0 vdd 0 0.5
vprobe_bias probe_mid probe_bias 0
xprobe_bias probe_bias x1.nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe_start probe_mid probe_start 0
xprobe_start probe_start x1.xbias.start 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
