* ------------------------------------------------------------------
* leaf_length.spice   the leaf with a longer device
* ------------------------------------------------------------------
.subckt leaf d g s params: w=0.42
xm d g s s sky130_fd_pr__nfet_01v8 w={w} l=0.50
.ends
