.subckt cmfb vdd vss outp outn cmc vocm vbn p1 p1b p2 p2b

* sensing capacitors
xcsp outp cmc cap_cmim w=11.55u l=11.55u  ; 0.2 pF, about 0.4 of the cmc gate load
xcsn outn cmc cap_cmim w=11.55u l=11.55u

* refresh capacitors
xcrp topp botp cap_cmim w=11.55u l=11.55u  ; 0.2 pF, about a fifth of the cmc charge per cycle
xcrn topn botn cap_cmim w=11.55u l=11.55u

* share in track
xsop outp p1 topp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; transmission gate, output swing
xsopp outp p1b topp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xson outn p1 topn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsonp outn p1b topn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xscp cmc p1 botp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; cmc near 0.3 V
xscn cmc p1 botn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* refresh in hold
xsrp vocm p2 topp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrpp vocm p2b topp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrn vocm p2 topn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrnp vocm p2b topn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsbp vbn p2 botp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsbn vbn p2 botn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire estimates
xwc cmc vss cparasitic c=10f  ; wire estimate

.ends cmfb
