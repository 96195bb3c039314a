.subckt holdsw vdd vss xp xn sp sn outp outn vcmi p1 p1b p1e p1eb p2 p2b

* bottom-plate switches
xbottomp sp p1e vcmi vss sg13_lv_nmos w=180u l=0.13u ng=36 as=35.7p ad=34.2p ps=204.3u pd=193.7u ; 19 ohm at ss_cold with vcmi at 0.35 v
xbottomn sn p1e vcmi vss sg13_lv_nmos w=180u l=0.13u ng=36 as=35.7p ad=34.2p ps=204.3u pd=193.7u ; same as p side, so injection stays common mode

* flip-around gates
xflipnp xp p2 outp vss sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u ; carries the low half of the swing
xflippp xp p2b outp vdd sg13_lv_pmos w=180u l=0.13u ng=36 as=35.7p ad=34.2p ps=204.3u pd=193.7u ; 87 ohm worst case at ss_hot, near mid-rail
xflipnn xn p2 outn vss sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u ; carries the low half of the swing
xflippn xn p2b outn vdd sg13_lv_pmos w=180u l=0.13u ng=36 as=35.7p ad=34.2p ps=204.3u pd=193.7u ; 87 ohm worst case at ss_hot, near mid-rail

* output reset
xresetn outp p1 outn vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; equalizes only
xresetp outp p1b outn vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 3.5 kohm at ss_cold mid-rail, still four time constants per track

.ends holdsw
