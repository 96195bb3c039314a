* cmfb switch on-resistance against node level

vdd vdd 0 {vdd}
vlevel a 0 0.5
vdelta b a 1m

* gate at the outputs and at vocm, 8u nmos and 16u pmos
xtgn b vdd tga 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xtgp b 0 tga vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
vtg tga a 0

* sensing switch, 0.5u nmos
xsn b vdd sna 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vsn sna a 0

* refresh bottom switch, two 1u nmos in series
xsb1 b vdd sbm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb2 sbm vdd sbb 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsb sbb a 0

.control
dc vlevel 0.2 0.9 0.05
let rtg = 1m/i(vtg)
let rsn = 1m/i(vsn)
let rsb = 1m/i(vsb)
print v(a) rtg rsn rsb
.endc
