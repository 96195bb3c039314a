* ota flip-around hold step with clocked cmfb

.include spice/bias.sp
.include spice/ota.sp
.include spice/cmfb.sp
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
iin 0 ibias 20u
rin ibias 0 1meg
xbias vdd 0 ibias vcmi vocm vcms vbp vbpc vbn vbnc bias
vsup vdd vota dc 0
xota vota 0 sn sp outp outn cmc cmhigh p1 p1b vbp vbpc vbn vbnc ota
xcmfb vdd 0 outp outn cmc cmhigh vocm vcms vbp vbnc p1e p1eb p1 p1b p2 p2b cmfb

* phases, twelve cycles and a hold stretched to 160 ns
vp1 p1 0 pwl(0 {vdd} 12.85n {vdd} 12.95n 0 24.8n 0 24.9n {vdd} 37.85n {vdd} 37.95n 0 49.8n 0 49.9n {vdd} 62.85n {vdd} 62.95n 0 74.8n 0 74.9n {vdd} 87.85n {vdd} 87.95n 0 99.8n 0 99.9n {vdd} 112.85n {vdd} 112.95n 0 124.8n 0 124.9n {vdd} 137.85n {vdd} 137.95n 0 149.8n 0 149.9n {vdd} 162.85n {vdd} 162.95n 0 174.8n 0 174.9n {vdd} 187.85n {vdd} 187.95n 0 199.8n 0 199.9n {vdd} 212.85n {vdd} 212.95n 0 224.8n 0 224.9n {vdd} 237.85n {vdd} 237.95n 0 249.8n 0 249.9n {vdd} 262.85n {vdd} 262.95n 0 274.8n 0 274.9n {vdd} 287.85n {vdd} 287.95n 0 299.8n 0 299.9n {vdd} 312.85n {vdd} 312.95n 0)
vp1b p1b 0 pwl(0 0 12.85n 0 12.95n {vdd} 24.8n {vdd} 24.9n 0 37.85n 0 37.95n {vdd} 49.8n {vdd} 49.9n 0 62.85n 0 62.95n {vdd} 74.8n {vdd} 74.9n 0 87.85n 0 87.95n {vdd} 99.8n {vdd} 99.9n 0 112.85n 0 112.95n {vdd} 124.8n {vdd} 124.9n 0 137.85n 0 137.95n {vdd} 149.8n {vdd} 149.9n 0 162.85n 0 162.95n {vdd} 174.8n {vdd} 174.9n 0 187.85n 0 187.95n {vdd} 199.8n {vdd} 199.9n 0 212.85n 0 212.95n {vdd} 224.8n {vdd} 224.9n 0 237.85n 0 237.95n {vdd} 249.8n {vdd} 249.9n 0 262.85n 0 262.95n {vdd} 274.8n {vdd} 274.9n 0 287.85n 0 287.95n {vdd} 299.8n {vdd} 299.9n 0 312.85n 0 312.95n {vdd})
vp1e p1e 0 pwl(0 {vdd} 12.65n {vdd} 12.75n 0 24.8n 0 24.9n {vdd} 37.65n {vdd} 37.75n 0 49.8n 0 49.9n {vdd} 62.65n {vdd} 62.75n 0 74.8n 0 74.9n {vdd} 87.65n {vdd} 87.75n 0 99.8n 0 99.9n {vdd} 112.65n {vdd} 112.75n 0 124.8n 0 124.9n {vdd} 137.65n {vdd} 137.75n 0 149.8n 0 149.9n {vdd} 162.65n {vdd} 162.75n 0 174.8n 0 174.9n {vdd} 187.65n {vdd} 187.75n 0 199.8n 0 199.9n {vdd} 212.65n {vdd} 212.75n 0 224.8n 0 224.9n {vdd} 237.65n {vdd} 237.75n 0 249.8n 0 249.9n {vdd} 262.65n {vdd} 262.75n 0 274.8n 0 274.9n {vdd} 287.65n {vdd} 287.75n 0 299.8n 0 299.9n {vdd} 312.65n {vdd} 312.75n 0)
vp1eb p1eb 0 pwl(0 0 12.65n 0 12.75n {vdd} 24.8n {vdd} 24.9n 0 37.65n 0 37.75n {vdd} 49.8n {vdd} 49.9n 0 62.65n 0 62.75n {vdd} 74.8n {vdd} 74.9n 0 87.65n 0 87.75n {vdd} 99.8n {vdd} 99.9n 0 112.65n 0 112.75n {vdd} 124.8n {vdd} 124.9n 0 137.65n 0 137.75n {vdd} 149.8n {vdd} 149.9n 0 162.65n 0 162.75n {vdd} 174.8n {vdd} 174.9n 0 187.65n 0 187.75n {vdd} 199.8n {vdd} 199.9n 0 212.65n 0 212.75n {vdd} 224.8n {vdd} 224.9n 0 237.65n 0 237.75n {vdd} 249.8n {vdd} 249.9n 0 262.65n 0 262.75n {vdd} 274.8n {vdd} 274.9n 0 287.65n 0 287.75n {vdd} 299.8n {vdd} 299.9n 0 312.65n 0 312.75n {vdd})
vp2 p2 0 pwl(0 0 13.05n 0 13.15n {vdd} 24.6n {vdd} 24.7n 0 38.05n 0 38.15n {vdd} 49.6n {vdd} 49.7n 0 63.05n 0 63.15n {vdd} 74.6n {vdd} 74.7n 0 88.05n 0 88.15n {vdd} 99.6n {vdd} 99.7n 0 113.05n 0 113.15n {vdd} 124.6n {vdd} 124.7n 0 138.05n 0 138.15n {vdd} 149.6n {vdd} 149.7n 0 163.05n 0 163.15n {vdd} 174.6n {vdd} 174.7n 0 188.05n 0 188.15n {vdd} 199.6n {vdd} 199.7n 0 213.05n 0 213.15n {vdd} 224.6n {vdd} 224.7n 0 238.05n 0 238.15n {vdd} 249.6n {vdd} 249.7n 0 263.05n 0 263.15n {vdd} 274.6n {vdd} 274.7n 0 288.05n 0 288.15n {vdd} 299.6n {vdd} 299.7n 0 313.05n 0 313.15n {vdd})
vp2b p2b 0 pwl(0 {vdd} 13.05n {vdd} 13.15n 0 24.6n 0 24.7n {vdd} 38.05n {vdd} 38.15n 0 49.6n 0 49.7n {vdd} 63.05n {vdd} 63.15n 0 74.6n 0 74.7n {vdd} 88.05n {vdd} 88.15n 0 99.6n 0 99.7n {vdd} 113.05n {vdd} 113.15n 0 124.6n 0 124.7n {vdd} 138.05n {vdd} 138.15n 0 149.6n 0 149.7n {vdd} 163.05n {vdd} 163.15n 0 174.6n 0 174.7n {vdd} 188.05n {vdd} 188.15n 0 199.6n 0 199.7n {vdd} 213.05n {vdd} 213.15n 0 224.6n 0 224.7n {vdd} 238.05n {vdd} 238.15n 0 249.6n 0 249.7n {vdd} 263.05n {vdd} 263.15n 0 274.6n 0 274.7n {vdd} 288.05n {vdd} 288.15n 0 299.6n 0 299.7n {vdd} 313.05n {vdd} 313.15n 0)

* input, full scale of opposite sign in consecutive holds
vip ip 0 pwl(0n {vdd/2+0.25} 25n {vdd/2+0.25} 25.2n {vdd/2-0.25} 50n {vdd/2-0.25} 50.2n {vdd/2+0.25} 75n {vdd/2+0.25} 75.2n {vdd/2-0.25} 100n {vdd/2-0.25} 100.2n {vdd/2+0.25} 125n {vdd/2+0.25} 125.2n {vdd/2-0.25} 150n {vdd/2-0.25} 150.2n {vdd/2+0.25} 175n {vdd/2+0.25} 175.2n {vdd/2-0.25} 200n {vdd/2-0.25} 200.2n {vdd/2+0.25} 225n {vdd/2+0.25} 225.2n {vdd/2-0.25} 250n {vdd/2-0.25} 250.2n {vdd/2+0.25} 275n {vdd/2+0.25} 275.2n {vdd/2-0.25} 300n {vdd/2-0.25} 300.2n {vdd/2+0.25} 325n {vdd/2+0.25})
vin in 0 pwl(0n {vdd/2-0.25} 25n {vdd/2-0.25} 25.2n {vdd/2+0.25} 50n {vdd/2+0.25} 50.2n {vdd/2-0.25} 75n {vdd/2-0.25} 75.2n {vdd/2+0.25} 100n {vdd/2+0.25} 100.2n {vdd/2-0.25} 125n {vdd/2-0.25} 125.2n {vdd/2+0.25} 150n {vdd/2+0.25} 150.2n {vdd/2-0.25} 175n {vdd/2-0.25} 175.2n {vdd/2+0.25} 200n {vdd/2+0.25} 200.2n {vdd/2-0.25} 225n {vdd/2-0.25} 225.2n {vdd/2+0.25} 250n {vdd/2+0.25} 250.2n {vdd/2-0.25} 275n {vdd/2-0.25} 275.2n {vdd/2+0.25} 300n {vdd/2+0.25} 300.2n {vdd/2-0.25} 325n {vdd/2-0.25})
rsp ip ipr 50
rsn in inr 50

* sampling switches, bench only
xsmp xp p1 ipr 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=2.6p ad=2.6p ps=12u pd=12u
xsmpp xp p1b ipr vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=5.2p ad=5.2p ps=24u pd=24u
xsmn xn p1 inr 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=2.6p ad=2.6p ps=12u pd=12u
xsmnp xn p1b inr vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=5.2p ad=5.2p ps=24u pd=24u
xcsp sp xp cap_cmim w=25.8u l=25.8u
xcsn sn xn cap_cmim w=25.8u l=25.8u
xbpp sp p1e vcmi 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=1.5p ad=1.5p ps=9u pd=9u
xbpn sn p1e vcmi 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=1.5p ad=1.5p ps=9u pd=9u
xwsp sp 0 cparasitic c=40f
xwsn sn 0 cparasitic c=40f

* flip-around and output reset
xfp outp p2 xp 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=2.6p ad=2.6p ps=12u pd=12u
xfpp outp p2b xp vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=5.2p ad=5.2p ps=24u pd=24u
xfn outn p2 xn 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=2.6p ad=2.6p ps=12u pd=12u
xfnp outn p2b xn vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=5.2p ad=5.2p ps=24u pd=24u
xrst outp p1 outn 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.5p ad=1.5p ps=9u pd=9u
xrstp outp p1b outn vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=2.6p ad=2.6p ps=12u pd=12u

* next stage
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

* operating point with the common-mode loop closed through a tie that opens after 10 ps
bstartsense startsense 0 v = (v(outp) + v(outn))/2 - v(vocm) + v(vcms)
sstartsense startsense xcmfb.sense startgate 0 starttie
vstartgate startgate 0 pwl(0 1 10p 0)
.model starttie sw vt=0.5 vh=0.1 ron=1k roff=1e15
.ic v(xcmfb.midp)={0.29*vdd} v(xcmfb.midn)={0.29*vdd}

.control
tran 10p 464.5n
write ota_step.raw
let vod = v(outp)-v(outn)
let ocm = (v(outp)+v(outn))/2
meas tran hold1 find vod at=272.5n
meas tran hold2 find vod at=297.5n
meas tran hold3_10n find vod at=322.5n
meas tran hold3_50n find vod at=362.5n
meas tran hold3_150n find vod at=462.5n
meas tran ocm_hold find ocm at=322.5n
meas tran isup avg i(vsup) from=112.5n to=312.5n
let final = hold3_50n - (hold3_150n-hold3_50n)/100n*40n
let err_mv = (hold3_10n - final)*1000
print final err_mv
let pwr = isup*v(vdd)
print mean(pwr)
wrdata ota_step.txt vod ocm v(cmc)
.endc
