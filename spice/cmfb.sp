.subckt cmfb vdd vss outp outn cmc vocm vbcm p1 p1b p2 p2b

* sensing capacitors
xcsp outp cmc cap_cmim w=16.33u l=16.33u  ; 0.4 pF, about 0.8 of the cmc gate load, so the common mode settles within 2 mV of vocm in a hold
xcsn outn cmc cap_cmim w=16.33u l=16.33u

* refresh capacitors
xcrp topp botp cap_cmim w=16.33u l=16.33u  ; 0.4 pF, equal to the sensing capacitor
xcrn topn botn cap_cmim w=16.33u l=16.33u

* share in track
xsop outp p1 topp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; transmission gate, wide enough that Cr follows the outputs in a track at ss_cold
xsopp outp p1b topp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xson outn p1 topn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsonp outn p1b topn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xscp cmc p1 botp cmc sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bulk on cmc in its own p-well, since at ss_cold the body effect leaves the switch almost off
xscn cmc p1 botn cmc sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* refresh in hold
xsrp vocm p2 topp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrpp vocm p2b topp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrn vocm p2 topn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrnp vocm p2b topn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsbp vbcm p2 botp vbcm sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xscp, bulk on vbcm
xsbn vbcm p2 botn vbcm sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsharewell cmc vdd vss isolbox w=4u l=4u  ; p-well of xscp and xscn
xrefreshwell vbcm vdd vss isolbox w=4u l=4u  ; p-well of xsbp and xsbn

* wire estimates
xwc cmc vss cparasitic c=10f  ; wire estimate

.ends cmfb
