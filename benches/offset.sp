mestrack offset bench: zero differential input, one mismatch sample
.include spice/mestrack.sp
.include spice/sampler.sp
.include benches/lib/nextstage.sp
.include benches/lib/start.sp

.param period=25n edge=125p

vdd vdd 0 {vdd}
vclock clksrc 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
rclock clksrc clk 100
rclocknext clksrc clknext 100
ibias 0 ibias 20u
rbias ibias 0 1meg

vinp sourcep 0 {vdd/2}
vinn sourcen 0 {vdd/2}
rinp sourcep inp 50
rinn sourcen inn 50

xdut vdd 0 clk ibias inp inn outp outn mestrack
xload vdd 0 clknext outp outn nextstage

.tran 50p {6*period}

.control
run
set filetype=binary
write waves.raw
.endc
