mestrack track noise bench: sampled noise across the sampling capacitors in a settled track
.include spice/mestrack.sp
.include benches/lib/nextstage.sp
.include benches/lib/start.sp

* KLU breaks .noise
.option sparse

.param period=25n edge=125p

vdd vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 1meg

* twelve plain periods into a track, stopped 10 ns in; .op takes the dc value, a held track
vclock clksrc 0 dc {vdd} pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
rclock clksrc clk 100
rclocknext clksrc clknext 100

vinp sourcep 0 dc {vdd/2} ac 1
vinn sourcen 0 dc {vdd/2}
rinp sourcep inp 50
rinn sourcen inn 50

xdut vdd 0 clk ibias inp inn outp outn mestrack
xload vdd 0 clknext outp outn nextstage

* voltage across each side's sampling capacitors
ecapp capp 0 xdut.xp xdut.sp 1
ecapn capn 0 xdut.xn xdut.sn 1

* ties that give .op the charge-held nodes of the track, all noiseless
* The boosted gates carry the bootstrap charge and leak towards guard through the off discharge device,
* so their ties are stiff and are moved by secant steps below. The gate nets carry the schematic's names,
* which the model bench maps to the extracted nets of the main switches' gates.
* The refresh middle nodes are tied stiffly too, and the start-up tie of the sensing node is opened for
* .op. Through that 1 kohm tie, which follows vcms, .op can find a false state with sense, the refresh
* plates and vcms below ground.
vtiegp tiegp 0 1
vtiegn tiegn 0 1
rtiegp xdut.xsampler.xswitchp.gate tiegp 1meg noisy=0
rtiegn xdut.xsampler.xswitchn.gate tiegn 1meg noisy=0
vtiemidp tiemidp 0 0.35
vtiemidn tiemidn 0 0.35
rtiemidp xdut.xcmfb.midp tiemidp 1meg noisy=0
rtiemidn xdut.xcmfb.midn tiemidn 1meg noisy=0
bsensecopy sensecopy 0 v = (v(outp) + v(outn))/2 - v(xdut.vocm) + v(xdut.vcms)
vtiesense tiesense sensecopy dc 0
rtiesense xdut.xcmfb.sense tiesense 10meg noisy=0

.tran 50p {12*period+10n}

.control
shell rm -f state.txt noise.txt
run
set filetype=binary
write waves.raw
let last = length(time) - 1
let settled_gp = v(xdut.xsampler.xswitchp.gate)[last]
let settled_gn = v(xdut.xsampler.xswitchn.gate)[last]
let settled_midp = v(xdut.xcmfb.midp)[last]
let settled_midn = v(xdut.xcmfb.midn)[last]
let settled_shift = v(xdut.xcmfb.sense)[last] - (v(outp)[last] + v(outn)[last])/2 + v(xdut.vocm)[last] - v(xdut.vcms)[last]
let settled_difference = v(capp)[last] - v(capn)[last]
set target_gp = "$&settled_gp"
set target_gn = "$&settled_gn"
set tie_gp = "$&settled_gp"
set tie_gn = "$&settled_gn"
set tie_midp = "$&settled_midp"
set tie_midn = "$&settled_midn"
set shift = "$&settled_shift"
set target_difference = "$&settled_difference"
alter vstartgate dc = 0
alter vtiemidp dc = $tie_midp
alter vtiemidn dc = $tie_midn
alter vtiesense dc = $shift
alter vtiegp dc = $tie_gp
alter vtiegn dc = $tie_gn
op
let miss_gp = v(xdut.xsampler.xswitchp.gate) - $target_gp
let miss_gn = v(xdut.xsampler.xswitchn.gate) - $target_gn
set last_tie_gp = "$tie_gp"
set last_tie_gn = "$tie_gn"
set last_miss_gp = "$&miss_gp"
set last_miss_gn = "$&miss_gn"
let next_gp = $tie_gp - miss_gp
let next_gn = $tie_gn - miss_gn
set tie_gp = "$&next_gp"
set tie_gn = "$&next_gn"

* secant steps on the gate ties, as in the loop bench.
* A side within 10 uV of its target keeps its tie. A slope is measured only over a step of more than
* 100 uV, where the few microvolts of rounding noise in a miss cannot spoil it, and must lie between
* 0.01 and 4 (the node divides between its tie and the leakage, so the slope lies near or below 1);
* otherwise the last measured slope, at first 1, is used. The last op takes the pair of ties with the
* least summed miss, so that a step that goes astray late in the search cannot be kept.
set best_tie_gp = "$last_tie_gp"
set best_tie_gn = "$last_tie_gn"
let best_size = abs(miss_gp) + abs(miss_gn)
set best_size = "$&best_size"
set slope_gp = 1
set slope_gn = 1
repeat 6
alter vtiegp dc = $tie_gp
alter vtiegn dc = $tie_gn
op
let miss_gp = v(xdut.xsampler.xswitchp.gate) - $target_gp
let miss_gn = v(xdut.xsampler.xswitchn.gate) - $target_gn
let size = abs(miss_gp) + abs(miss_gn)
if size < $best_size
set best_tie_gp = "$tie_gp"
set best_tie_gn = "$tie_gn"
set best_size = "$&size"
end
let step_gp = $tie_gp - $last_tie_gp
let step_gn = $tie_gn - $last_tie_gn
let measured_gp = (miss_gp - ($last_miss_gp)) / (step_gp + (abs(step_gp) lt 1e-9))
let measured_gn = (miss_gn - ($last_miss_gn)) / (step_gn + (abs(step_gn) lt 1e-9))
let trusted_gp = (abs(step_gp) gt 1e-4) * (measured_gp gt 0.01) * (measured_gp lt 4)
let trusted_gn = (abs(step_gn) gt 1e-4) * (measured_gn gt 0.01) * (measured_gn lt 4)
let slope_gp = trusted_gp * measured_gp + (1 - trusted_gp) * $slope_gp
let slope_gn = trusted_gn * measured_gn + (1 - trusted_gn) * $slope_gn
let next_gp = $tie_gp - (abs(miss_gp) ge 1e-5) * miss_gp / slope_gp
let next_gn = $tie_gn - (abs(miss_gn) ge 1e-5) * miss_gn / slope_gn
set slope_gp = "$&slope_gp"
set slope_gn = "$&slope_gn"
set last_tie_gp = "$tie_gp"
set last_tie_gn = "$tie_gn"
set last_miss_gp = "$&miss_gp"
set last_miss_gn = "$&miss_gn"
set tie_gp = "$&next_gp"
set tie_gn = "$&next_gn"
echo "tie search: $last_tie_gp $last_miss_gp $last_tie_gn $last_miss_gn"
end
set tie_gp = "$best_tie_gp"
set tie_gn = "$best_tie_gn"
alter vtiegp dc = $tie_gp
alter vtiegn dc = $tie_gn
op
let gate_error_p = v(xdut.xsampler.xswitchp.gate) - $target_gp
let gate_error_n = v(xdut.xsampler.xswitchn.gate) - $target_gn
let common_error = (v(outp) + v(outn))/2 - v(xdut.vocm)
let capacitor_error = v(capp) - v(capn) - ($target_difference)
print gate_error_p gate_error_n common_error capacitor_error
echo "gate_error_p_v = $&gate_error_p" > state.txt
echo "gate_error_n_v = $&gate_error_n" >> state.txt
echo "common_error_v = $&common_error" >> state.txt
if abs(gate_error_p) < 3e-3 & abs(gate_error_n) < 3e-3 & abs(common_error) < 20e-3
noise v(capp,capn) vinp dec 20 1k 100g
print onoise_total
echo "noise_track_v = $&onoise_total" > noise.txt

* the share above 1 MHz, to tell flicker noise from the rest
noise v(capp,capn) vinp dec 20 1meg 100g
print onoise_total
echo "noise_track_above_1mhz_v = $&onoise_total" >> noise.txt
else
echo "noise_track: the tied operating point misses the transient state, so no noise figure is printed"
end
.endc
