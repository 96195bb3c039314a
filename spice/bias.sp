.subckt bias vdd vss ibias vcmi vocm vbp vbpc vbn vbnc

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

* reference divider
xrtop vdd vocm vss rppd w=1u l=11.52u b=0  ; 3 kohm, 200 uA so the switch kicks recover within a period
xrmid vocm vcmi vss rppd w=1u l=4.8u b=0  ; 1.25 kohm
xrbot vcmi vss vss rppd w=1u l=6.72u b=0  ; 1.75 kohm

* decoupling
xccmi vcmi vss cap_cmim w=73u l=73u  ; 8 pF against the bottom-plate switch kick
xcocm vocm vss cap_cmim w=51.6u l=51.6u  ; 4 pF against the cmfb refresh kick
xcvbn vbn vss cap_cmim w=25.8u l=25.8u  ; 1 pF against the cmfb refresh kick

.ends bias
