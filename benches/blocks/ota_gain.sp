* ota open-loop gain across the output swing, with a dc-only common-mode servo

.include spice/bias.sp
.include spice/ota.sp

vdd vdd 0 {vdd}
iin 0 ibias 20u
rin ibias 0 1meg
xbias vdd 0 ibias vcmi vocm vcms vbp vbpc vbn vbnc bias

vinp inp vcmi dc 0 ac 0.5
vinn inn vcmi dc 0 ac 0.5 180
vsup vdd vota dc 0
xota vota 0 inp inn outp outn cmc 0 0 vdd vbp vbpc vbn vbnc ota

* full load: next stage, flipped sampling capacitor and cmfb sensing capacitors
xlp outp 0 cap_cmim w=31.6u l=31.6u
xln outn 0 cap_cmim w=31.6u l=31.6u

* common-mode servo, open above a few hertz; a rising common mode lowers cmc
rsp outp ocm 1g
rsn outn ocm 1g
cocm ocm 0 1
bservo cmc 0 v = max(0.1, min(0.8, 0.45 + 200 * (v(vocm) - v(ocm))))
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(cmc)=0.45

.control
op
echo "balance"
print v(outp) v(outn) v(xota.firstp) v(xota.foldp) v(xota.tail) v(cmc) v(vbn) v(vbp) v(vocm) v(vcmi)
print -i(vsup)*{vdd}

* open-loop ac
ac dec 20 1k 10g
let gain = db(v(outp)-v(outn))
meas ac a0_db find gain at=1k
meas ac ugf_hz when gain=0
let phase = 180/pi*cph(v(outp)-v(outn))
meas ac phase_ugf find phase when gain=0

* gain across the swing
dc vinp -3m 3m 5u
let vod = v(outp)-v(outn)
let drive = v(inp)-v(vcmi)
let adc = deriv(vod)/deriv(v(inp)-v(inn))
let adb = db(abs(adc))
meas dc vin_mid find drive when vod=0
meas dc vin_hi find drive when vod=0.5
meas dc vin_lo find drive when vod=-0.5
meas dc amid_db find adb when vod=0
meas dc ahi_db find adb when vod=0.5
meas dc alo_db find adb when vod=-0.5

* headroom at the swing ends
foreach point $&vin_mid $&vin_hi $&vin_lo
  alter vinp dc = $point
  op
  echo "headroom at vinp" $point "outp" $&v(outp) "outn" $&v(outn)
  print @n.xota.xdrvp.nsg13_lv_nmos[vds] @n.xota.xdrvp.nsg13_lv_nmos[vdss] @n.xota.xsrcp.nsg13_lv_pmos[vds] @n.xota.xsrcp.nsg13_lv_pmos[vdss]
  print @n.xota.xdrvn.nsg13_lv_nmos[vds] @n.xota.xdrvn.nsg13_lv_nmos[vdss] @n.xota.xsrcn.nsg13_lv_pmos[vds] @n.xota.xsrcn.nsg13_lv_pmos[vdss]
  print @n.xota.xcanp.nsg13_lv_nmos[vds] @n.xota.xcanp.nsg13_lv_nmos[vdss] @n.xota.xsinkp1.nsg13_lv_nmos[vds] @n.xota.xsinkp1.nsg13_lv_nmos[vdss]
  print @n.xota.xcasp.nsg13_lv_pmos[vds] @n.xota.xcasp.nsg13_lv_pmos[vdss] @n.xota.xloadp1.nsg13_lv_pmos[vds] @n.xota.xloadp1.nsg13_lv_pmos[vdss]
  print @n.xota.xtail1.nsg13_lv_pmos[vds] @n.xota.xtail1.nsg13_lv_pmos[vdss] @n.xota.xinp1.nsg13_lv_pmos[vds] @n.xota.xinp1.nsg13_lv_pmos[vdss]
end
.endc
