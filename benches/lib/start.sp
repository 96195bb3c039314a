* operating point with the common-mode loop closed
* The CMFB senses through capacitors, so .op alone leaves the common-mode loop open, and with about
* 70 dB of common-mode gain any .ic on cmc or the outputs starts the outputs at a rail. For the
* operating point only, the sensing node is tied to the output common mode shifted by vocm less vcmi,
* as the sensing capacitors hold it; the tie opens 10 ps into the transient. The capacitors then start
* from the charges that the settled loop gives them.
bstartsense startsense 0 v = (v(outp) + v(outn))/2 - v(xdut.vocm) + v(xdut.vcms)
sstartsense startsense xdut.xcmfb.sense startgate 0 starttie
vstartgate startgate 0 pwl(0 1 10p 0)
.model starttie sw vt=0.5 vh=0.1 ron=1k roff=1e15

* the refresh switches' middle nodes float in track
.ic v(xdut.xcmfb.midp)={0.29*vdd} v(xdut.xcmfb.midn)={0.29*vdd}
