.subckt ota vdd vss inp inn outp outn cmc cmhigh p1 p1b vbp vbpc vbn vbnc

* tail
xtail1 tail vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u  ; eight load units, 160 uA, so each miller capacitor slews at 80 uA
xtail2 tail vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u

* input pair, abba order
xinp1 foldp inp tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; 80 uA a side at gm/id 16 (tt), so vsg stays under 0.57 V at ss_cold; bulk on tail
xinn1 foldn inn tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xinn2 foldn inn tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xinp2 foldp inp tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xinp3 foldp inp tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xinn3 foldn inn tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xinn4 foldn inn tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xinp4 foldp inp tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xinp5 foldp inp tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xinn5 foldn inn tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xinn6 foldn inn tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xinp6 foldp inp tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xinp7 foldp inp tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xinn7 foldn inn tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xinn8 foldn inn tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xinp8 foldp inp tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* overload steering
* When a hold lifts the summing nodes past the input pair's range, as with a clock held in hold while
* the supply rises, the tail current moves to these devices, so the fold nodes keep their share and the
* common-mode loop keeps control of the first stage in either phase. steer sits at 0.37 vdd, above the
* summing nodes in normal operation and below the level at which the tail runs out of headroom at ss_cold.
xsteerp1 foldp steer tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; a quarter of the pair, enough for the fold nodes' share at ss_cold; more moves the settling
xsteern1 foldn steer tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xsteern2 foldn steer tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xsteerp2 foldp steer tail tail sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xrsteertop vdd steer vss rhigh w=0.5u l=64u b=0  ; 190 kohm, 4 uA
xrsteerbot steer vss vss rhigh w=0.5u l=37.6u b=0  ; 110 kohm
xcsteer steer vss cap_cmim w=14u l=14u  ; 0.3 pF against tail kicks

* pmos loads, abba order
xloadp1 topp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; half load unit, 80 uA a side, so the cascode stays on with the whole tail in one fold node
xloadn1 topn vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xloadn2 topn vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xloadp2 topp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xloadp3 topp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xloadn3 topn vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xloadn4 topn vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xloadp4 topp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xloadp5 topp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xloadn5 topn vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xloadn6 topn vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xloadp6 topp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xloadp7 topp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xloadn7 topn vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xloadn8 topn vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xloadp8 topp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* pmos cascodes
xcasp firstp vbpc topp vdd sg13_lv_pmos w=32u l=0.3u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; four times the bias cascode, gm/id 13 at tt
xcasn firstn vbpc topn vdd sg13_lv_pmos w=32u l=0.3u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* nmos cascodes
xcanp firstp vbnc foldp vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; four times the bias cascode, L 0.5 for gm/gds 22 at ss_hot
xcann firstn vbnc foldn vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* sinks on vbn, abba order
xsinkp1 foldp vbn vss vss sg13_lv_nmos w=7u l=1u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u  ; 140 uA a side in 3.5 um fingers, long for matching
xsinkn1 foldn vbn vss vss sg13_lv_nmos w=7u l=1u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xsinkn2 foldn vbn vss vss sg13_lv_nmos w=7u l=1u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xsinkp2 foldp vbn vss vss sg13_lv_nmos w=7u l=1u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xsinkp3 foldp vbn vss vss sg13_lv_nmos w=7u l=1u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xsinkn3 foldn vbn vss vss sg13_lv_nmos w=7u l=1u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xsinkn4 foldn vbn vss vss sg13_lv_nmos w=7u l=1u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xsinkp4 foldp vbn vss vss sg13_lv_nmos w=7u l=1u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xsinkp5 foldp vbn vss vss sg13_lv_nmos w=7u l=1u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xsinkn5 foldn vbn vss vss sg13_lv_nmos w=7u l=1u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xsinkn6 foldn vbn vss vss sg13_lv_nmos w=7u l=1u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xsinkp6 foldp vbn vss vss sg13_lv_nmos w=7u l=1u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xsinkp7 foldp vbn vss vss sg13_lv_nmos w=7u l=1u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xsinkn7 foldn vbn vss vss sg13_lv_nmos w=7u l=1u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xsinkn8 foldn vbn vss vss sg13_lv_nmos w=7u l=1u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xsinkp8 foldp vbn vss vss sg13_lv_nmos w=7u l=1u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u

* sinks on cmc
xsharep1 foldp cmc vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; short for a light cmc node, 20 uA a side when cmc sits on the cmfb mirror
xsharen1 foldn cmc vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsharen2 foldn cmc vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsharep2 foldp cmc vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* lift sources, on in track while cmhigh is up
* Once the outputs have reached the supply, every hold lifts the summing nodes past the input pair's
* range, and in track the shares on cmc free only 20 uA a side, too little to bring the first stage
* back within a track at ss_cold. The lift works in track only, so its overshoot never reaches the
* summing nodes through Cs.
xliftsrcp liftp vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u  ; 120 uA
xlifttrackp liftgp p1 liftp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xliftp foldp cmhigh liftgp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xliftcapp liftgp vss cap_cmim w=3.8u l=3.8u  ; 23 fF, so the fall of cmhigh cannot pull the floating node between the switches below ground
xliftsrcn liftn vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
xlifttrackn liftgn p1 liftn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xliftn foldn cmhigh liftgn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xliftcapn liftgn vss cap_cmim w=3.8u l=3.8u

* hold-phase sinks
* In hold the summing nodes sit about 80 mV below vcmi, and the longer tail vsd adds about 1 uA a side.
* These sinks take that back in hold only, so cmc needs the same value in both phases.
xholdsinkp holdp vbn vss vss sg13_lv_nmos w=0.42u l=1u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xholdgatep foldp p1b holdp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdsinkn holdn vbn vss vss sg13_lv_nmos w=0.42u l=1u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xholdgaten foldn p1b holdn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* first-stage outputs tied in track
xtien firstp p1 firstn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtiep firstp p1b firstn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output stage
xdrvp outp firstp vss vss sg13_lv_nmos w=48u l=0.2u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u  ; 550 uA, gm/id 10 at ss_hot for the second pole
xdrvn outn firstn vss vss sg13_lv_nmos w=48u l=0.2u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
xsrcp outp vbp vdd vdd sg13_lv_pmos w=220u l=0.5u ng=110 as=42.4p ad=41.8p ps=266.4u pd=261.8u  ; 27.5 load units, so the pull-up outruns the 80 uA that the first stage puts into Cc
xsrcn outn vbp vdd vdd sg13_lv_pmos w=220u l=0.5u ng=110 as=42.4p ad=41.8p ps=266.4u pd=261.8u

* miller compensation
xccp outp millerp cap_cmim w=19.9u l=19.9u  ; 0.6 pF, against 1 pF per side on the outputs; 0.5 pF left 49 deg at ss_cold
xccn outn millern cap_cmim w=19.9u l=19.9u
xrzp millerp firstp vss rppd w=1u l=3.4u b=0  ; 0.94 kohm: the zero sits below the crossing; more lifts the crossing onto the higher poles and leaves a slow doublet in the step, less loses the zero's lead
xrzn millern firstn vss rppd w=1u l=3.4u b=0

* wire estimates
xwoutp outp vss cparasitic c=20f
xwoutn outn vss cparasitic c=20f
xwfirstp firstp vss cparasitic c=10f
xwfirstn firstn vss cparasitic c=10f
xwfoldp foldp vss cparasitic c=10f
xwfoldn foldn vss cparasitic c=10f
xwtail tail vss cparasitic c=10f

.ends ota
