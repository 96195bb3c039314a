* holdsw switch resistance and hold leakage

.include spice/holdsw.sp

* supplies and references
vsupply vdd 0 {vdd}
vcommon vcm 0 0.35
vhalf mid 0 {vdd/2}
vsignal sig mid 0

* track copy
xtrack vdd 0 trackx trackx tsp tsn tsp tsn vcm vdd 0 vdd 0 0 vdd holdsw
vtrackx trackx mid 0
vbottomp tsp vcm 1m
vbottomn tsn vcm -1m

* hold copy
xhold vdd 0 sig sig hsp hsn houtp houtn vcm 0 vdd 0 vdd vdd 0 holdsw
vflipp houtp sig 1m
vflipn houtn sig -1m
vsump hsp vcm 0
vsumn hsn vcm 0

* reset copy
xreset vdd 0 mid mid rsp rsn routp routn vcm vdd 0 0 vdd 0 vdd holdsw
vresetp routp sig 1m
vresetn routn sig -1m
vrsp rsp vcm 0
vrsn rsn vcm 0

* leakage copy
xleak vdd 0 mid mid lsp lsn mid mid vcm 0 vdd 0 vdd vdd 0 holdsw
vleakp lsp vcm 0
vleakn lsn vcm 0

.control
op
let rbottomp = 1m/(-i(vbottomp))
let rbottomn = 1m/i(vbottomn)
print rbottomp rbottomn

dc vsignal -0.25 0.25 0.01
let rflip = 1m/(-i(vflipp))
let rflipn = 1m/i(vflipn)
let rreset = 1m/(-i(vresetp))
print v(sig) rflip rflipn rreset
let rflipmax = vecmax(rflip)
let rresetmax = vecmax(rreset)
print rflipmax rresetmax

dc vleakp -20m 20m 5m
let ileakp = -i(vleakp)
let ileakn = -i(vleakn)
print v(lsp) ileakp ileakn
.endc
