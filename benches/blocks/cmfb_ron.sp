* cmfb switch on-resistance against node level

vdd vdd 0 {vdd}
vlevel a 0 0.5
vdelta b a 1m

* transmission gate, 1u nmos and 2u pmos
xtgn b vdd tga 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtgp b 0 tga vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vtg tga a 0

* nmos alone, 1u
xsn b vdd sna 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsn sna a 0

.control
dc vlevel 0.25 0.85 0.05
let rtg = 1m/i(vtg)
let rsn = 1m/i(vsn)
print v(a) rtg rsn
.endc
