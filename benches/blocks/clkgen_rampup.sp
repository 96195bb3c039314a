* clkgen through supply ramp and a stopped clock

.include spice/clkgen.sp
.include spice/holdsw.sp

* supply ramp, clock swing follows the supply
vsupply vdd 0 pwl(0 0 1u {vdd})
vshape shape 0 pulse(0 1 2n 125p 125p 12.375n 25n)
vgate gate 0 pwl(0 1 1.215u 1 1.2151u 0 1.426u 0 1.4261u 1)
bclock clock 0 v=v(vdd)*v(shape)*v(gate)
rclock clock clk 100
xgen vdd 0 clk p1 p1b p1e p1eb p2 p2b clkgen

* holdsw and estimated bootswitch, cmfb and wire loads
bhalf half 0 v=v(vdd)/2
bcommon vcm 0 v=v(vdd)*0.35/{vdd}
xload vdd 0 half half vcm vcm half half vcm p1 p1b p1e p1eb p2 p2b holdsw
xwirep1 p1 0 cparasitic c=140f
xwirep1b p1b 0 cparasitic c=140f
xwirep2 p2 0 cparasitic c=40f
xwirep2b p2b 0 cparasitic c=40f
xwirep1e p1e 0 cparasitic c=20f
xwirep1eb p1eb 0 cparasitic c=20f

.option method=gear reltol=1e-4

.control
tran 20p 1.5u
let h = v(vdd)[length(v(vdd))-1]/2
meas tran p2stop min v(p2) from=1.225u to=1.425u
meas tran p1stop max v(p1) from=1.225u to=1.425u
meas tran p1estop max v(p1e) from=1.225u to=1.425u
meas tran p1restart when v(p1)=$&h rise=1 td=1.426u
meas tran p2late when v(p2)=$&h rise=1 td=1.4u
write clkgen_rampup.raw
.endc
