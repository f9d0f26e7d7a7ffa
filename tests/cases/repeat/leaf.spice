* ------------------------------------------------------------------
* leaf.spice   one NMOS leaf, the shared definition
* ------------------------------------------------------------------
.subckt leaf d g s params: w=0.42
xm d g s s sky130_fd_pr__nfet_01v8 w={w} l=0.15
.ends
