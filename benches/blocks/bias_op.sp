* bias block operating point and reference divider currents

.include spice/bias.sp

vdd vdd 0 {vdd}
iin 0 ibias 20u
rin ibias 0 1meg
xbias vdd 0 ibias vcmi vocm vcms vbp vbpc vbn vbnc bias

* copies of the two dividers with ammeters, same devices as in the bias block
vocmmeter vdd ocmtop 0
xocmtop ocmtop ocmcopy 0 rppd w=0.5u l=61.5u b=0
xocmbot ocmcopy 0 0 rppd w=0.5u l=61.5u b=0
vcmimeter vdd cmitop 0
xcmitop cmitop cmicopy 0 rppd w=0.5u l=81.9u b=0
xcmibot cmicopy 0 0 rppd w=0.5u l=33.45u b=0

.control
op
print v(ibias) v(vbn) v(vbnc) v(vbp) v(vbpc) v(vcmi) v(vocm)
print @n.xbias.xref.nsg13_lv_nmos[vds] @n.xbias.xref.nsg13_lv_nmos[vdss] @n.xbias.xpref.nsg13_lv_pmos[vds] @n.xbias.xpref.nsg13_lv_pmos[vdss]
print @n.xbias.xmir.nsg13_lv_nmos[ids] @n.xbias.xpref.nsg13_lv_pmos[ids]
let vocm_divider_ua = i(vocmmeter)*1e6
let vcmi_divider_ua = i(vcmimeter)*1e6
let vcmi_ratio = v(vcmi)/{vdd}
print vocm_divider_ua vcmi_divider_ua vcmi_ratio
print -i(vdd)*{vdd}
.endc
