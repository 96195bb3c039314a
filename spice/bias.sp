.subckt bias vdd vss ibias vcmi vocm vcms vbp vbpc vbn vbnc

* nmos reference
xrtie ibias vbnc vss rppd w=1u l=0.5u b=0  ; ties the pin to vbnc, carries no current
xrref ibias vbn vss rppd w=0.5u l=17.8u b=0  ; 9.3 kohm, sink vds about 40 mV above its vdsat
xrefc vbn ibias nsrc vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; density of the ota nmos cascode
xref nsrc vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; density of the ota sinks, 20 uA

* pmos reference
xmirc vbpc vbnc nmir vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; copy of the nmos reference
xmir nmir vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrpref vbp vbpc vss rppd w=0.5u l=22.6u b=0  ; 11.8 kohm, load vsd at its vdsat where the ff_hot cascode still has room
xprefc vbp vbpc psrc vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; density of the ota pmos cascode
xpref psrc vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; load unit, 20 uA

* reference dividers
xrtop vdd vocm vss rppd w=0.5u l=61.5u b=0  ; 32 kohm, under 25 uA at 1.32 V with bcs
xrbot vocm vss vss rppd w=0.5u l=61.5u b=0
xrcmtop vdd vcmi vss rppd w=0.5u l=81.9u b=0  ; 42.6 kohm
xrcmbot vcmi vss vss rppd w=0.5u l=33.45u b=0  ; 17.4 kohm, vcmi at 0.29 vdd
xrcstop vdd vcms vss rppd w=0.5u l=81.9u b=0  ; copy of the vcmi divider for the cmfb, away from the bottom-plate kicks
xrcsbot vcms vss vss rppd w=0.5u l=33.45u b=0

* decoupling
xccmi vcmi vss cap_cmim w=73u l=73u  ; 8 pF against the bottom-plate switch kick
xcocm vocm vss cap_cmim w=51.6u l=51.6u  ; 4 pF against the cmfb refresh kick
xccms vcms vss cap_cmim w=57.7u l=57.7u  ; 5 pF, so vcms follows a supply ramp as slowly as vocm and the refresh stores the right shift
xcvbn vbn vss cap_cmim w=25.8u l=25.8u
xcvbnc vbnc vss cap_cmim w=25.8u l=25.8u
xcvbp vbp vdd cap_cmim w=36.5u l=36.5u  ; 2 pF to vdd, so supply steps reach the load gates too
xcvbpc vbpc vdd cap_cmim w=25.8u l=25.8u

.ends bias
