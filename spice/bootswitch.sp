* bootstrapped input switch

.subckt bootswitch vdd vss vin vout p1 p1b

* main switch
xmain vout gate vin bottom sg13_lv_nmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u ; 22 ohm at tt, 34 ohm at ss_hot top of range
xmainwell bottom vdd vss isolbox w=10u l=8u ; isolated p-well under xmain
xgatewire gate vss cparasitic c=6f ; wire estimate, gate line along xmain

* bootstrap capacitor and its bottom plate
xboot top bottom cap_cmim w=20.8u l=20.8u ; 650 fF, r near 0.8 against about 170 fF on the gate
xtopwire top vss cparasitic c=2f ; wire estimate
xtie vin gate bottom bottom sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; weak on purpose, bottom and gate rise over 0.5 ns
xfollow pgate gate bottom bottom sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds pgate on vin once boosted
xtiewell bottom vdd vss isolbox w=7u l=6u ; shared p-well of xtie and xfollow
xground bottom groundgate vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; grounds the bottom plate once the gate has fallen
xgroundlate bottom groundlate vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; holds the bottom plate against top charge sharing at track start

* top plate charge and gate connection
xcharge top gate vdd top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; returns top to vdd early in hold
xconnect gate pgate top top sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; shares top with the gate in 0.2 ns, before xground lets go
xstart pgate p1 bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides xpark at track start
xpark pgate gate vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; keeps xconnect off in hold

* gate discharge
xprotect gate vdd guard guard sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; bulk on guard and wide, so guard stays near vdd - vth in discharge
xdischarge guard p1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sets the discharge rate
xguard guard p1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; guard held at vdd in track
xguardcap guard vss cap_cmim w=3.2u l=3.2u ; 15 fF against clock kick above vdd
xguardwell guard vdd vss isolbox w=8u l=6u ; isolated p-well of xprotect

* bottom plate release
xreleasedelay p1 p1slow vss rppd w=0.5u l=1u b=0 ; 0.6 kohm, filters clock kick into the inverter chain
xslowcap p1slow vss cap_cmim w=2.6u l=2.6u ; 10 fF
xsharpenp1 sharp p1slow vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; restores a fast edge
xsharpenn1 sharp p1slow vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores a fast edge
xsharpcap sharp vss cap_cmim w=2.6u l=2.6u ; 10 fF against the inverter overshoot above vdd
xsharpenp2 delayed sharp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; buffer
xsharpenn2 delayed sharp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; buffer
xdelayedcap delayed vss cap_cmim w=2.6u l=2.6u ; 10 fF against the inverter overshoot above vdd
xlatedelay delayed delayedslow vss rppd w=0.5u l=19u b=0 ; 10 kohm, with xlatecap about 0.3 ns more
xlatecap delayedslow vss cap_cmim w=2.6u l=2.6u ; 10 fF
xlatep1 latebar delayedslow vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; restores a fast edge
xlaten1 latebar delayedslow vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores a fast edge
xlatep2 late latebar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; buffer
xlaten2 late latebar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; buffer

* xground turns on 0.2 ns into hold, xgroundlate turns off 0.5 ns into track
xreleasep groundgate delayed vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives xground
xreleasen groundgate delayed vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds xground off against the falling bottom plate
xgroundcap groundgate vss cap_cmim w=4.5u l=4.5u ; 30 fF against the inverter overshoot above vdd
xreleaselatep groundlate late vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives xgroundlate
xreleaselaten groundlate late vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds xgroundlate off against the falling bottom plate
xgroundlatecap groundlate vss cap_cmim w=4.5u l=4.5u ; 30 fF against the inverter overshoot above vdd

.ends bootswitch
