.subckt clkgen vdd vss clk p1 p1b p1e p1eb p2 p2b
xtracktopn track_n p2b track_stack vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xtrackbotn track_stack clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xtrackbotp track_n clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xtracktopp track_n p2b vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xearlyn p1e track_n vss vss sg13_lv_nmos w=36u l=0.13u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
xearlyp p1e track_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xearlypassn p1eb vdd track_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xearlypassp p1eb vss track_n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlateres track_n late_n vss rppd w=0.5u l=6.8u b=0
xlaten p1 late_n vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xlatep p1 late_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xclockres clk clk_late vss rppd w=0.5u l=8u b=0
xlatebtopn p1b p2b lateb_stack vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xlatebbotn lateb_stack clk_late vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xlatebbotp p1b clk_late vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
xlatebtopp p1b p2b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xclockn clk_n clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xclockp clk_n clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xholdtopn hold_n p1b hold_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xholdbotn hold_stack clk_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xholdbotp hold_n clk_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xholdtopp hold_n p1b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xholdn p2 hold_n vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xholdp p2 hold_n vdd vdd sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xholdbn p2b p2 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xholdbp p2b p2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xload_clk_n clk_n vss cap_cmim w=5u l=5u
xload_p2b p2b vss cap_cmim w=10u l=10u
.ends clkgen
