* clkgen phase timing and supply current

.include spice/clkgen.sp
.include spice/holdsw.sp

* supply and clock
vsupply vdd 0 {vdd}
vhalf half 0 {vdd/2}
vclock clock 0 pulse(0 {vdd} 2n 125p 125p 12.375n 25n)
rclock clock clk 100

xgen vdd 0 clk p1 p1b p1e p1eb p2 p2b clkgen

* holdsw as gate load
vcommon vcm 0 0.35
xload vdd 0 half half vcm vcm half half vcm p1 p1b p1e p1eb p2 p2b holdsw

* estimated bootswitch, cmfb and wire loads
xloadp1 p1 0 cparasitic c=40f
xloadp1b p1b 0 cparasitic c=40f
xloadp2 p2 0 cparasitic c=40f
xloadp2b p2b 0 cparasitic c=40f
xloadp1e p1e 0 cparasitic c=20f
xloadp1eb p1eb 0 cparasitic c=20f

.option method=gear reltol=1e-4

.control
set wr_singlescale
tran 5p 80n
let h = v(half)[0]
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]

* falling clock edge at 39.5 ns
meas tran tclkfall when v(clk)=$&h fall=1 td=30n
meas tran tp1efall when v(p1e)=$&h fall=1 td=30n
meas tran tp1ebrise when v(p1eb)=$&h rise=1 td=30n
meas tran tp1fall when v(p1)=$&h fall=1 td=30n
meas tran tp1brise when v(p1b)=$&h rise=1 td=30n
meas tran tp2rise when v(p2)=$&h rise=1 td=30n
meas tran tp2bfall when v(p2b)=$&h fall=1 td=30n
meas tran tp1low when v(p1)=$&lo fall=1 td=30n
meas tran tp2start when v(p2)=$&lo rise=1 td=30n
meas tran tp1ehigh when v(p1e)=$&hi fall=1 td=30n
meas tran tp1elow when v(p1e)=$&lo fall=1 td=30n

* rising clock edge at 52 ns
meas tran tclkrise when v(clk)=$&h rise=1 td=45n
meas tran tp2fall when v(p2)=$&h fall=1 td=45n
meas tran tp2brise when v(p2b)=$&h rise=1 td=45n
meas tran tp1rise when v(p1)=$&h rise=1 td=45n
meas tran tp1bfall when v(p1b)=$&h fall=1 td=45n
meas tran tp1erise when v(p1e)=$&h rise=1 td=45n
meas tran tp1ebfall when v(p1eb)=$&h fall=1 td=45n
meas tran tp2end when v(p2)=$&lo fall=1 td=45n
meas tran tp1start when v(p1)=$&lo rise=1 td=45n
meas tran tp1estart when v(p1e)=$&lo rise=1 td=45n
meas tran tp1eup when v(p1e)=$&hi rise=1 td=45n
meas tran tp2bstart when v(p2b)=$&lo rise=1 td=45n

* supply current over one period
meas tran isupply avg i(vsupply) from=30n to=55n

let p1e_delay_ps = (tp1efall - tclkfall)*1e12
let p1_delay_ps = (tp1fall - tclkfall)*1e12
let p1e_lead_ps = (tp1fall - tp1efall)*1e12
let p2_delay_ps = (tp2rise - tclkfall)*1e12
let gap12_ps = (tp2rise - tp1fall)*1e12
let gap12_foot_ps = (tp2start - tp1low)*1e12
let p1e_fall_ps = (tp1elow - tp1ehigh)*1e12
let p2_off_delay_ps = (tp2fall - tclkrise)*1e12
let gap21_ps = (tp1rise - tp2fall)*1e12
let gap21_foot_ps = (tp1start - tp2end)*1e12
let clamp_lead_ps = (tp2bstart - tp1eup)*1e12
let skew_p1_fall_ps = (tp1brise - tp1fall)*1e12
let skew_p1_rise_ps = (tp1bfall - tp1rise)*1e12
let skew_p1e_fall_ps = (tp1ebrise - tp1efall)*1e12
let skew_p1e_rise_ps = (tp1ebfall - tp1erise)*1e12
let skew_p2_rise_ps = (tp2bfall - tp2rise)*1e12
let skew_p2_fall_ps = (tp2brise - tp2fall)*1e12
let gap_b12_ps = (tp2bfall - tp1brise)*1e12
let gap_b21_ps = (tp1bfall - tp2brise)*1e12
let power_uw = -isupply*v(vdd)[0]*1e6
print p1e_delay_ps p1_delay_ps p1e_lead_ps p2_delay_ps gap12_ps gap12_foot_ps p1e_fall_ps
print p2_off_delay_ps gap21_ps gap21_foot_ps clamp_lead_ps
print skew_p1_fall_ps skew_p1_rise_ps skew_p1e_fall_ps skew_p1e_rise_ps skew_p2_rise_ps skew_p2_fall_ps
print gap_b12_ps gap_b21_ps power_uw
write clkgen_timing.raw
.endc
