mestrack loop bench: differential and common-mode loop gain in a settled hold
.include spice/sampler.sp

* mestrack's own wiring, with the loop opened at the OTA inputs (sp, sn) and at cmc for injection
.subckt loopcut vdd vss clk ibias inp inn outp outn sp sp_amp sn sn_amp cmc cmc_amp
xclock vdd vss clk p1 p1b p1e p1eb p2 p2b clkgen
xbias vdd vss ibias vcmi vocm vcms vbp vbpc vbn vbnc bias
xsampler vdd vss inp inn xp xn sp sn p1 p1b sampler
xhold vdd vss xp xn sp sn outp outn vcmi p1 p1b p1e p1eb p2 p2b holdsw
xamp vdd vss sn_amp sp_amp outp outn cmc_amp cmhigh p1 p1b vbp vbpc vbn vbnc ota
xcmfb vdd vss outp outn cmc cmhigh vocm vcms vbp vbnc p1e p1eb p1 p1b p2 p2b cmfb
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

vinp sourcep 0 {vdd/2}
vinn sourcen 0 {vdd/2}
rinp sourcep inp 50
rinn sourcen inn 50

xdut vdd 0 clk ibias inp inn outp outn sp sp_amp sn sn_amp cmc cmc_amp loopcut
* the specification's load, the next stage's 1 pF per side, on the outputs themselves: the next stage
* connects it at the start of hold, and its switch's resistance must not be counted on to hide it
xloadp outp 0 cap_cmim w=25.82u l=25.82u
xloadn outn 0 cap_cmim w=25.82u l=25.82u

* injection: series voltage and shunt current at each break
vinjp sp_amp sp dc 0 ac 0
iinjp 0 sp_amp dc 0 ac 0
vinjn sn_amp sn dc 0 ac 0
iinjn 0 sn_amp dc 0 ac 0
vinjc cmc_amp cmc dc 0 ac 0
iinjc 0 cmc_amp dc 0 ac 0

* ties that give .op the settled hold; open above a few hundred hertz
* The cmfb sensing node floats in hold, so its tie follows the output common mode, shifted as the
* transient left it; .op then closes the common-mode loop as the sensing capacitors do. 10 Mohm
* outweighs the leakage of the open sensing switches, and since the tie senses the same common mode,
* it does not disturb the loop gain at 10 kHz.
* The OTA is open at DC in hold, so with summing-node ties to fixed voltages .op could fail and fall
* back to a transient operating point far from the hold. Each summing-node tie therefore follows half
* the differential output, shifted by a DC source that the search below sets: the ties close the
* differential loop at DC, as the flip-around capacitors do above a few hundred hertz, while their
* common mode stays fixed, as before, for the common-mode loop at low frequency.
btierefp tierefp 0 v = (v(outp) - v(outn))/2
btierefn tierefn 0 v = (v(outn) - v(outp))/2
vtiesp tiesp tierefp dc 0
vtiesn tiesn tierefn dc 0
rtiesp sp tiesp 1g
rtiesn sn tiesn 1g
bsensecopy sensecopy 0 v = (v(outp) + v(outn))/2 - v(xdut.vocm) + v(xdut.vcms)
vtiesense tiesense sensecopy dc 0
rtiesense xdut.xcmfb.sense tiesense 10meg

* the sensing tie above also closes the common-mode loop for the operating point at the start
* The tail nodeset only guides each .op. Without it one op of the tie search at tt, 1.08 V and
* -40 C loses its way in gmin stepping and falls back to a transient op that never finishes.
.nodeset v(xdut.xamp.tail)={0.7*vdd}
.ic v(xdut.xcmfb.midp)={0.29*vdd} v(xdut.xcmfb.midn)={0.29*vdd}

.tran 50p {5n+cycles*period+100n}

.control
run
let last = length(time) - 1
let settled_sp = v(sp_amp)[last]
let settled_sn = v(sn_amp)[last]
let settled_cmc = v(cmc_amp)[last]
let settled_shift = v(xdut.xcmfb.sense)[last] - (v(outp)[last] + v(outn)[last])/2 + v(xdut.vocm)[last] - v(xdut.vcms)[last]
set target_sp = "$&settled_sp"
set target_sn = "$&settled_sn"
set target_cmc = "$&settled_cmc"
let held_p = settled_sp - (v(outp)[last] - v(outn)[last])/2
let held_n = settled_sn - (v(outn)[last] - v(outp)[last])/2
set tie_sp = "$&held_p"
set tie_sn = "$&held_n"
set shift = "$&settled_shift"
alter vtiesp dc = $tie_sp
alter vtiesn dc = $tie_sn
alter vtiesense dc = $shift
op
let miss_sp = v(sp_amp) - $target_sp
let miss_sn = v(sn_amp) - $target_sn
set last_tie_sp = "$tie_sp"
set last_tie_sn = "$tie_sn"
set last_miss_sp = "$&miss_sp"
set last_miss_sn = "$&miss_sn"
let next_sp = $tie_sp - miss_sp
let next_sn = $tie_sn - miss_sn
set tie_sp = "$&next_sp"
set tie_sn = "$&next_sn"

* leakage into these nodes flows through the ties at DC (at ff_hot an off bottom-plate switch is a few
* hundred kilohms), so each tie is moved by secant steps until its node sits where the transient left it.
* A side within 10 uV of its target keeps its tie. A slope is measured only over a step of more than
* 100 uV, where the few microvolts of rounding noise in a miss cannot spoil it, and must lie between
* 0.01 and 4 (the node divides between its tie and the leakage, so the slope lies near or below 1);
* otherwise the last measured slope, at first 1, is used. The last op takes the pair of ties with the
* least summed miss, so that a step that goes astray late in the search cannot be kept.
set best_tie_sp = "$last_tie_sp"
set best_tie_sn = "$last_tie_sn"
let best_size = abs(miss_sp) + abs(miss_sn)
set best_size = "$&best_size"
set slope_sp = 1
set slope_sn = 1
repeat 8
alter vtiesp dc = $tie_sp
alter vtiesn dc = $tie_sn
op
let miss_sp = v(sp_amp) - $target_sp
let miss_sn = v(sn_amp) - $target_sn
let size = abs(miss_sp) + abs(miss_sn)
if size < $best_size
set best_tie_sp = "$tie_sp"
set best_tie_sn = "$tie_sn"
set best_size = "$&size"
end
let step_sp = $tie_sp - $last_tie_sp
let step_sn = $tie_sn - $last_tie_sn
let measured_sp = (miss_sp - ($last_miss_sp)) / (step_sp + (abs(step_sp) lt 1e-9))
let measured_sn = (miss_sn - ($last_miss_sn)) / (step_sn + (abs(step_sn) lt 1e-9))
let trusted_sp = (abs(step_sp) gt 1e-4) * (measured_sp gt 0.01) * (measured_sp lt 4)
let trusted_sn = (abs(step_sn) gt 1e-4) * (measured_sn gt 0.01) * (measured_sn lt 4)
let slope_sp = trusted_sp * measured_sp + (1 - trusted_sp) * $slope_sp
let slope_sn = trusted_sn * measured_sn + (1 - trusted_sn) * $slope_sn
let next_sp = $tie_sp - (abs(miss_sp) ge 1e-5) * miss_sp / slope_sp
let next_sn = $tie_sn - (abs(miss_sn) ge 1e-5) * miss_sn / slope_sn
set slope_sp = "$&slope_sp"
set slope_sn = "$&slope_sn"
set last_tie_sp = "$tie_sp"
set last_tie_sn = "$tie_sn"
set last_miss_sp = "$&miss_sp"
set last_miss_sn = "$&miss_sn"
set tie_sp = "$&next_sp"
set tie_sn = "$&next_sn"
echo "tie search: $last_tie_sp $last_miss_sp $last_tie_sn $last_miss_sn"
end
set tie_sp = "$best_tie_sp"
set tie_sn = "$best_tie_sn"
alter vtiesp dc = $tie_sp
alter vtiesn dc = $tie_sn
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
let phase_dm = phase_dm - 360*floor(phase_dm/360)
let loop_gain_dm_db = db(gain_dm[0])
let loop_phase_dm_deg = phase_dm[0]
print loop_gain_dm_db loop_phase_dm_deg
if abs(loop_phase_dm_deg - 180) lt 90
meas ac ugf_dm_hz when gain_dm=1 fall=1
* the margin is read within -180 to 180 deg, so a loop that crosses unity past -180 deg shows as negative
let margin_dm = phase_dm - 360*ceil((phase_dm - 180)/360)
meas ac pm_dm_deg find margin_dm when gain_dm=1 fall=1
else
echo "loop: the differential loop is not negative feedback at 10 kHz, so no phase margin is printed"
end
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* common-mode loop, from 1 Hz so that its sign is read below the lag of the error amplifier
alter @vinjc[acmag] = 1
ac dec 20 1 10g
let tv_cm = -v(cmc)/v(cmc_amp)
set voltage_plot = $curplot
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 20 1 10g
let return_cm = i(vinjc)
let ti_cm = return_cm/(1 - return_cm)
let t_cm = ({$voltage_plot}.tv_cm*ti_cm - 1)/({$voltage_plot}.tv_cm + ti_cm + 2)
let gain_cm = abs(t_cm)
let phase_cm = 180 + 180/pi*cph(t_cm)
let phase_cm = phase_cm - 360*floor(phase_cm/360)
let loop_gain_cm_db = db(gain_cm[0])
let loop_phase_cm_deg = phase_cm[0]
print loop_gain_cm_db loop_phase_cm_deg
if abs(loop_phase_cm_deg - 180) lt 90
meas ac ugf_cm_hz when gain_cm=1 fall=1
* the margin is read within -180 to 180 deg, so a loop that crosses unity past -180 deg shows as negative
let margin_cm = phase_cm - 360*ceil((phase_cm - 180)/360)
meas ac pm_cm_deg find margin_cm when gain_cm=1 fall=1
else
echo "loop: the common-mode loop is not negative feedback at 1 Hz, so no phase margin is printed"
end

else
echo "loop: output common mode is off vocm by more than 20 mV in the tied operating point, so no phase margin is printed"
end
.endc
