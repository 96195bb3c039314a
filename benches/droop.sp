mestrack droop bench: clock stopped low for 210 ns with a full-scale sample held
.include spice/mestrack.sp
.include spice/sampler.sp
.include benches/lib/nextstage.sp
.include benches/lib/start.sp

.param period=25n edge=125p swing=0.25 stop=215n
.param hold={4.5*period} restart={hold+stop}

vdd vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 1meg

vclock clksrc 0 pwl(0 {vdd}
+ {period/2} {vdd} {period/2+edge} 0 {period} 0 {period+edge} {vdd}
+ {1.5*period} {vdd} {1.5*period+edge} 0 {2*period} 0 {2*period+edge} {vdd}
+ {2.5*period} {vdd} {2.5*period+edge} 0 {3*period} 0 {3*period+edge} {vdd}
+ {3.5*period} {vdd} {3.5*period+edge} 0 {4*period} 0 {4*period+edge} {vdd}
+ {hold} {vdd} {hold+edge} 0 {restart} 0 {restart+edge} {vdd}
+ {restart+period/2} {vdd} {restart+period/2+edge} 0)
rclock clksrc clk 100
rclocknext clksrc clknext 100

* the input swings to the other full scale 2 ns into the stopped hold, so every off switch sees its widest Vds
vinp sourcep 0 pwl(0 {vdd/2+swing} {hold+2n} {vdd/2+swing} {hold+2.2n} {vdd/2-swing})
vinn sourcen 0 pwl(0 {vdd/2-swing} {hold+2n} {vdd/2-swing} {hold+2.2n} {vdd/2+swing})
rinp sourcep inp 50
rinn sourcen inn 50

xdut vdd 0 clk ibias inp inn outp outn mestrack
xload vdd 0 clknext outp outn nextstage

.tran 50p {restart+period}

.control
run
set filetype=binary
write waves.raw
.endc
