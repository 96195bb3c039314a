* bootstrapped input switch

.subckt bootswitch vdd vss vin vout p1 p1b

* main switch
xmain vout gate vin bottom sg13_lv_nmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u ; 20 ohm at tt, 31 ohm at ss_hot top of range
xmainwell bottom vdd vss isolbox l=11.7u w=7.9u ; isolated p-well under xmain, the drawn box

* bootstrap capacitor and its bottom plate
xboot top bottom cap_cmim w=22.5u l=22.5u ; 763 fF, r = 0.805 at tt against the 185 fF that the extracted gate and top carry
xtie vin gate bottom bottom sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; weak on purpose, bottom and gate rise over 0.5 ns
xfollow pgate gate bottom bottom sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds pgate on vin once boosted
xtiewell bottom vdd vss isolbox l=8.1u w=6.9u ; shared p-well of xtie and xfollow, the drawn box
xground bottom groundgate vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; small, so the bottom plate falls slowly enough for xcharge to hold top at vdd
xgroundlate bottom groundlate vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; holds the bottom plate against top charge sharing at track start

* top plate charge and gate connection
xcharge top gate vdd top sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; holds top within 0.12 V of vdd while the bottom plate falls, its n-well is on top
xconnect gate pgate top top sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; shares top with the gate in 0.2 ns, before xground lets go
xpgatecap pgate vss cap_cmim w=3u l=3u ; 14 fF, so the p1 kick through xopen at track start keeps pgate below the stress limit with bcs capacitors
xstart pgate p1 bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides xpark at track start
xpark pgate gate vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; keeps xconnect off in hold
xopen pgate p1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; opens xconnect as hold starts, so top keeps its charge while the gate falls

* gate discharge
xprotect gate vdd guard guard sg13_lv_nmos w=40u l=0.2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; L 0.2 for its lower threshold, guard sits near vdd - 0.47 V at ss_cold
xdischarge guard p1b vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; the bottom plate must fall before the plate is taken to the output, and a wider device raises xprotect's drain-source voltage at ss_cold
xguard guard p1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; guard held at vdd in track
xguardcap guard vss cap_cmim w=3.2u l=3.2u ; 15 fF against clock kick above vdd
xguardwell guard vdd vss isolbox l=10.2u w=8.9u ; isolated p-well of xprotect, the drawn box

* bottom plate release
* groundgate is taken from guard rather than from a delayed clock, so xground waits for the
* gate to fall at every corner and no fast logic edge couples onto the bottom plate devices.
xreleasep groundgate guard vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; guard moves slowly, so no overshoot
xreleasen groundgate guard vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter on guard
xgroundcap groundgate vss cap_cmim w=4.5u l=4.5u ; 30 fF
xlatedelay groundgate groundlate vss rppd w=0.5u l=24u b=0 ; 12.5 kohm, xgroundlate lets go about 0.5 ns after xground
xgroundlatecap groundlate vss cap_cmim w=4.5u l=4.5u ; 30 fF

* power-up hold
* Below about 0.6 V the clock and release logic cannot set the hold state, so the divider keeps
* both plates of the uncharged Cb near vdd/2, inside the junction window of xmain and xcharge.
xbleedlow bottom vss vss rppd w=0.5u l=384u b=0 ; 200 kohm, at most 3 uA from the input in track
xbleedhigh vdd bottom vss rppd w=0.5u l=384u b=0 ; 200 kohm, 6 uA into xground in hold
xsensep holdfast guard vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L 0.2 for a lower threshold than xcharge, so holdfast rises first during power-up
xsensen holdfast guard vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter on guard
xholdfastcap holdfast vss cap_cmim w=3.6u l=3.6u ; 20 fF, so the fast fall of guard at hold start cannot pull holdfast below ground through the overlap of xsensep and xsensen
xgroundearly bottom holdfast vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; L 1 for a 0.35 V threshold, sinks xcharge at 0.55 V yet slower than xground at full supply

.ends bootswitch
