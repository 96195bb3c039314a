.subckt nextstage vdd vss clk outp outn
xclock vdd vss clk q1 q1b q1e q1eb q2 q2b clkgen

* the next stage's own hold switches, for the gate load on its phases
* summing nodes and vcmi sit on their own quiet node, because q1e is high while q2b rises and a
* node shared with the plates would carry the flip gate kick into q1e
xhold vdd vss idle idle rest rest idle idle rest q1 q1b q1e q1eb q2 q2b holdsw
ridletop vdd idle 10k
ridlebottom idle vss 10k
xidlecap idle vss cap_cmim w=25.82u l=25.82u
rrest idle rest 10k
xrestcap rest vss cap_cmim w=25.82u l=25.82u

* the next stage's bootstrapped switches, as their gate load on q1 and q1b
xbootp q1 vss cap_cmim w=6.3u l=6.3u
xbootn q1b vss cap_cmim w=6.3u l=6.3u

* sampling switches, closed in this stage's hold
xnp outp q2 plate_p vss sg13_lv_nmos w=8u l=0.13u ng=4 as=0.92p ad=0.76p ps=10.3u pd=8.76u
xpp outp q2b plate_p vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=1.6p ad=1.52p ps=20.4u pd=17.52u
xnn outn q2 plate_n vss sg13_lv_nmos w=8u l=0.13u ng=4 as=0.92p ad=0.76p ps=10.3u pd=8.76u
xpn outn q2b plate_n vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=1.6p ad=1.52p ps=20.4u pd=17.52u

* 1 pF per side; the plate floats in track and keeps the previous sample
xcp plate_p vss cap_cmim w=25.82u l=25.82u
xcn plate_n vss cap_cmim w=25.82u l=25.82u
.ends
