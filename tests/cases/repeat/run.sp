* ------------------------------------------------------------------
* run.sp   one leaf from two cell files
* ------------------------------------------------------------------
.include first.spice
.include second.spice
x1 a b 0 leaf
.end
