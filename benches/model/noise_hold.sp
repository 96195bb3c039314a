mestrack hold noise bench: output noise in a settled hold
.include spice/mestrack.sp
.include benches/lib/nextstage.sp
.include benches/lib/start.sp

* KLU breaks .noise
.option sparse

.param period=25n edge=125p

vdd vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 1meg

* twelve plain periods, then the clock stays low, so that the hold settles for 100 ns before its nodes
* are read, as in the loop bench; .op takes the dc value, a held hold
vclock clksrc 0 dc 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period} 12)
rclock clksrc clk 100
rclocknext clksrc clknext 100

vinp sourcep 0 dc {vdd/2} ac 1
vinn sourcen 0 dc {vdd/2}
rinp sourcep inp 50
rinn sourcen inn 50

xdut vdd 0 clk ibias inp inn outp outn mestrack
xload vdd 0 clknext outp outn nextstage

* noiseless ties that give .op the charge-held nodes of the hold. The OTA is open at DC in hold, so
* with summing-node ties to fixed voltages .op could fail and fall back to a transient operating point
* far from the hold. Each summing-node tie therefore follows half the differential output, shifted by
* a DC source that the search below sets: the ties close the differential loop at DC, as the
* flip-around capacitors do above a few hundred hertz, while their common mode stays fixed.
btierefp tierefp 0 v = (v(outp) - v(outn))/2
btierefn tierefn 0 v = (v(outn) - v(outp))/2
vtiesp tiesp tierefp dc 0
vtiesn tiesn tierefn dc 0
rtiesp xdut.sp tiesp 1g noisy=0
rtiesn xdut.sn tiesn 1g noisy=0
bsensecopy sensecopy 0 v = (v(outp) + v(outn))/2 - v(xdut.vocm) + v(xdut.vcms)
vtiesense tiesense sensecopy dc 0
rtiesense xdut.xcmfb.sense tiesense 10meg noisy=0

* probe of the next stage's sampling filter
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

.tran 50p {11.5*period+100n}

.control
shell rm -f state.txt noise.txt noise_spectrum.txt load_transfer.txt
run
set filetype=binary
write waves.raw
let last = length(time) - 1
let settled_sp = v(xdut.sp)[last]
let settled_sn = v(xdut.sn)[last]
let settled_shift = v(xdut.xcmfb.sense)[last] - (v(outp)[last] + v(outn)[last])/2 + v(xdut.vocm)[last] - v(xdut.vcms)[last]
let settled_output = v(outp)[last] - v(outn)[last]
set target_sp = "$&settled_sp"
set target_sn = "$&settled_sn"
set target_output = "$&settled_output"
let held_p = settled_sp - (v(outp)[last] - v(outn)[last])/2
let held_n = settled_sn - (v(outn)[last] - v(outp)[last])/2
set tie_sp = "$&held_p"
set tie_sn = "$&held_n"
set shift = "$&settled_shift"
alter vstartgate dc = 0
alter vtiesense dc = $shift
alter vtiesp dc = $tie_sp
alter vtiesn dc = $tie_sn
op
let miss_sp = v(xdut.sp) - $target_sp
let miss_sn = v(xdut.sn) - $target_sn
set last_tie_sp = "$tie_sp"
set last_tie_sn = "$tie_sn"
set last_miss_sp = "$&miss_sp"
set last_miss_sn = "$&miss_sn"
let next_sp = $tie_sp - miss_sp
let next_sn = $tie_sn - miss_sn
set tie_sp = "$&next_sp"
set tie_sn = "$&next_sn"

* the summing nodes leak through the open bottom-plate switches, so their ties take secant steps.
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
let miss_sp = v(xdut.sp) - $target_sp
let miss_sn = v(xdut.sn) - $target_sn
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
let summing_error_p = v(xdut.sp) - $target_sp
let summing_error_n = v(xdut.sn) - $target_sn
let common_error = (v(outp) + v(outn))/2 - v(xdut.vocm)
let output_error = v(outp) - v(outn) - ($target_output)
print summing_error_p summing_error_n common_error output_error
echo "summing_error_p_v = $&summing_error_p" > state.txt
echo "summing_error_n_v = $&summing_error_n" >> state.txt
echo "common_error_v = $&common_error" >> state.txt
if abs(summing_error_p) < 1e-3 & abs(summing_error_n) < 1e-3 & abs(common_error) < 20e-3
noise v(outp,outn) vinp dec 20 1k 100g
print onoise_total
echo "noise_output_v = $&onoise_total" > noise.txt
setplot previous
wrdata noise_spectrum.txt onoise_spectrum

* the next stage samples the output through its own switches, so the output noise is weighted by
* that filter; a differential current into the outputs gives its gain to the plates
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = -1
ac dec 20 1k 100g
let load_gain = abs((v(xload.plate_p) - v(xload.plate_n))/(v(outp) - v(outn)))
wrdata load_transfer.txt load_gain
else
echo "noise_hold: the tied operating point misses the transient state, so no noise figure is printed"
end
.endc
