mestrack track bench: small steps in mid-track at five input levels, and the sampling instant
.include spice/mestrack.sp
.include benches/lib/nextstage.sp
.include benches/lib/start.sp

.param period=25n edge=125p move=200p jump=10p kick=10m

vdd vdd 0 {vdd}
vclock clksrc 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
rclock clksrc clk 100
rclocknext clksrc clknext 100
ibias 0 ibias 20u
rbias ibias 0 1meg

* per-side levels, the two sides opposite
.param level1=-0.24 level2=-0.12 level3=0 level4=0.12 level5=0.24

* Each level is set 3 ns into a hold, and a 20 mV differential step follows 7.5 ns into the next track,
* after the plate has settled from the level change at every corner (p1 rises 2.8 ns into track at ss_hot).
* Every level is stepped up once and down once, because the boosted gate lags a rising input and
* leads a falling one, so the two directions differ by a few percent.
vinp sourcep 0 pwl(0 {vdd/2}
+ {0.5*period+3n} {vdd/2} {0.5*period+3n+move} {vdd/2+level1} {1*period+7.5n} {vdd/2+level1} {1*period+7.5n+jump} {vdd/2+level1+kick}
+ {1.5*period+3n} {vdd/2+level1+kick} {1.5*period+3n+move} {vdd/2+level2} {2*period+7.5n} {vdd/2+level2} {2*period+7.5n+jump} {vdd/2+level2+kick}
+ {2.5*period+3n} {vdd/2+level2+kick} {2.5*period+3n+move} {vdd/2+level3} {3*period+7.5n} {vdd/2+level3} {3*period+7.5n+jump} {vdd/2+level3+kick}
+ {3.5*period+3n} {vdd/2+level3+kick} {3.5*period+3n+move} {vdd/2+level4} {4*period+7.5n} {vdd/2+level4} {4*period+7.5n+jump} {vdd/2+level4+kick}
+ {4.5*period+3n} {vdd/2+level4+kick} {4.5*period+3n+move} {vdd/2+level5} {5*period+7.5n} {vdd/2+level5} {5*period+7.5n+jump} {vdd/2+level5+kick}
+ {5.5*period+3n} {vdd/2+level5+kick} {5.5*period+3n+move} {vdd/2+level1} {6*period+7.5n} {vdd/2+level1} {6*period+7.5n+jump} {vdd/2+level1-kick}
+ {6.5*period+3n} {vdd/2+level1-kick} {6.5*period+3n+move} {vdd/2+level2} {7*period+7.5n} {vdd/2+level2} {7*period+7.5n+jump} {vdd/2+level2-kick}
+ {7.5*period+3n} {vdd/2+level2-kick} {7.5*period+3n+move} {vdd/2+level3} {8*period+7.5n} {vdd/2+level3} {8*period+7.5n+jump} {vdd/2+level3-kick}
+ {8.5*period+3n} {vdd/2+level3-kick} {8.5*period+3n+move} {vdd/2+level4} {9*period+7.5n} {vdd/2+level4} {9*period+7.5n+jump} {vdd/2+level4-kick}
+ {9.5*period+3n} {vdd/2+level4-kick} {9.5*period+3n+move} {vdd/2+level5} {10*period+7.5n} {vdd/2+level5} {10*period+7.5n+jump} {vdd/2+level5-kick})
vinn sourcen 0 pwl(0 {vdd/2}
+ {0.5*period+3n} {vdd/2} {0.5*period+3n+move} {vdd/2-level1} {1*period+7.5n} {vdd/2-level1} {1*period+7.5n+jump} {vdd/2-level1-kick}
+ {1.5*period+3n} {vdd/2-level1-kick} {1.5*period+3n+move} {vdd/2-level2} {2*period+7.5n} {vdd/2-level2} {2*period+7.5n+jump} {vdd/2-level2-kick}
+ {2.5*period+3n} {vdd/2-level2-kick} {2.5*period+3n+move} {vdd/2-level3} {3*period+7.5n} {vdd/2-level3} {3*period+7.5n+jump} {vdd/2-level3-kick}
+ {3.5*period+3n} {vdd/2-level3-kick} {3.5*period+3n+move} {vdd/2-level4} {4*period+7.5n} {vdd/2-level4} {4*period+7.5n+jump} {vdd/2-level4-kick}
+ {4.5*period+3n} {vdd/2-level4-kick} {4.5*period+3n+move} {vdd/2-level5} {5*period+7.5n} {vdd/2-level5} {5*period+7.5n+jump} {vdd/2-level5-kick}
+ {5.5*period+3n} {vdd/2-level5-kick} {5.5*period+3n+move} {vdd/2-level1} {6*period+7.5n} {vdd/2-level1} {6*period+7.5n+jump} {vdd/2-level1+kick}
+ {6.5*period+3n} {vdd/2-level1+kick} {6.5*period+3n+move} {vdd/2-level2} {7*period+7.5n} {vdd/2-level2} {7*period+7.5n+jump} {vdd/2-level2+kick}
+ {7.5*period+3n} {vdd/2-level2+kick} {7.5*period+3n+move} {vdd/2-level3} {8*period+7.5n} {vdd/2-level3} {8*period+7.5n+jump} {vdd/2-level3+kick}
+ {8.5*period+3n} {vdd/2-level3+kick} {8.5*period+3n+move} {vdd/2-level4} {9*period+7.5n} {vdd/2-level4} {9*period+7.5n+jump} {vdd/2-level4+kick}
+ {9.5*period+3n} {vdd/2-level4+kick} {9.5*period+3n+move} {vdd/2-level5} {10*period+7.5n} {vdd/2-level5} {10*period+7.5n+jump} {vdd/2-level5+kick})
rinp sourcep inp 50
rinn sourcen inn 50

xdut vdd 0 clk ibias inp inn outp outn mestrack
xload vdd 0 clknext outp outn nextstage

.tran 10p {10.5*period+1n}

.control
run
set filetype=binary
write waves.raw
.endc
