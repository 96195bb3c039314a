* two devices in nested subcircuits
.subckt leaf drain gate
xm drain gate 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
.subckt pair a b gate
xfirst a gate leaf
xsecond inner gate leaf
rlink inner b 1k
.ends
xtop d1 d2 g pair
.end
