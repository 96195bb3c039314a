mestrack loop bench: differential and common-mode loop gain in a settled hold
.include spice/sampler.sp
.include benches/lib/nextstage.sp

* mestrack's own wiring, with the loop opened at the OTA inputs (sp, sn) and at cmc for injection
.subckt loopcut vdd vss clk ibias inp inn outp outn sp sp_amp sn sn_amp cmc cmc_amp
xclock vdd vss clk p1 p1b p1e p1eb p2 p2b clkgen
xbias vdd vss ibias vcmi vocm vbp vbpc vbn vbnc vbcm bias
xsampler vdd vss inp inn xp xn sp sn p1 p1b sampler
xhold vdd vss xp xn sp sn outp outn vcmi p1 p1b p1e p1eb p2 p2b holdsw
xamp vdd vss sn_amp sp_amp outp outn cmc_amp vbp vbpc vbn vbnc ota
xcmfb vdd vss outp outn cmc vocm vbcm p1 p1b p2 p2b cmfb
xwsp sp vss cparasitic c=8f
xwsn sn vss cparasitic c=8f
xwxp xp vss cparasitic c=15f
xwxn xn vss cparasitic c=15f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
xwvcmi vcmi vss cparasitic c=20f
xwvocm vocm vss cparasitic c=20f
.ends

.param period=25n edge=125p

vdd vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 1meg

* twenty periods that start and end in hold, then a held clock, so that .op and .ac see the hold phase
.param cycles=20
vunit unit 0 pulse(0 1 5n {edge} {edge} {period/2-edge} {period})
vwindow window 0 pwl(0 1 {5n+(cycles-0.25)*period} 1 {5n+(cycles-0.25)*period+edge} 0)
bclock clksrc 0 v = {vdd} * v(unit) * v(window)
rclock clksrc clk 100
rclocknext clksrc clknext 100

vinp sourcep 0 {vdd/2}
vinn sourcen 0 {vdd/2}
rinp sourcep inp 50
rinn sourcen inn 50

xdut vdd 0 clk ibias inp inn outp outn sp sp_amp sn sn_amp cmc cmc_amp loopcut
xload vdd 0 clknext outp outn nextstage

* injection: series voltage and shunt current at each break
vinjp sp_amp sp dc 0 ac 0
iinjp 0 sp_amp dc 0 ac 0
vinjn sn_amp sn dc 0 ac 0
iinjn 0 sn_amp dc 0 ac 0
vinjc cmc_amp cmc dc 0 ac 0
iinjc 0 cmc_amp dc 0 ac 0

* ties that give .op the settled hold; open above a few hundred hertz
vtiesp tiesp 0 0.35
vtiesn tiesn 0 0.35
vtiecmc tiecmc 0 0.3
rtiesp sp_amp tiesp 1g
rtiesn sn_amp tiesn 1g
rtiecmc cmc_amp tiecmc 1g

* cmc and the CMFB capacitors at their typical design values; cmc is a port of loopcut here
.ic v(cmc)=0.38 v(cmc_amp)=0.38 v(xdut.xcmfb.topp)={vdd/2} v(xdut.xcmfb.topn)={vdd/2} v(xdut.xcmfb.botp)=0.38 v(xdut.xcmfb.botn)=0.38

.tran 50p {5n+cycles*period+100n}

.control
run
let last = length(time) - 1
let settled_sp = v(sp_amp)[last]
let settled_sn = v(sn_amp)[last]
let settled_cmc = v(cmc_amp)[last]
set target_sp = "$&settled_sp"
set target_sn = "$&settled_sn"
set target_cmc = "$&settled_cmc"
set tie_sp = "$&settled_sp"
set tie_sn = "$&settled_sn"
set tie_cmc = "$&settled_cmc"
alter vtiesp dc = $tie_sp
alter vtiesn dc = $tie_sn
alter vtiecmc dc = $tie_cmc
op
let miss_sp = v(sp_amp) - $target_sp
let miss_sn = v(sn_amp) - $target_sn
let miss_cmc = v(cmc_amp) - $target_cmc
set last_tie_sp = "$tie_sp"
set last_tie_sn = "$tie_sn"
set last_tie_cmc = "$tie_cmc"
set last_miss_sp = "$&miss_sp"
set last_miss_sn = "$&miss_sn"
set last_miss_cmc = "$&miss_cmc"
let next_sp = $tie_sp - miss_sp
let next_sn = $tie_sn - miss_sn
let next_cmc = $tie_cmc - miss_cmc
set tie_sp = "$&next_sp"
set tie_sn = "$&next_sn"
set tie_cmc = "$&next_cmc"

* leakage into these nodes flows through the ties at DC (at ff_hot an off bottom-plate switch is a few
* hundred kilohms), so each tie is moved by secant steps until its node sits where the transient left it
repeat 8
alter vtiesp dc = $tie_sp
alter vtiesn dc = $tie_sn
alter vtiecmc dc = $tie_cmc
op
let miss_sp = v(sp_amp) - $target_sp
let miss_sn = v(sn_amp) - $target_sn
let miss_cmc = v(cmc_amp) - $target_cmc
let step_sp = $tie_sp - $last_tie_sp
let step_sn = $tie_sn - $last_tie_sn
let step_cmc = $tie_cmc - $last_tie_cmc
let change_sp = miss_sp - $last_miss_sp
let change_sn = miss_sn - $last_miss_sn
let change_cmc = miss_cmc - $last_miss_cmc
let next_sp = $tie_sp - miss_sp * step_sp / (change_sp + 1e-15 * (abs(change_sp) lt 1e-15))
let next_sn = $tie_sn - miss_sn * step_sn / (change_sn + 1e-15 * (abs(change_sn) lt 1e-15))
let next_cmc = $tie_cmc - miss_cmc * step_cmc / (change_cmc + 1e-15 * (abs(change_cmc) lt 1e-15))
set last_tie_sp = "$tie_sp"
set last_tie_sn = "$tie_sn"
set last_tie_cmc = "$tie_cmc"
set last_miss_sp = "$&miss_sp"
set last_miss_sn = "$&miss_sn"
set last_miss_cmc = "$&miss_cmc"
set tie_sp = "$&next_sp"
set tie_sn = "$&next_sn"
set tie_cmc = "$&next_cmc"
end
alter vtiesp dc = $tie_sp
alter vtiesn dc = $tie_sn
alter vtiecmc dc = $tie_cmc
op
let common_error = (v(outp) + v(outn))/2 - v(xdut.vocm)
let differential_output = v(outp) - v(outn)
let summing_error = v(sp_amp) - $target_sp
let control_error = v(cmc_amp) - $target_cmc
print common_error differential_output summing_error control_error
if abs(common_error) < 0.02

* differential loop, voltage then current injection; a unit current into each side is a unit differential-mode current
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = -0.5
ac dec 20 10k 10g
let tv_dm = -(v(sp) - v(sn))/(v(sp_amp) - v(sn_amp))
set voltage_plot = $curplot
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = -1
ac dec 20 10k 10g
let return_dm = (i(vinjp) - i(vinjn))/2
let ti_dm = return_dm/(1 - return_dm)
let t_dm = ({$voltage_plot}.tv_dm*ti_dm - 1)/({$voltage_plot}.tv_dm + ti_dm + 2)
let gain_dm = abs(t_dm)
let phase_dm = 180 + 180/pi*cph(t_dm)
meas ac ugf_dm_hz when gain_dm=1 fall=1
meas ac pm_dm_deg find phase_dm when gain_dm=1 fall=1
let loop_gain_dm_db = db(gain_dm[0])
print loop_gain_dm_db
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* common-mode loop
alter @vinjc[acmag] = 1
ac dec 20 10k 10g
let tv_cm = -v(cmc)/v(cmc_amp)
set voltage_plot = $curplot
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 20 10k 10g
let return_cm = i(vinjc)
let ti_cm = return_cm/(1 - return_cm)
let t_cm = ({$voltage_plot}.tv_cm*ti_cm - 1)/({$voltage_plot}.tv_cm + ti_cm + 2)
let gain_cm = abs(t_cm)
let phase_cm = 180 + 180/pi*cph(t_cm)
meas ac ugf_cm_hz when gain_cm=1 fall=1
meas ac pm_cm_deg find phase_cm when gain_cm=1 fall=1
let loop_gain_cm_db = db(gain_cm[0])
print loop_gain_cm_db

else
echo "loop: output common mode is off vocm by more than 20 mV in the tied operating point, so no phase margin is printed"
end
.endc
