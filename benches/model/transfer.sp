mestrack transfer bench: held output against constant differential input levels
.include spice/mestrack.sp
.include benches/lib/nextstage.sp
.include benches/lib/start.sp

.param period=25n edge=125p move=200p

vdd vdd 0 {vdd}
vclock clksrc 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
rclock clksrc clk 100
rclocknext clksrc clknext 100
ibias 0 ibias 20u
rbias ibias 0 1meg

* the 24 Chebyshev nodes of the full scale, ordered so that each level is nearly independent of the
* one before it, which lets the fit tell a memory of the previous sample from the static transfer
.param level1=0.160720 level2=0.490393 level3=0.329673 level4=-0.490393 level5=-0.448436 level6=-0.473465 level7=0.277785 level8=-0.277785
.param level9=0.221144 level10=0.415735 level11=0.097545 level12=0.448436 level13=-0.498929 level14=-0.160720 level15=0.473465 level16=-0.221144
.param level17=-0.375920 level18=0.375920 level19=0.032702 level20=-0.415735 level21=-0.097545 level22=0.498929 level23=-0.329673 level24=-0.032702

* twenty plain periods for the common-mode loop, as in the fft bench, then a new level 3 ns into
* every hold, so that each level is constant through the track that samples it and the hold that
* reads it
vinp sourcep 0 pwl(0 {vdd/2}
+ {19.5*period+3n} {vdd/2} {19.5*period+3n+move} {vdd/2+level1/2} {20.5*period+3n} {vdd/2+level1/2} {20.5*period+3n+move} {vdd/2+level2/2}
+ {21.5*period+3n} {vdd/2+level2/2} {21.5*period+3n+move} {vdd/2+level3/2} {22.5*period+3n} {vdd/2+level3/2} {22.5*period+3n+move} {vdd/2+level4/2}
+ {23.5*period+3n} {vdd/2+level4/2} {23.5*period+3n+move} {vdd/2+level5/2} {24.5*period+3n} {vdd/2+level5/2} {24.5*period+3n+move} {vdd/2+level6/2}
+ {25.5*period+3n} {vdd/2+level6/2} {25.5*period+3n+move} {vdd/2+level7/2} {26.5*period+3n} {vdd/2+level7/2} {26.5*period+3n+move} {vdd/2+level8/2}
+ {27.5*period+3n} {vdd/2+level8/2} {27.5*period+3n+move} {vdd/2+level9/2} {28.5*period+3n} {vdd/2+level9/2} {28.5*period+3n+move} {vdd/2+level10/2}
+ {29.5*period+3n} {vdd/2+level10/2} {29.5*period+3n+move} {vdd/2+level11/2} {30.5*period+3n} {vdd/2+level11/2} {30.5*period+3n+move} {vdd/2+level12/2}
+ {31.5*period+3n} {vdd/2+level12/2} {31.5*period+3n+move} {vdd/2+level13/2} {32.5*period+3n} {vdd/2+level13/2} {32.5*period+3n+move} {vdd/2+level14/2}
+ {33.5*period+3n} {vdd/2+level14/2} {33.5*period+3n+move} {vdd/2+level15/2} {34.5*period+3n} {vdd/2+level15/2} {34.5*period+3n+move} {vdd/2+level16/2}
+ {35.5*period+3n} {vdd/2+level16/2} {35.5*period+3n+move} {vdd/2+level17/2} {36.5*period+3n} {vdd/2+level17/2} {36.5*period+3n+move} {vdd/2+level18/2}
+ {37.5*period+3n} {vdd/2+level18/2} {37.5*period+3n+move} {vdd/2+level19/2} {38.5*period+3n} {vdd/2+level19/2} {38.5*period+3n+move} {vdd/2+level20/2}
+ {39.5*period+3n} {vdd/2+level20/2} {39.5*period+3n+move} {vdd/2+level21/2} {40.5*period+3n} {vdd/2+level21/2} {40.5*period+3n+move} {vdd/2+level22/2}
+ {41.5*period+3n} {vdd/2+level22/2} {41.5*period+3n+move} {vdd/2+level23/2} {42.5*period+3n} {vdd/2+level23/2} {42.5*period+3n+move} {vdd/2+level24/2})
vinn sourcen 0 pwl(0 {vdd/2}
+ {19.5*period+3n} {vdd/2} {19.5*period+3n+move} {vdd/2-level1/2} {20.5*period+3n} {vdd/2-level1/2} {20.5*period+3n+move} {vdd/2-level2/2}
+ {21.5*period+3n} {vdd/2-level2/2} {21.5*period+3n+move} {vdd/2-level3/2} {22.5*period+3n} {vdd/2-level3/2} {22.5*period+3n+move} {vdd/2-level4/2}
+ {23.5*period+3n} {vdd/2-level4/2} {23.5*period+3n+move} {vdd/2-level5/2} {24.5*period+3n} {vdd/2-level5/2} {24.5*period+3n+move} {vdd/2-level6/2}
+ {25.5*period+3n} {vdd/2-level6/2} {25.5*period+3n+move} {vdd/2-level7/2} {26.5*period+3n} {vdd/2-level7/2} {26.5*period+3n+move} {vdd/2-level8/2}
+ {27.5*period+3n} {vdd/2-level8/2} {27.5*period+3n+move} {vdd/2-level9/2} {28.5*period+3n} {vdd/2-level9/2} {28.5*period+3n+move} {vdd/2-level10/2}
+ {29.5*period+3n} {vdd/2-level10/2} {29.5*period+3n+move} {vdd/2-level11/2} {30.5*period+3n} {vdd/2-level11/2} {30.5*period+3n+move} {vdd/2-level12/2}
+ {31.5*period+3n} {vdd/2-level12/2} {31.5*period+3n+move} {vdd/2-level13/2} {32.5*period+3n} {vdd/2-level13/2} {32.5*period+3n+move} {vdd/2-level14/2}
+ {33.5*period+3n} {vdd/2-level14/2} {33.5*period+3n+move} {vdd/2-level15/2} {34.5*period+3n} {vdd/2-level15/2} {34.5*period+3n+move} {vdd/2-level16/2}
+ {35.5*period+3n} {vdd/2-level16/2} {35.5*period+3n+move} {vdd/2-level17/2} {36.5*period+3n} {vdd/2-level17/2} {36.5*period+3n+move} {vdd/2-level18/2}
+ {37.5*period+3n} {vdd/2-level18/2} {37.5*period+3n+move} {vdd/2-level19/2} {38.5*period+3n} {vdd/2-level19/2} {38.5*period+3n+move} {vdd/2-level20/2}
+ {39.5*period+3n} {vdd/2-level20/2} {39.5*period+3n+move} {vdd/2-level21/2} {40.5*period+3n} {vdd/2-level21/2} {40.5*period+3n+move} {vdd/2-level22/2}
+ {41.5*period+3n} {vdd/2-level22/2} {41.5*period+3n+move} {vdd/2-level23/2} {42.5*period+3n} {vdd/2-level23/2} {42.5*period+3n+move} {vdd/2-level24/2})
rinp sourcep inp 50
rinn sourcen inn 50

xdut vdd 0 clk ibias inp inn outp outn mestrack
xload vdd 0 clknext outp outn nextstage

.tran 50p {44*period}

.control
run
set filetype=binary
write waves.raw
.endc
