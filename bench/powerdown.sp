craxo power-down current
.param pd_level={vdd} pd_release=1 en_stop=1
.include $ROOT/bench/pins.inc
.include $ROOT/build/sequencer/sequencer.spice

* Crystal at rest
cp xin xout 1.5p
rm xout arm1 30k
lm arm1 arm2 10.2k
cmot arm2 xin 2.3129f

* Pins with the kit pads and load capacitors
xpadin xin vio 0 xtalpad
xpadout xout vio 0 xtalpad
cloadin xin 0 10p
cloadout xout 0 10p

* Start the derived rails discharged, as after a long power-down
.ic v(xcraxo.vddm)=0 v(xcraxo.vssm)=0 v(xcraxo.mid)=0 v(xcraxo.vddl)=0 v(xcraxo.vssl)=0
.ic v(xcraxo.xdll.hold)=0

* The 1 Tohm shunts let the operating point converge with the floating nodes
* of the idle ladder and gap timer. At most 1.2 pA each, about 0.4 nA in
* all, which only makes the figure pessimistic. With the sparse solver the
* operating point failed at fast once the delay line had its own bias branch,
* and KLU finds it.
.option method=gear rshunt=1e12 klu
.tran 10n 200u 0 100n
.control
run
let ianalog = -i(vh)
meas tran analog_a avg ianalog from=100u to=200u
let analog_na = analog_a*1e9
print analog_na
.endc
.end
