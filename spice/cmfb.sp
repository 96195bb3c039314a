.subckt cmfb vdd vss outp outn cmc cmhigh vocm vcms vbp vbnc p1e p1eb p1 p1b p2 p2b

* sensing capacitors
xcsp outp sense cap_cmim w=16.33u l=16.33u  ; 0.4 pF, so a femtocoulomb left on sense moves the common mode by under 1.5 mV
xcsn outn sense cap_cmim w=16.33u l=16.33u

* refresh capacitors, charged to vocm less vcms
xcrp topp botp cap_cmim w=16.33u l=16.33u  ; 0.4 pF, half the sensing capacitance, so the common mode recovers from a start-up upset within a few periods
xcrn topn botn cap_cmim w=16.33u l=16.33u

* share in track
* The bottom plates are let go first at the end of either phase, so the wide gates on the top plates
* leave no charge on Cr or sense. Those gates must be wide because at ss_cold neither device of a
* gate at mid-rail is far above threshold.
xsop outp p1 topp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsopp outp p1b topp vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xson outn p1 topn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsonp outn p1b topn vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xssp sense p1e botp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; on p1e, which falls before p1
xssn sense p1e botn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xssdummy sense p1eb sense vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u  ; takes back most of what xssp and xssn leave on sense; a half-size dummy overshoots by 1.8 mV

* refresh in hold
xsrp vocm p2 topp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsrpp vocm p2b topp vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xsrn vocm p2 topn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsrnp vocm p2b topn vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xsbp vcms p2 midp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbep midp p1eb botp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; p1eb falls as track begins, before p2 does
xsbn vcms p2 midn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsben midn p1eb botn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbdummyp botp p1e botp vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u  ; as xssdummy, for what xsbep leaves on Cr
xsbdummyn botn p1e botn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* error amplifier
xetail etail vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u  ; four load units, 80 uA
xesense cmc sense etail etail sg13_lv_pmos w=20u l=0.2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  ; gm/id 16
xeref erd vcms etail etail sg13_lv_pmos w=20u l=0.2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xecref erd vbnc erm vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; cascodes hold both mirror halves at the fold-node vds of the ota shares
xemref erm erd vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; share fingers, so the two ota shares per side copy half its 40 uA
xecout cmc vbnc eom vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xemout eom erd vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* start-up clamp
* While sense is above about half the supply, the lag capacitor is tied to the mirror gate. Before the
* amplifier's input pair conducts, the outputs sit at the supply and the error amplifier would otherwise
* hold cmc and the lag capacitor at ground, so the outputs would crash to ground as the loop wakes and
* the refresh charge would take the sensing switches' sources below ground.
xwakepn wakeb sense vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; long and weak, trips near half the supply
xwakepp wakeb sense vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; short, so sense couples little onto wakeb
xcwake wakeb vdd cap_cmim w=3u l=3u  ; holds wakeb at the supply against the clock kicks on sense
xwaken wake wakeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwakep wake wakeb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclamp lag wake erd vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; holds the lag capacitor just below erd, on lag because cmc must stay light

* dc level of the sensing node
* With the clock stopped, sense has no dc path but leakage, which takes it toward ground, and the loop
* then holds both outputs at the supply, where the first phase edges after a start kick them, and the
* plates tied to them, past the supply. cmd is a resistive copy of the output common mode scaled by the
* ratio of vcms to vocm, and the bleed holds sense at cmd, the level that the refresh gives sense, so
* a stopped clock leaves the loop settled. The bleed's 1 uS is 6 % of the refresh's 16 uS, and it
* carries almost nothing while the loop is settled.
xrdp outp cmd vss rppd w=0.5u l=69.5u b=0  ; 36 kohm; the outputs drive 72 kohm between them and 14 uA of common mode, small beside the 550 uA output stages
xrdn outn cmd vss rppd w=0.5u l=69.5u b=0
xrdb cmd vss vss rppd w=0.5u l=48.5u b=0  ; 25 kohm; 48.5 um rather than 48 um matches the vcms divider's ratio with its contact heads, 0.583
xrbleed sense cmd vss rhigh w=0.5u l=338u b=0  ; 1 Mohm of high-resistance poly, whose own capacitance on sense is a fifth of rppd's

* common-mode overload detector
* cmhigh rises while sense sits more than about 0.1 V above vcms, far outside normal operation, and
* turns on the ota's lift sources.
xovtail ovtail vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 10 uA
xovsense ovd sense ovtail ovtail sg13_lv_pmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u  ; eight times the reference side, so the trip sits well above balance
xovref ovm vcms ovtail ovtail sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xovdiode ovm ovm vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xovmirror ovd ovm vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xovn cmhigh ovd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; ovd idles near sense plus a threshold, so the nmos must outpull the pmos from there
xovp cmhigh ovd vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcovercap cmhigh vss cap_cmim w=7.5u l=7.5u  ; 85 fF, so the fast rise of ovd as the comparator trips cannot kick cmhigh above the supply

* lag-lead load on cmc
* The dc gain of 26 to 28 dB divides the static common-mode error, while above 4 MHz the 4 kohm leg
* leaves a gain near 2.5 with a light cmc node, so the common-mode loop keeps its phase margin.
xrlag cmc lag vss rsil w=0.5u l=290u b=0  ; 4 kohm at 27 C; silicided poly rises 3100 ppm/K, as the gm of the loop falls, so the loop keeps its margin cold and its speed hot
xclag lag vss cap_cmim w=81.6u l=81.6u  ; 10 pF, which the error amplifier charges within a few periods after power-up

* wire estimates
xwsense sense vss cparasitic c=5f
xwcmc cmc vss cparasitic c=10f

.ends cmfb
