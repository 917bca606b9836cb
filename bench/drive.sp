* Pulsed driver with the crystal, timed pulses
.include $ROOT/circuit/xtalpad.spice
.include $ROOT/circuit/core.spice
.param vpp=0.16 period=30.513u width=1.9u
.param ctot=7.25p cm=2.3129f vcm={-vpp*ctot/cm}

* Supplies and ideal rails
vh vddh 0 {vdd}
vdm vddm 0 {0.75*vdd}
vsm vssm 0 {0.25*vdd}
vdl vddl 0 {vdd*7/12}
vsl vssl 0 {vdd*5/12}
vio vio 0 {vddio}
vsub sub! 0 0

* Crystal, with the motional charge of the preset swing stepped in at t = 0
cp xin xout 1.5p
rm xout arm1 30k
lm arm1 arm2 10.2k
vpre arm3 arm2 pwl(0 0 1n {vcm})
cmot arm3 xin 2.3129f

* Pins
xpadin xin vio 0 xtalpad
xpadout xout vio 0 xtalpad
cloadin xin 0 10p
cloadout xout 0 10p

* Pulses in place of the pulse generator, centred on the XOUT extremes
vpn pnsrc 0 pulse({0.25*vdd} {0.75*vdd} {period-width/2} 20n 20n {width} {period})
vpp ppsrc 0 pulse({0.25*vdd} {0.75*vdd} {period/2-width/2} 20n 20n {width} {period})
rpn pnsrc pn 10k
rpp ppsrc pp 10k
xcore pp pn vddh xout vddh vddm vssm vddl vssl 0 core

.ic v(xin)={vdd/2+vpp/2} v(xout)={vdd/2-vpp/2}
.option method=trap
.tran 61n {100*period} 0 61n
.control
run
wrdata motional.txt i(vpre) v(xin) v(xout)
let ih = -i(vh)
meas tran idd avg ih from=0 to={100*30.513u}
.endc
.end
