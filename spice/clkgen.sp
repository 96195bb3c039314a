.subckt clkgen vdd vss clk p1 p1b p1e p1eb p2 p2b

* track gate
xtracktopn track_n p2b track_stack vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; on top so a falling clk cannot pump the stack node below ground
xtrackbotn track_stack clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; narrower than the top device, limits the stack dip
xtrackbotp track_n clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; sets the sampling edge, kick 27 mV at ss_cold
xtracktopp track_n p2b vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; holds track_n while clk rises in hold

* early phase
xearlyn p1e track_n vss vss sg13_lv_nmos w=36u l=0.13u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u ; 90 ps fall into the bottom-plate gates at ss
xearlyp p1e track_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; slow rise is harmless
xearlypassn p1eb vdd track_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; p1eb carries wire load only
xearlypassp p1eb vss track_n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; p1eb carries wire load only

* late phase
* The rppd sets the p1e to p1 lead. It was tuned for 140 fF of other load on p1,
* and a lighter p1 needs a longer resistor to keep 100 ps at ff_hot.
xlateres track_n late_n vss rppd w=0.5u l=6.8u b=0
xlaten p1 late_n vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 111 ps behind p1e at ff_hot
xlatep p1 late_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; kept small, kick on p1 below 20 mV

* late complement
xclockres clk clk_late vss rppd w=0.5u l=8u b=0
xlatebtopn p1b p2b lateb_stack vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; p1b falls only once p2b is up
xlatebbotn lateb_stack clk_late vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; rc on clk lines p1b up with p1
xlatebbotp p1b clk_late vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u ; rising p1b starts the hold gate
xlatebtopp p1b p2b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; holds p1b against the hold gate kick

* hold gate
xclockn clk_n clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; light load on clk
xclockp clk_n clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; light load on clk
xclockcap clk_n vss cap_cmim w=5u l=5u
xholdtopn hold_n p1b hold_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; late input on top
xholdbotn hold_stack clk_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; no wider than the top device
xholdbotp hold_n clk_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; slow end of hold keeps p2 from dipping below ground
xholdtopp hold_n p1b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; keeps the kick on hold_n small

* hold phase
xholdn p2 hold_n vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; holds p2 low as the flip gates turn off
xholdp p2 hold_n vdd vdd sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u ; p2 at 760 ps after clk at ss_cold
xholdbn p2b p2 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; p2b trails p2, so track never overlaps hold
xholdbp p2b p2 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; p2b trails p2, so track never overlaps hold

* The flip nmos turning on lifts xp by about 100 mV before p2b falls, and that
* couples into p2b through the pmos overlap. The 0.6 pF keeps the kick within limits.
xholdcap p2b vss cap_cmim w=20u l=20u

.ends clkgen
