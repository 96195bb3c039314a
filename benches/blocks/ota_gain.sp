* ota open-loop gain, swing headroom and supply current

.include spice/bias.sp
.include spice/ota.sp

vdd vdd 0 {vdd}
iin 0 ibias 20u
rin ibias 0 1meg
xbias vdd 0 ibias vcmi vocm vbp vbpc vbn vbnc vbcm bias

vinp inp vcmi dc 0 ac 0.5
vinn inn vcmi dc 0 ac 0.5 180
vsup vdd vota dc 0
xota vota 0 inp inn outp outn cmc vbp vbpc vbn vbnc ota
xlp outp 0 cap_cmim w=31.6u l=31.6u
xln outn 0 cap_cmim w=31.6u l=31.6u

* common-mode servo, dc only
rsp outp ocm 1g
rsn outn ocm 1g
vshift ocm cmc dc 0.25

.control
op
let shift = v(vocm) - v(vbn)
alter vshift dc = shift
op
echo "balance"
print v(outp) v(outn) v(cmc) v(vbn) v(vocm) v(vcmi)
print i(vsup)*{vdd}

* open-loop ac
ac dec 20 1k 10g
let gain = db(v(outp)-v(outn))
meas ac a0_db find gain at=1k
meas ac ugf_hz when gain=0
let ph = 180/pi*cph(v(outp)-v(outn))
meas ac ph_ugf find ph when gain=0

* gain across the swing
dc vinp -8m 8m 10u
let vod = v(outp)-v(outn)
let adc = deriv(vod)/deriv(v(inp)-v(inn))
let adb = db(adc)
meas dc amid_db find adb when vod=0
meas dc ahi_db find adb when vod=0.5
meas dc alo_db find adb when vod=-0.5
meas dc vin_hi find v(inp) when vod=0.5
meas dc vin_lo find v(inp) when vod=-0.5

* headroom at the swing ends
foreach point $&vin_hi $&vin_lo
  let vdrive = $point - v(vcmi)
  alter vinp dc = vdrive
  op
  echo "headroom at vinp offset" $&vdrive "outp" $&v(outp) "outn" $&v(outn)
  print @n.xota.xloadp1.nsg13_lv_pmos[vds] @n.xota.xloadp1.nsg13_lv_pmos[vdss] @n.xota.xcasp1.nsg13_lv_pmos[vds] @n.xota.xcasp1.nsg13_lv_pmos[vdss]
  print @n.xota.xcanp1.nsg13_lv_nmos[vds] @n.xota.xcanp1.nsg13_lv_nmos[vdss] @n.xota.xsinkp1.nsg13_lv_nmos[vds] @n.xota.xsinkp1.nsg13_lv_nmos[vdss]
  print @n.xota.xloadn1.nsg13_lv_pmos[vds] @n.xota.xloadn1.nsg13_lv_pmos[vdss] @n.xota.xcasn1.nsg13_lv_pmos[vds] @n.xota.xcasn1.nsg13_lv_pmos[vdss]
  print @n.xota.xcann1.nsg13_lv_nmos[vds] @n.xota.xcann1.nsg13_lv_nmos[vdss] @n.xota.xsinkn1.nsg13_lv_nmos[vds] @n.xota.xsinkn1.nsg13_lv_nmos[vdss]
  print @n.xota.xtail1.nsg13_lv_pmos[vds] @n.xota.xtail1.nsg13_lv_pmos[vdss]
end
.endc
