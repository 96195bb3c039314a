* ota loop gains in flip-around hold with the cmfb, differential and common mode

.include spice/bias.sp
.include spice/ota.sp
.include spice/cmfb.sp

vdd vdd 0 {vdd}
iin 0 ibias 20u
rin ibias 0 1meg
xbias vdd 0 ibias vcmi vocm vcms vbp vbpc vbn vbnc bias
xota vdd 0 gn gp outp outn cmc cmhigh 0 vdd vbp vbpc vbn vbnc ota
xcmfb vdd 0 outp outn cmf cmhigh vocm vcms vbp vbnc 0 vdd 0 vdd vdd 0 cmfb

* flip-around network with the switch estimate
xfp outp xpr 0 rppd w=2u l=1u b=0
xfn outn xnr 0 rppd w=2u l=1u b=0
xcsp sp xpr cap_cmim w=25.8u l=25.8u
xcsn sn xnr cap_cmim w=25.8u l=25.8u
xwsp sp 0 cparasitic c=60f
xwsn sn 0 cparasitic c=60f

* next stage through its sampling switch
xlrp outp lp 0 rppd w=4u l=1u b=0
xlrn outn ln 0 rppd w=4u l=1u b=0
xlp lp 0 cap_cmim w=25.8u l=25.8u
xln ln 0 cap_cmim w=25.8u l=25.8u
xwop outp 0 cparasitic c=40f
xwon outn 0 cparasitic c=40f

* dc paths, open above a few kilohertz
rdp outp dp 1g
vdp dp sp dc 0.25
rdn outn dn 1g
vdn dn sn dc 0.25
rcp outp ocm 1g
rcn outn ocm 1g
bsense sensedc 0 v = v(ocm) - v(vocm) + v(vcms)
rsense sensedc xcmfb.sense 1g

* loop breaks
vtp gp sp dc 0 ac 0
vtn gn sn dc 0 ac 0
itp 0 gp dc 0 ac 0
itn 0 gn dc 0 ac 0
vtc cmc cmf dc 0 ac 0
itc 0 cmc dc 0 ac 0

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xota.firstp)=0.5 v(xota.firstn)=0.5 v(vcms)={0.29*vdd} v(xcmfb.sense)={0.29*vdd} v(cmc)=0.4 v(cmf)=0.4 v(xcmfb.lag)=0.4

.control
op
let level = v(vocm) - v(vcmi)
alter vdp dc = level
alter vdn dc = level
op
print v(outp) v(outn) v(cmc) v(sp) v(sn) v(vocm) v(xcmfb.sense) v(vcms)
print -i(vdd)*{vdd}
print @n.xota.xsinkp1.nsg13_lv_nmos[ids] @n.xota.xsharep1.nsg13_lv_nmos[ids] @n.xota.xloadp1.nsg13_lv_pmos[ids] @n.xota.xinp1.nsg13_lv_pmos[ids] @n.xota.xtail1.nsg13_lv_pmos[ids] @n.xota.xcanp.nsg13_lv_nmos[ids] @n.xota.xcasp.nsg13_lv_pmos[ids]
print @n.xota.xdrvp.nsg13_lv_nmos[ids] @n.xota.xsrcp.nsg13_lv_pmos[ids] @n.xcmfb.xemref.nsg13_lv_nmos[ids] @n.xcmfb.xemout.nsg13_lv_nmos[ids] @n.xcmfb.xetail.nsg13_lv_pmos[ids] @n.xbias.xref.nsg13_lv_nmos[ids] @n.xbias.xpref.nsg13_lv_pmos[ids]

* differential loop, voltage then current injection
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = -0.5
ac dec 20 100k 10g
let tv_dm = -(v(sp) - v(sn))/(v(gp) - v(gn))
set voltage_plot = $curplot
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = -1
ac dec 20 100k 10g
let return_dm = (i(vtp) - i(vtn))/2
let ti_dm = return_dm/(1 - return_dm)
let t_dm = ({$voltage_plot}.tv_dm*ti_dm - 1)/({$voltage_plot}.tv_dm + ti_dm + 2)
let gain_dm = abs(t_dm)
let phase_dm = 180 + 180/pi*cph(t_dm)
let phase_dm = phase_dm - 360*floor(phase_dm/360)
meas ac ugf_dm_hz when gain_dm=1 fall=1
meas ac pm_dm_deg find phase_dm when gain_dm=1 fall=1
let loop_gain_dm_db = db(gain_dm[0])
print loop_gain_dm_db
alter @itp[acmag] = 0
alter @itn[acmag] = 0

* common-mode loop
alter @vtc[acmag] = 1
ac dec 20 100k 10g
let tv_cm = -v(cmf)/v(cmc)
set voltage_plot = $curplot
alter @vtc[acmag] = 0
alter @itc[acmag] = 1
ac dec 20 100k 10g
let return_cm = i(vtc)
let ti_cm = return_cm/(1 - return_cm)
let t_cm = ({$voltage_plot}.tv_cm*ti_cm - 1)/({$voltage_plot}.tv_cm + ti_cm + 2)
let gain_cm = abs(t_cm)
let phase_cm = 180 + 180/pi*cph(t_cm)
let phase_cm = phase_cm - 360*floor(phase_cm/360)
meas ac ugf_cm_hz when gain_cm=1 fall=1
meas ac pm_cm_deg find phase_cm when gain_cm=1 fall=1
let loop_gain_cm_db = db(gain_cm[0])
print loop_gain_cm_db
let error_gain_db = db(abs({$voltage_plot}.v(cmf)/{$voltage_plot}.v(xcmfb.sense)))
print error_gain_db[0]
.endc
