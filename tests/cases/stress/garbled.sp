* a subcircuit that is never closed
.subckt broken a b
xm a b 0 0 sg13_lv_nmos w=1u l=0.13u
