* cmc and the CMFB capacitors at their typical design values
.ic v(xdut.cmc)=0.38 v(xdut.xcmfb.topp)={vdd/2} v(xdut.xcmfb.topn)={vdd/2} v(xdut.xcmfb.botp)=0.38 v(xdut.xcmfb.botn)=0.38
