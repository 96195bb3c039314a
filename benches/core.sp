mestrack core bench: the step stimulus on the extracted sampler, the other blocks as schematic
.include spice/mestrack.sp
.include spice/clkgen.sp
.include spice/holdsw.sp
.include spice/ota.sp
.include spice/cmfb.sp
.include spice/bias.sp
.include benches/lib/nextstage.sp
.include benches/lib/start.sp

.param period=25n edge=125p stretch=160n swing=0.25
.param hold_a={12.5*period} track_b={hold_a+stretch} hold_b={track_b+period/2}

vdd vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 1meg

* twelve plain periods, so the common-mode loop has settled from its .ic start at every corner,
* then two holds stretched to 160 ns
vclock clksrc 0 pwl(0 {vdd}
+ {period/2} {vdd} {period/2+edge} 0 {period} 0 {period+edge} {vdd}
+ {1.5*period} {vdd} {1.5*period+edge} 0 {2*period} 0 {2*period+edge} {vdd}
+ {2.5*period} {vdd} {2.5*period+edge} 0 {3*period} 0 {3*period+edge} {vdd}
+ {3.5*period} {vdd} {3.5*period+edge} 0 {4*period} 0 {4*period+edge} {vdd}
+ {4.5*period} {vdd} {4.5*period+edge} 0 {5*period} 0 {5*period+edge} {vdd}
+ {5.5*period} {vdd} {5.5*period+edge} 0 {6*period} 0 {6*period+edge} {vdd}
+ {6.5*period} {vdd} {6.5*period+edge} 0 {7*period} 0 {7*period+edge} {vdd}
+ {7.5*period} {vdd} {7.5*period+edge} 0 {8*period} 0 {8*period+edge} {vdd}
+ {8.5*period} {vdd} {8.5*period+edge} 0 {9*period} 0 {9*period+edge} {vdd}
+ {9.5*period} {vdd} {9.5*period+edge} 0 {10*period} 0 {10*period+edge} {vdd}
+ {10.5*period} {vdd} {10.5*period+edge} 0 {11*period} 0 {11*period+edge} {vdd}
+ {11.5*period} {vdd} {11.5*period+edge} 0 {12*period} 0 {12*period+edge} {vdd}
+ {hold_a} {vdd} {hold_a+edge} 0 {track_b} 0 {track_b+edge} {vdd}
+ {hold_b} {vdd} {hold_b+edge} 0)
rclock clksrc clk 100
rclocknext clksrc clknext 100

* edge a 1 ns before the track that ends at hold a, edge b in the middle of track b
.param edge_a={12*period-1n} edge_b={track_b+period/4}
vinp sourcep 0 pwl(0 {vdd/2-swing} {edge_a} {vdd/2-swing} {edge_a+200p} {vdd/2+swing} {edge_b} {vdd/2+swing} {edge_b+200p} {vdd/2-swing})
vinn sourcen 0 pwl(0 {vdd/2+swing} {edge_a} {vdd/2+swing} {edge_a+200p} {vdd/2-swing} {edge_b} {vdd/2-swing} {edge_b+200p} {vdd/2+swing})
rinp sourcep inp 50
rinn sourcen inn 50

xdut vdd 0 clk ibias inp inn outp outn mestrack
xload vdd 0 clknext outp outn nextstage

.tran 50p {hold_b+stretch}

.control
run
set filetype=binary
write waves.raw
.endc
