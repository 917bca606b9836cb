craxo start-up negative resistance
.include $ROOT/circuit/xtalpad.spice

* Supplies, every derived rail still at 0 V
vh vddh 0 {vdd}
vio vio 0 {vddio}
vsub sub! 0 0
vstart enable 0 {vdd}
voff off 0 0

* START state around the crystal pins
xstartup xin xout enable off off vddh 0 startup
xfrontend xin fe enable off off off vddh off off 0 frontend
xcore off off off xout vddh off off off off 0 core
cfe fe 0 5f

* Pins with pads, load capacitors and Cp
xpadin xin vio 0 xtalpad
xpadout xout vio 0 xtalpad
cloadin xin 0 10p
cloadout xout 0 10p
cp xin xout 1.5p

* Test current in place of the motional arm
itest xout xin dc 0 ac 1

.control
op
let xin_v = v(xin)
let xout_v = v(xout)
let trip_error_mv = 1e3*(v(xin) - v(vddh)/2)
print xin_v xout_v trip_error_mv
ac lin 1 32768 32768
let impedance = v(xin) - v(xout)
let rneg_kohm = -real(impedance)/1e3
print rneg_kohm
.endc
.end
