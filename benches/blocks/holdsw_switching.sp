* holdsw switching under the clock generator

.include spice/clkgen.sp
.include spice/holdsw.sp

* supply and clock
vsupply vdd 0 {vdd}
vclock clock 0 pulse(0 {vdd} 2n 125p 125p 12.375n 25n)
rclock clock clk 100
xgen vdd 0 clk p1 p1b p1e p1eb p2 p2b clkgen
xswitch vdd 0 xp xn sp sn outp outn vcmi p1 p1b p1e p1eb p2 p2b holdsw

* stand-ins for the source, sampler, ota and cmfb
* 1 pf sampling caps, 1.5 pf per output, estimated gate and wire loads on the phases
vcommon vcmi 0 0.35
vinputp inp 0 sin({vdd/2} 0.25 8.125meg)
vinputn inn 0 sin({vdd/2} -0.25 8.125meg)
rinputp inp xp 1k
rinputn inn xn 1k
xsamplep xp sp cap_cmim w=25.8u l=25.8u
xsamplen xn sn cap_cmim w=25.8u l=25.8u
rgroundp sp vcmi 2k
rgroundn sn vcmi 2k
voutputp drivep 0 sin({vdd/2} -0.25 8.125meg)
voutputn driven 0 sin({vdd/2} 0.25 8.125meg)
routputp drivep outp 2k
routputn driven outn 2k
xloadp outp 0 cap_cmim w=31.6u l=31.6u
xloadn outn 0 cap_cmim w=31.6u l=31.6u
xwirep1 p1 0 cparasitic c=140f
xwirep1b p1b 0 cparasitic c=140f
xwirep2 p2 0 cparasitic c=40f
xwirep2b p2b 0 cparasitic c=40f
xwirep1e p1e 0 cparasitic c=20f
xwirep1eb p1eb 0 cparasitic c=20f

.option method=gear reltol=1e-4

.control
tran 5p 130n
write holdsw_switching.raw
.endc
