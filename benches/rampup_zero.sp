mestrack rampup bench with zero differential input: supply and input common mode from 0 in 1 us, clock running
.include spice/mestrack.sp
.include spice/sampler.sp
.include benches/lib/nextstage.sp

.param period=25n edge=125p ramp=1u constant_from=1.2u

* every node starts at 0 V (uic, no .ic), as on a chip that has never been powered
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* clock and input follow the supply, because their drivers share it
vunit unit 0 pulse(1 0 {period/2} {edge} {edge} {period/2-edge} {period})
bclock clksrc 0 v = v(vdd) * v(unit)
rclock clksrc clk 100
rclocknext clksrc clknext 100

* both inputs at the driver's common mode
binp sourcep 0 v = v(vdd)/2
binn sourcen 0 v = v(vdd)/2
rinp sourcep inp 50
rinn sourcen inn 50

ibias 0 ibias 20u
rbias ibias 0 1meg

xdut vdd 0 clk ibias inp inn outp outn mestrack
xload vdd 0 clknext outp outn nextstage

.tran 50p {constant_from+9*period} uic

.control
run
set filetype=binary
write waves.raw
.endc
