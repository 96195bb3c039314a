* bootswitch on-resistance, boost ratio and clock power

* rshunt lets the operating point converge at ss_cold, where the isolbox diode nodes float
.option method=gear reltol=1e-4 rshunt=1e12

* supply and clock
vsupply vdd 0 {vdd}
vp1 p1src 0 pulse(0 {vdd} 12.7375n 125p 125p 12.375n 25n)
vp1b p1bsrc 0 pulse({vdd} 0 12.7375n 125p 125p 12.375n 25n)
rp1 p1src p1 100
rp1b p1bsrc p1b 100

* input level and test current
vmid mid 0 {vdd/2}
voffset in mid 0
iload 0 out 100u
xload out 0 cap_cmim w=25.8u l=25.8u

.include spice/bootswitch.sp
xswitch vdd 0 in out p1 p1b bootswitch

.control
foreach offset -0.25 -0.15 -0.05 0.05 0.15 0.25
  alter voffset dc = $offset
  tran 10p 50n 0
  meas tran level find v(in) at=47n
  meas tran held find v(out) at=47n
  meas tran boost find v(xswitch.gate) at=47n
  meas tran plate find v(xswitch.bottom) at=47n
  meas tran supply find v(vdd) at=47n
  let clock = -(v(p1src)*i(vp1) + v(p1bsrc)*i(vp1b)) - v(vdd)*i(vsupply)
  meas tran power avg clock from=25n to=50n
  let ron_ohm = (level - held)/100u
  let ratio = (boost - plate)/supply
  let power_uw = power*1e6
  echo "result vin $&level ron_ohm $&ron_ohm r $&ratio power_uw $&power_uw"
end
.endc
