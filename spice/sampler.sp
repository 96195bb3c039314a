* sampling switches and capacitor array

.subckt sampler vdd vss inp inn xp xn sp sn p1 p1b

* input switches
xswitchp vdd vss inp xp p1 p1b bootswitch
xswitchn vdd vss inn xn p1 p1b bootswitch

* sampling capacitors
xcsp1 sp xp cap_cmim w=9.08u l=9.08u ; 125 fF unit, eight a side
xcsp2 sp xp cap_cmim w=9.08u l=9.08u
xcsp3 sp xp cap_cmim w=9.08u l=9.08u
xcsp4 sp xp cap_cmim w=9.08u l=9.08u
xcsp5 sp xp cap_cmim w=9.08u l=9.08u
xcsp6 sp xp cap_cmim w=9.08u l=9.08u
xcsp7 sp xp cap_cmim w=9.08u l=9.08u
xcsp8 sp xp cap_cmim w=9.08u l=9.08u
xcsn1 sn xn cap_cmim w=9.08u l=9.08u ; 125 fF unit, eight a side
xcsn2 sn xn cap_cmim w=9.08u l=9.08u
xcsn3 sn xn cap_cmim w=9.08u l=9.08u
xcsn4 sn xn cap_cmim w=9.08u l=9.08u
xcsn5 sn xn cap_cmim w=9.08u l=9.08u
xcsn6 sn xn cap_cmim w=9.08u l=9.08u
xcsn7 sn xn cap_cmim w=9.08u l=9.08u
xcsn8 sn xn cap_cmim w=9.08u l=9.08u

.ends sampler
