craxo power-down current
.include $ROOT/circuit/craxo.spice
.include $ROOT/build/sequencer/sequencer.spice

* Supplies
vh vddh 0 {vdd}
vd vddd 0 {vdd}
vdrive vdrive 0 {vdd}
vio vio 0 {vddio}
vsub sub! 0 0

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

* PD high, EN high, from kit buffers
ven en_source 0 {vdd}
vpd pd_source 0 {vdd}
xbuf_en en en_source vdrive 0 sg13g2_buf_1
xbuf_pd pd pd_source vdrive 0 sg13g2_buf_1

* Macro and its output loads
xcraxo xin xout en pd clk clk_valid vddh vddd 0 craxo
xcapture captured captured_n clk clk_valid vdrive vdrive 0 sg13g2_dfrbp_1
cwclk clk 0 20f
cwclk_valid clk_valid 0 20f

* Start the derived rails discharged, as after a long power-down
.ic v(xcraxo.vddm)=0 v(xcraxo.vssm)=0 v(xcraxo.mid)=0 v(xcraxo.vddl)=0 v(xcraxo.vssl)=0
.ic v(xcraxo.xdll.hold)=0

* The 10 Tohm shunts let the operating point converge with the ladder's
* floating nodes, and add less than 0.1 nA in all.
.option method=gear rshunt=1e13
.tran 10n 200u 0 100n
.control
run
let ianalog = -i(vh)
meas tran analog_a avg ianalog from=100u to=200u
let analog_na = analog_a*1e9
print analog_na
.endc
.end
