* cmfb start-up from discharged capacitors during a 1 us supply ramp

.include spice/bias.sp
.include spice/ota.sp
.include spice/cmfb.sp
.option method=gear reltol=1e-4

vsrc vdd 0 pwl(0 0 1u {vdd})
iin 0 ibias pwl(0 0 1u 20u)
rin ibias 0 1meg
xbias vdd 0 ibias vcmi vocm vcms vbp vbpc vbn vbnc bias
xota vdd 0 sn sp outp outn cmc cmhigh p1 p1b vbp vbpc vbn vbnc ota
* the bench has no early phase, so p1 stands for p1e
xcmfb vdd 0 outp outn cmc cmhigh vocm vcms vbp vbnc p1 p1b p1 p1b p2 p2b cmfb

* phases from bench inverters so that they follow the supply
vclk1 c1 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
vclk2 c2 0 pulse({vdd} 0 0 100p 100p 12.4n 25n)
xi1n p1b c1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi1p p1b c1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xi2n p1 p1b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2p p1 p1b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xi3n p2b c2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi3p p2b c2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xi4n p2 p2b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi4p p2 p2b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* summing nodes tied to vcmi in track, flip-around caps in hold
xbpp sp p1 vcmi 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=1.5p ad=1.5p ps=9u pd=9u
xbpn sn p1 vcmi 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=1.5p ad=1.5p ps=9u pd=9u
xcsp sp outp cap_cmim w=25.8u l=25.8u
xcsn sn outn cap_cmim w=25.8u l=25.8u
xrst outp p1 outn 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.5p ad=1.5p ps=9u pd=9u
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.control
tran 20p 1.5u uic
let ocm = (v(outp)+v(outn))/2
meas tran ocm_end find ocm at=1.4975u
meas tran vocm_end find v(vocm) at=1.4975u
meas tran cmc_end find v(cmc) at=1.4975u
meas tran ocm_1u find ocm at=1.0225u
let started = abs(ocm_end - vocm_end) lt 0.02
print started
wrdata cmfb_startup.txt ocm v(cmc) v(vocm)
.endc
