* holdsw switch resistance and hold leakage

.include spice/holdsw.sp

* supplies and references
vsupply vdd 0 {vdd}
vcommon vcm 0 0.35
vhalf mid 0 {vdd/2}
vsignal sig mid 0

* track copy, bottom-plate switches
xtrack vdd 0 mid mid tsp tsn mid mid vcm vdd 0 vdd 0 0 vdd holdsw
vbottomp tsp vcm 1m
vbottomn tsn vcm 1m

* hold copy, flip-around gates
xhold vdd 0 sig sig vcm vcm houtp houtn vcm 0 vdd 0 vdd vdd 0 holdsw
vflipp houtp sig 1m
vflipn houtn sig 1m

* track copy, output reset
xreset vdd 0 mid mid vcm vcm routp sig vcm vdd 0 0 vdd 0 vdd holdsw
vresetp routp sig 1m

* hold copy, summing-node leakage
xleak vdd 0 mid mid lsp lsn mid mid vcm 0 vdd 0 vdd vdd 0 holdsw
vleakp lsp vcm 0
vleakn lsn vcm 0

.control
op
let bottom_p_ohm = 1m/(-i(vbottomp))
let bottom_n_ohm = 1m/(-i(vbottomn))
print bottom_p_ohm bottom_n_ohm

dc vsignal -0.25 0.25 0.01
let flip_p_ohm = 1m/(-i(vflipp))
let flip_n_ohm = 1m/(-i(vflipn))
let reset_ohm = 1m/(-i(vresetp))
print v(sig) flip_p_ohm flip_n_ohm reset_ohm
let flip_max_ohm = vecmax(flip_p_ohm)
let reset_max_ohm = vecmax(reset_ohm)
print flip_max_ohm reset_max_ohm

* bottom-plate resistance against the summing-node bias
dc vcommon 0.3 0.45 0.05
let bottom_p_ohm = 1m/(-i(vbottomp))
print v(vcm) bottom_p_ohm

* leakage into sp with sp moved off vcmi, sn held at vcmi
dc vleakp -20m 20m 5m
let leak_p = -i(vleakp)
let leak_n = -i(vleakn)
print v(lsp) leak_p leak_n
.endc
