* ------------------------------------------------------------------
* leaf_ports.spice   the leaf with gate and source swapped
* ------------------------------------------------------------------
.subckt leaf d s g params: w=0.42
xm d g s s sky130_fd_pr__nfet_01v8 w={w} l=0.15
.ends
