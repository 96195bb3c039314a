* sampler step response and stress with the clock generator driving p1 and p1b

* rshunt lets the operating point converge at ss_cold, where the isolbox diode nodes float
.option method=gear reltol=1e-4 rshunt=1e12

* supply and clock from the clock generator
vsupply vdd 0 {vdd}
vclock clksrc 0 pulse(0 {vdd} 12.5n 125p 125p 12.375n 25n)
rclock clksrc clk 100
.include spice/clkgen.sp
xclock vdd 0 clk p1 p1b p1e p1eb p2 p2b clkgen
* stand-in holdsw load on the phases
xp1load p1 0 cap_cmim w=8u l=8u
xp1bload p1b 0 cap_cmim w=8u l=8u

* input edges, one 1 ns before track and one in mid-track
vinp inpsrc 0 pwl(0 {vdd/2-0.25} 36.4n {vdd/2-0.25} 36.65n {vdd/2+0.25} 68.65n {vdd/2+0.25} 68.9n {vdd/2-0.25})
vinn innsrc 0 pwl(0 {vdd/2+0.25} 36.4n {vdd/2+0.25} 36.65n {vdd/2-0.25} 68.65n {vdd/2-0.25} 68.9n {vdd/2+0.25})
rinp inpsrc inp 50
rinn innsrc inn 50

.include spice/bootswitch.sp
.include spice/sampler.sp
xs vdd 0 inp inn xp xn sp sn p1 p1b sampler

* stand-in bottom-plate switches
* a vcmi source without resistance stalls the timestep at ss_cold
vcmi cmisrc 0 0.35
rcmi cmisrc cmi 5
xbottomp sp p1e cmi 0 sg13_lv_nmos w=55u l=0.13u ng=11 as=11.2p ad=11.2p ps=64.48u pd=64.48u
xbottomn sn p1e cmi 0 sg13_lv_nmos w=55u l=0.13u ng=11 as=11.2p ad=11.2p ps=64.48u pd=64.48u

* stand-in held output and virtual ground in hold
xvirtualp sp p2 cmi 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=20.36u pd=10.76u
xvirtualn sn p2 cmi 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=20.36u pd=10.76u
* the held output stays at one extreme, so each track start closes across a full-scale step
vheldp heldpsrc 0 {vdd/2-0.25}
vheldn heldnsrc 0 {vdd/2+0.25}
rheldp heldpsrc heldp 100
rheldn heldnsrc heldn 100
xloadp heldp 0 cap_cmim w=25.8u l=25.8u
xloadn heldn 0 cap_cmim w=25.8u l=25.8u
xflipnp xp p2 heldp 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=20.36u pd=10.76u
xflippp xp p2b heldp vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=20.36u pd=10.76u
xflipnn xn p2 heldn 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=20.36u pd=10.76u
xflippn xn p2b heldn vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=20.36u pd=10.76u

.control
tran 5p 80n
set filetype=binary
write sampler_step.raw
meas tran gate_low find v(xs.xswitchp.gate) at=37n
meas tran gate_high find v(xs.xswitchp.gate) at=45n
let g10 = gate_low + 0.1*(gate_high - gate_low)
let g90 = gate_low + 0.9*(gate_high - gate_low)
meas tran t10 when v(xs.xswitchp.gate)=g10 rise=1 td=37n
meas tran t90 when v(xs.xswitchp.gate)=g90 rise=1 td=37n
let gate_rise_ns = (t90 - t10)*1e9
print gate_rise_ns
.endc
