mestrack fft bench: 8.125 MHz, 1.0 Vpp differential, 40 MS/s
.include spice/mestrack.sp
.include spice/sampler.sp
.include benches/lib/nextstage.sp
.include benches/lib/start.sp

.param period=25n edge=125p fin=8.125e6 amplitude=0.25

vdd vdd 0 {vdd}
vclock clksrc 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
rclock clksrc clk 100
rclocknext clksrc clknext 100
ibias 0 ibias 20u
rbias ibias 0 1meg

* 50 ohm per side around vdd/2
vinp sourcep 0 sin({vdd/2} {amplitude} {fin} 0 0 30)
vinn sourcen 0 sin({vdd/2} {-amplitude} {fin} 0 0 30)
rinp sourcep inp 50
rinn sourcen inn 50

xdut vdd 0 clk ibias inp inn outp outn mestrack
xload vdd 0 clknext outp outn nextstage

* 20 settling periods, then 64 samples and the last read
.tran 50p {86*period}

* output stack of the OTA, for the headroom print at the output extremes
.save all
+ @n.xdut.xamp.xsrcp.nsg13_lv_pmos[vds] @n.xdut.xamp.xsrcp.nsg13_lv_pmos[vdss]
+ @n.xdut.xamp.xdrvp.nsg13_lv_nmos[vds] @n.xdut.xamp.xdrvp.nsg13_lv_nmos[vdss]
+ @n.xdut.xamp.xsrcn.nsg13_lv_pmos[vds] @n.xdut.xamp.xsrcn.nsg13_lv_pmos[vdss]
+ @n.xdut.xamp.xdrvn.nsg13_lv_nmos[vds] @n.xdut.xamp.xdrvn.nsg13_lv_nmos[vdss]

.control
run
set filetype=binary
write waves.raw
.endc
