* ------------------------------------------------------------------
* leaf_spelled.spice   the shared leaf, other case and spacing
* ------------------------------------------------------------------
.SUBCKT LEAF D G S params: w = 0.42
* the device line split in two
XM D G S S
+ sky130_fd_pr__nfet_01v8 W = {w} L=0.15 $ same device
.ENDS LEAF
