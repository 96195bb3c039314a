.subckt cmfb vdd vss outp outn cmc vocm vbn p1 p1b p2 p2b

* sensing capacitors
xcsp outp cmc cap_cmim w=16.33u l=16.33u  ; 0.4 pF, about 0.8 of the cmc gate load, so the common mode settles within 2 mV of vocm in a hold
xcsn outn cmc cap_cmim w=16.33u l=16.33u

* refresh capacitors
xcrp topp botp cap_cmim w=16.33u l=16.33u  ; 0.4 pF, equal to the sensing capacitor
xcrn topn botn cap_cmim w=16.33u l=16.33u

* share in track
xsop outp p1 topp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; transmission gate, output swing; small, since its channel charge lands on 0.2 pF as common-mode offset
xsopp outp p1b topp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xson outn p1 topn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsonp outn p1b topn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xscp cmc p1 botp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; cmc near 0.38 V, nmos alone
xscn cmc p1 botn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* refresh in hold
xsrp vocm p2 topp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsrpp vocm p2b topp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsrn vocm p2 topn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsrnp vocm p2b topn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsbp vbn p2 botp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsbn vbn p2 botn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire estimates
xwc cmc vss cparasitic c=10f  ; wire estimate

.ends cmfb
