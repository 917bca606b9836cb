craxo model bench, energy injected per cycle by the core at 160 mVpp
.param period=30.5132u cycles=8 vpp=0.16 cswing=7.25p
.param vddm_level={0.75*vdd} vssm_level={0.25*vdd} vddl_level={vdd*7/12} vssl_level={vdd*5/12}
.param width_n=1.9u width_p=1.9u offset_n=0 offset_p=0

* Supplies, derived rails at their loaded levels
vh vddh 0 {vdd}
vdm vddm 0 {vddm_level}
vsm vssm 0 {vssm_level}
vdl vddl 0 {vddl_level}
vsl vssl 0 {vssl_level}
vio vio 0 {vddio}
vsub sub! 0 0

* Crystal, with the motional charge of the preset swing stepped in at t = 0
* cswing is the capacitance that turns the motional current into the XOUT
* swing, so the preset puts vpp on XOUT.
cp xin xout 1.5p
rm xout arm1 30k
lm arm1 arm2 10.2k
vpre arm3 arm2 pwl(0 0 1n {-vpp*cswing/2.3129f})
cmot arm3 xin 2.3129f

* Pins
xpadin xin vio 0 xtalpad_merged
xpadout xout vio 0 xtalpad_merged
cloadin xin 0 10p
cloadout xout 0 10p

* Pulses as the pulse generator gave them, timed from the XOUT extremes
* XOUT starts at its minimum, so the minima fall on whole periods and the
* maxima half a period later.
vpn pn_source 0 pulse({vssm_level} {vddm_level} {period*(1+offset_n)-width_n/2-10n} 20n 20n {width_n-20n} {period})
vpp pp_source 0 pulse({vssm_level} {vddm_level} {period*(0.5+offset_p)-width_p/2-10n} 20n 20n {width_p-20n} {period})
rpn pn_source pn 10k
rpp pp_source pp 10k
xcore pp pn vddh xout vddh vddm vssm vddl vssl 0 core

.ic v(xin)={vdd/2+vpp/2} v(xout)={vdd/2-vpp/2}
.option method=trap trtol=0.3 chgtol=1e-18
.tran 20n {cycles*period} 0 {period/500}
.control
set numdgt=12
save v(arm2) v(xin) v(xout) v(xcore.pgate) v(xcore.ngate) i(vdl) i(vsl)
run
wrdata energy.txt v(arm2,xin) v(xin) v(xout) v(xcore.pgate) v(xcore.ngate) i(vdl) i(vsl)
.endc
