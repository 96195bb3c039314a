* sampler sine response and stress

* rshunt lets the operating point converge at ss_cold, where the isolbox diode nodes float
.option method=gear reltol=1e-4 rshunt=1e12

* supply and clock phases
vsupply vdd 0 {vdd}
vp1 p1src 0 pulse(0 {vdd} 12.7375n 125p 125p 12.375n 25n)
vp1b p1bsrc 0 pulse({vdd} 0 12.7375n 125p 125p 12.375n 25n)
vp1e p1esrc 0 pulse(0 {vdd} 12.7375n 125p 125p 12.175n 25n)
vp2 p2src 0 pulse(0 {vdd} 0.4375n 125p 125p 11.975n 25n)
rp1 p1src p1 100
rp1b p1bsrc p1b 100
rp1e p1esrc p1e 100
rp2 p2src p2 100

* 8.125 MHz, 1.0 Vpp differential
vinp inpsrc 0 sin({vdd/2} 0.25 8.125meg)
vinn innsrc 0 sin({vdd/2} -0.25 8.125meg)
rinp inpsrc inp 50
rinn innsrc inn 50

.include spice/bootswitch.sp
.include spice/sampler.sp
xs vdd 0 inp inn xp xn sp sn p1 p1b sampler

* stand-in bottom-plate switches and virtual ground in hold
* a vcmi source without resistance stalls the timestep at ss_cold
vcmi cmisrc 0 0.35
rcmi cmisrc cmi 5
xbottomp sp p1e cmi 0 sg13_lv_nmos w=55u l=0.13u ng=11 as=11.2p ad=11.2p ps=64.48u pd=64.48u
xbottomn sn p1e cmi 0 sg13_lv_nmos w=55u l=0.13u ng=11 as=11.2p ad=11.2p ps=64.48u pd=64.48u
xvirtualp sp p2 cmi 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=20.36u pd=10.76u
xvirtualn sn p2 cmi 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=20.36u pd=10.76u

.control
save v(vdd) v(inp) v(inn) v(xp) v(xn) v(sp) v(sn) v(p1) v(p1b) v(p1e) i(vsupply) v(xs.xswitchp.gate) v(xs.xswitchp.top) v(xs.xswitchp.bottom) v(xs.xswitchp.pgate) v(xs.xswitchp.guard) v(xs.xswitchp.groundgate) v(xs.xswitchp.groundlate) v(xs.xswitchp.p1slow) v(xs.xswitchp.sharp) v(xs.xswitchp.delayed) v(xs.xswitchp.delayedslow) v(xs.xswitchp.latebar) v(xs.xswitchp.late) v(xs.xswitchn.gate) v(xs.xswitchn.top) v(xs.xswitchn.bottom) v(xs.xswitchn.pgate) v(xs.xswitchn.guard) v(xs.xswitchn.groundgate) v(xs.xswitchn.groundlate) v(xs.xswitchn.p1slow) v(xs.xswitchn.sharp) v(xs.xswitchn.delayed) v(xs.xswitchn.delayedslow) v(xs.xswitchn.latebar) v(xs.xswitchn.late)
tran 5p 650n
write sampler_sine.raw
.endc
