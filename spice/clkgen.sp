.subckt clkgen vdd vss clk p1 p1b p1e p1eb p2 p2b

* early phase
xearlyinn early_n clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xearlyinp early_n clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; sets the sampling edge
xearlycap early_n vss cap_cmim w=4u l=4u ; holds the clk kick on early_n near 25 mV at ss_cold
xearlyn p1e early_n vss vss sg13_lv_nmos w=36u l=0.13u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u ; 90 to 100 ps fall into the bottom-plate gates at ss
xearlyp p1e early_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xearlypassn p1eb vdd early_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; p1eb carries wire load only
xearlypassp p1eb vss early_n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* track gate
xtracktopn track_n p2b track_stack vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; on top so a falling clk cannot pump the stack node below ground
xtrackbotn track_stack clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; narrower than the top device, limits the stack dip
xtrackbotp track_n clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xtracktopp track_n p2b vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; holds track_n while clk rises in hold
xtrackcap track_n vss cap_cmim w=4u l=4u

* late phase
xlateres track_n late_n vss rppd w=0.5u l=8u b=0 ; p1 falls 102 ps after p1e at ff_hot
xlaten p1 late_n vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xlatep p1 late_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xlatecap p1 vss cap_cmim w=8.2u l=8.2u ; the gates on p1 are small, and without this its kick passes 40 mV at ss_cold

* late complement
xclockres clk clk_late vss rppd w=0.5u l=10u b=0 ; p1b follows p1, p2 still by 0.77 ns at ss_cold
xlatebtopn p1b p2b lateb_stack vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; p1b falls only once p2b is up
xlatebbotn lateb_stack clk_late vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; rc on clk lines p1b up with p1
xlatebbotp p1b clk_late vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; rising p1b starts the hold gate
xlatebtopp p1b p2b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; holds p1b against the hold gate kick
xlatebcap p1b vss cap_cmim w=7.1u l=7.1u ; same for p1b

* clamp sense
* hold ends only once p1e is up, so sp and sn already sit on vcmi when the flip gates let go and
* the flip and bootstrap kicks land on the whole 1 pF of Cs, not on Cs in series with the summing
* node, which lifted a plate held at the top of the range by 0.3 V
xclampn clamped_n p1e vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xclampp clamped_n p1e vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; rises before p1b so hold_n is not pumped
xclampcap clamped_n vss cap_cmim w=6u l=6u

* hold gate
xholdtopn hold_n p1b hold_stack vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; late input on top
xholdbotn hold_stack clamped_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; no wider than the top device
xholdbotp hold_n clamped_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; slow end of hold keeps p2 from dipping below ground
xholdtopp hold_n p1b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; keeps the kick on hold_n small
xholdgatecap hold_n vss cap_cmim w=5.2u l=5.2u ; also gives the bootstrap bottom plates time to reach vss before p2 moves the plates

* hold phase
xholdn p2 hold_n vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; holds p2 low as the flip gates turn off
xholdp p2 hold_n vdd vdd sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xholdbn p2b p2 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; p2b trails p2, so track never overlaps hold
xholdbp p2b p2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; narrow, so its channel kicks p2b less as p2 rises

* The flip nmos turning on lifts xp by about 100 mV before p2b falls, and that
* couples into p2b through the pmos overlap. The 0.6 pF keeps the kick within limits.
xholdcap p2b vss cap_cmim w=20u l=20u

.ends clkgen
