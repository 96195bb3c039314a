mestrack clock-start bench: supply and input common mode from 0 in 1 us with the clock held low (hold), clock started at 2 us
.include spice/mestrack.sp
.include spice/sampler.sp
.include benches/lib/nextstage.sp

.param period=25n edge=125p fin=8.125e6 amplitude=0.25 ramp=1u constant_from=1.2u clock_from=2u

* every node starts at 0 V (uic, no .ic), as on a chip that has never been powered
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* the clock is held low through the ramp, as before a PLL locks, and starts with a rising edge
vunit unit 0 pulse(0 1 {clock_from} {edge} {edge} {period/2-edge} {period})
bclock clksrc 0 v = v(vdd) * v(unit)
rclock clksrc clk 100
rclocknext clksrc clknext 100

* the input follows the supply, because its driver shares it
vselect select 0 pwl(0 0 {constant_from} 0 {constant_from+200p} 1)
binp sourcep 0 v = v(vdd)/2 + (1 - v(select)) * {amplitude} * sin(2*pi*{fin}*time) + v(select) * 0.2
binn sourcen 0 v = v(vdd)/2 - (1 - v(select)) * {amplitude} * sin(2*pi*{fin}*time) - v(select) * 0.2
rinp sourcep inp 50
rinn sourcen inn 50

ibias 0 ibias 20u
rbias ibias 0 1meg

xdut vdd 0 clk ibias inp inn outp outn mestrack
xload vdd 0 clknext outp outn nextstage

.tran 50p {clock_from+40*period} uic

.control
run
set filetype=binary
write waves.raw
.endc
