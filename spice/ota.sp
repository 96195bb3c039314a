.subckt ota vdd vss inp inn outp outn cmc vbp vbpc vbn vbnc

* tail
xtail1 tail vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; 320 um for 400 uA, same unit as the loads
xtail2 tail vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xtail3 tail vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xtail4 tail vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xtail5 tail vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xtail6 tail vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xtail7 tail vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xtail8 tail vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xtail9 tail vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xtail10 tail vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xtail11 tail vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xtail12 tail vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xtail13 tail vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xtail14 tail vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xtail15 tail vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xtail16 tail vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* input pair, abba order
xinp1 foldn inp tail tail sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; gm/id 15 at tt, bulk on tail for headroom
xinn1 foldp inn tail tail sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xinn2 foldp inn tail tail sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xinp2 foldn inp tail tail sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xinp3 foldn inp tail tail sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xinn3 foldp inn tail tail sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xinn4 foldp inn tail tail sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xinp4 foldn inp tail tail sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xinp5 foldn inp tail tail sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xinn5 foldp inn tail tail sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xinn6 foldp inn tail tail sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xinp6 foldn inp tail tail sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xinp7 foldn inp tail tail sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xinn7 foldp inn tail tail sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xinn8 foldp inn tail tail sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xinp8 foldn inp tail tail sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* pmos loads, abba order
xloadp1 topp vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; 200 uA per side, same unit as tail
xloadn1 topn vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xloadn2 topn vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xloadp2 topp vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xloadp3 topp vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xloadn3 topn vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xloadn4 topn vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xloadp4 topp vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xloadp5 topp vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xloadn5 topn vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xloadn6 topn vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xloadp6 topp vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xloadp7 topp vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xloadn7 topn vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xloadn8 topn vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xloadp8 topp vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* pmos cascodes
xcasp1 outp vbpc topp vdd sg13_lv_pmos w=40u l=0.25u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; gm/id 16, L 0.25 for output resistance
xcasp2 outp vbpc topp vdd sg13_lv_pmos w=40u l=0.25u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xcasp3 outp vbpc topp vdd sg13_lv_pmos w=40u l=0.25u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xcasp4 outp vbpc topp vdd sg13_lv_pmos w=40u l=0.25u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xcasn1 outn vbpc topn vdd sg13_lv_pmos w=40u l=0.25u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xcasn2 outn vbpc topn vdd sg13_lv_pmos w=40u l=0.25u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xcasn3 outn vbpc topn vdd sg13_lv_pmos w=40u l=0.25u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xcasn4 outn vbpc topn vdd sg13_lv_pmos w=40u l=0.25u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* nmos cascodes
xcanp1 outp vbnc foldp vss sg13_lv_nmos w=16u l=0.35u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; gm/id 16, folding pole near 1 GHz
xcanp2 outp vbnc foldp vss sg13_lv_nmos w=16u l=0.35u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xcanp3 outp vbnc foldp vss sg13_lv_nmos w=16u l=0.35u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xcanp4 outp vbnc foldp vss sg13_lv_nmos w=16u l=0.35u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xcann1 outn vbnc foldn vss sg13_lv_nmos w=16u l=0.35u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xcann2 outn vbnc foldn vss sg13_lv_nmos w=16u l=0.35u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xcann3 outn vbnc foldn vss sg13_lv_nmos w=16u l=0.35u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xcann4 outn vbnc foldn vss sg13_lv_nmos w=16u l=0.35u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* nmos sinks, abba order, odd units on cmc
xsinkp1 foldp cmc vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  ; 400 uA per side, half the current under cmfb control
xsinkn1 foldn cmc vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xsinkn2 foldn vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xsinkp2 foldp vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xsinkp3 foldp cmc vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xsinkn3 foldn cmc vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xsinkn4 foldn vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xsinkp4 foldp vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xsinkp5 foldp cmc vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xsinkn5 foldn cmc vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xsinkn6 foldn vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xsinkp6 foldp vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xsinkp7 foldp cmc vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xsinkn7 foldn cmc vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xsinkn8 foldn vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xsinkp8 foldp vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* wire estimates
xwop outp vss cparasitic c=20f  ; wire estimate
xwon outn vss cparasitic c=20f  ; wire estimate
xwfp foldp vss cparasitic c=10f  ; wire estimate
xwfn foldn vss cparasitic c=10f  ; wire estimate
xwt tail vss cparasitic c=10f  ; wire estimate

.ends ota
