* ota loop gains in flip-around hold, differential and common mode

.include spice/bias.sp
.include spice/ota.sp
.include spice/cmfb.sp

vdd vdd 0 {vdd}
iin 0 ibias 20u
rin ibias 0 1meg
xbias vdd 0 ibias vcmi vocm vbp vbpc vbn vbnc vbcm bias
xota vdd 0 gn gp outp outn cmc vbp vbpc vbn vbnc ota
xcmfb vdd 0 outp outn cmf vocm vbcm 0 vdd vdd 0 cmfb

* flip-around network with the switch estimate
xfp outp xpr 0 rppd w=2u l=1u b=0
xfn outn xnr 0 rppd w=2u l=1u b=0
xcsp sp xpr cap_cmim w=25.8u l=25.8u
xcsn sn xnr cap_cmim w=25.8u l=25.8u
xwsp sp 0 cparasitic c=40f
xwsn sn 0 cparasitic c=40f
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

* dc paths, open above 100 kHz
rdp outp dp 100meg
vdp dp sp dc 0.25
rdn outn dn 100meg
vdn dn sn dc 0.25
rcp outp ocm 100meg
rcn outn ocm 100meg
vshift ocm cmf dc 0.25

* loop breaks
vtp gp sp dc 0 ac 0
vtn gn sn dc 0 ac 0
itp 0 gp dc 0 ac 0
itn 0 gn dc 0 ac 0
vtc cmc cmf dc 0 ac 0
itc 0 cmc dc 0 ac 0

.control
op
let shift = v(vocm) - v(vbn)
let level = v(vocm) - v(vcmi)
alter vshift dc = shift
alter vdp dc = level
alter vdn dc = level
op
print v(outp) v(outn) v(cmc) v(sp) v(sn) v(vocm)

alter vtp acmag = 1
alter vtn acmag = 1
alter vtn acphase = 180
ac dec 40 100k 10g
set pa = $curplot
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
alter itn acphase = 180
ac dec 40 100k 10g
set pb = $curplot
alter itp acmag = 0
alter itn acmag = 0
alter vtc acmag = 1
ac dec 40 100k 10g
set pc = $curplot
alter vtc acmag = 0
alter itc acmag = 1
ac dec 40 100k 10g
set pd = $curplot

* return ratio from the two injections at a gate
let d1 = {$pa}.gp
let i1 = -{$pa}.vtp#branch
let d2 = {$pb}.gp
let tdm = (d1 - d1*d1 - d2*i1)/(d1*d1 + d2*i1)
let c1 = {$pc}.cmc
let j1 = -{$pc}.vtc#branch
let c2 = {$pd}.cmc
let tcm = (c1 - c1*c1 - c2*j1)/(c1*c1 + c2*j1)
setplot $pd
let dm_db = db(tdm)
let dm_ph = 180/pi*cph(tdm)
let cm_db = db(tcm)
let cm_ph = 180/pi*cph(tcm)
meas ac dm_dc_db find dm_db at=100k
meas ac dm_ugf when dm_db=0
meas ac dm_phase find dm_ph when dm_db=0
meas ac cm_dc_db find cm_db at=100k
meas ac cm_ugf when cm_db=0
meas ac cm_phase find cm_ph when cm_db=0
let pm_dm = 180 + dm_phase
let pm_cm = 180 + cm_phase
print pm_dm pm_cm
wrdata ota_loop.txt dm_db dm_ph cm_db cm_ph
.endc
