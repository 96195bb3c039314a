.subckt bias vdd vss ibias vcmi vocm vbp vbpc vbn vbnc vbcm

* nmos reference
xrtie ibias vbnc vss rppd w=1u l=0.5u b=0  ; ties the pin to vbnc, carries no current
xrref ibias vbn vss rppd w=0.5u l=14u b=0  ; sets sink vds near 0.15 V at 20 uA
xrefc vbn ibias nsrc vss sg13_lv_nmos w=6.4u l=0.35u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u  ; nmos cascode density
xref nsrc vbn vss vss sg13_lv_nmos w=4.8u l=0.5u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u  ; sink density, 20 uA

* pmos reference
xmirc vbpc vbnc nmir vss sg13_lv_nmos w=6.4u l=0.35u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u  ; copy of the nmos reference
xmir nmir vbn vss vss sg13_lv_nmos w=4.8u l=0.5u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u  ; 20 uA
xrpref vbp vbpc vss rppd w=0.5u l=14u b=0  ; sets load vsd near 0.15 V
xprefc vbp vbpc psrc vdd sg13_lv_pmos w=16u l=0.25u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; pmos cascode density
xpref psrc vbp vdd vdd sg13_lv_pmos w=16u l=0.35u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; load density, 20 uA

* common-mode reference, a quarter of one ota half
* The diode on the cascode drain gives the cmc gate voltage that balances the fold node, which the
* cmfb refresh takes as its bottom-plate level.
xrtail1 rtail vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; tail unit, 25 uA
xrtail2 rtail vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xrin1 rfold vcmh rtail rtail sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; input unit, gives the tail its ota vsd in hold
xrin2 rfold vcmh rtail rtail sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xrload1 rtop vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; load unit
xrload2 rtop vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xrcasp vbcm vbpc rtop vdd sg13_lv_pmos w=40u l=0.25u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; cascode unit
xrcann vbcm vbnc rfold vss sg13_lv_nmos w=16u l=0.35u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; cascode unit
xrsink1 rfold vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  ; sink on vbn, as in the ota
xrsink2 rfold vbcm vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  ; sink on the diode, stands for cmc
xcvbcm vbcm vss cap_cmim w=44.7u l=44.7u  ; 3 pF against the cmfb refresh kick

* reference divider
xrtop vdd vocm vss rppd w=1u l=11.52u b=0  ; 3 kohm, 200 uA so the refresh kicks recover within a period
xrbot vocm vss vss rppd w=1u l=11.52u b=0  ; equal pair, vocm at vdd/2 and apart from the vcmi kicks
xrcmtop vdd vcmi vss rppd w=1u l=16.32u b=0  ; 4.25 kohm
xrcmbot vcmi vss vss rppd w=1u l=6.72u b=0  ; 1.75 kohm, vcmi at 0.29 vdd

* replica input at the summing-node level in hold, which the bottom-plate switch charge leaves near 0.24 vdd
xrhtop vdd vcmh vss rppd w=0.5u l=73u b=0  ; 38 kohm
xrhbot vcmh vss vss rppd w=0.5u l=23u b=0  ; 12 kohm
xchold vcmh vss cap_cmim w=25.8u l=25.8u  ; 1 pF

* decoupling
xccmi vcmi vss cap_cmim w=73u l=73u  ; 8 pF against the bottom-plate switch kick
xcocm vocm vss cap_cmim w=51.6u l=51.6u  ; 4 pF against the cmfb refresh kick
xcvbn vbn vss cap_cmim w=25.8u l=25.8u  ; 1 pF against the sink drain kick

.ends bias
