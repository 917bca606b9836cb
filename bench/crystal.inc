* Crystal with its preset swing, pads and load capacitors
* The motional charge of the swing vpp is stepped in at t = 0, so XIN starts
* at its maximum. The including deck sets vpp and presets XIN and XOUT.
.param ctot=7.25p cm=2.3129f vcm={-vpp*ctot/cm}

* Crystal
cp xin xout 1.5p
rm xout arm1 30k
lm arm1 arm2 10.2k
vpre arm3 arm2 pwl(0 0 1n {vcm})
cmot arm3 xin 2.3129f

* Pins with pads and load capacitors
xpadin xin vio 0 xtalpad_merged
xpadout xout vio 0 xtalpad_merged
cloadin xin 0 10p
cloadout xout 0 10p
