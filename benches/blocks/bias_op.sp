* bias block operating point

.include spice/bias.sp

vdd vdd 0 {vdd}
iin 0 ibias 20u
rin ibias 0 1meg
xbias vdd 0 ibias vcmi vocm vbp vbpc vbn vbnc vbcm bias

.control
op
print v(ibias) v(vbn) v(vbnc) v(vbp) v(vbpc) v(vcmi) v(vocm) v(vbcm) v(xbias.rfold) v(xbias.vcmh)
print @n.xbias.xref.nsg13_lv_nmos[vds] @n.xbias.xref.nsg13_lv_nmos[vdss] @n.xbias.xpref.nsg13_lv_pmos[vds] @n.xbias.xpref.nsg13_lv_pmos[vdss]
print @n.xbias.xmir.nsg13_lv_nmos[ids] @n.xbias.xpref.nsg13_lv_pmos[ids]
print -i(vdd)*{vdd}
.endc
