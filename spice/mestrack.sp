.subckt mestrack vdd vss clk ibias inp inn outp outn

xclock vdd vss clk p1 p1b p1e p1eb p2 p2b clkgen
xbias vdd vss ibias vcmi vocm vcms vbp vbpc vbn vbnc bias
xsampler vdd vss inp inn xp xn sp sn p1 p1b sampler
xhold vdd vss xp xn sp sn outp outn vcmi p1 p1b p1e p1eb p2 p2b holdsw
xamp vdd vss sn sp outp outn cmc cmhigh p1 p1b vbp vbpc vbn vbnc ota
xcmfb vdd vss outp outn cmc cmhigh vocm vcms vbp vbnc p1e p1eb p1 p1b p2 p2b cmfb

* wire estimates between blocks
xwsp sp vss cparasitic c=8f
xwsn sn vss cparasitic c=8f
xwxp xp vss cparasitic c=15f
xwxn xn vss cparasitic c=15f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
xwvcmi vcmi vss cparasitic c=20f
xwvocm vocm vss cparasitic c=20f
xwcmhigh cmhigh vss cparasitic c=10f
.ends
