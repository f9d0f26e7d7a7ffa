* ------------------------------------------------------------------
* leaf_width.spice   the leaf with another default width
* ------------------------------------------------------------------
.subckt leaf d g s params: w=0.84
xm d g s s sky130_fd_pr__nfet_01v8 w={w} l=0.15
.ends
