mestrack clock-start bench: supply on, clock parked in hold from the DC operating point, then started
.include spice/mestrack.sp
.include spice/sampler.sp
.include benches/lib/nextstage.sp

.param period=25n edge=125p clock_from=50n

vdd vdd 0 {vdd}

* the operating point is the state that a long stop leaves, with no tie on the CMFB, and the
* clock starts with a rising edge
vunit unit 0 pulse(0 1 {clock_from} {edge} {edge} {period/2-edge} {period})
bclock clksrc 0 v = v(vdd) * v(unit)
rclock clksrc clk 100
rclocknext clksrc clknext 100

* a constant 0.4 V differential input
binp sourcep 0 v = v(vdd)/2 + 0.2
binn sourcen 0 v = v(vdd)/2 - 0.2
rinp sourcep inp 50
rinn sourcen inn 50

ibias 0 ibias 20u
rbias ibias 0 1meg

xdut vdd 0 clk ibias inp inn outp outn mestrack
xload vdd 0 clknext outp outn nextstage

.tran 50p {clock_from+40*period}

.control
run
set filetype=binary
write waves.raw
.endc
