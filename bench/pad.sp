craxo crystal pad, kit cell against merged
.include $ROOT/circuit/xtalpad.spice

* Both pads biased from one sweep source
vio vio 0 {vddio}
vsub sub! 0 0
vpad pad 0 dc {vdd/2} ac 1
vkit pad padkit 0
vmerged pad padmerged 0
xkit padkit vio 0 xtalpad
xmerged padmerged vio 0 xtalpad_merged
.csparam supply={vdd}

.control
* Compare capacitance at 32.768 kHz
ac lin 1 32768 32768
let ckit = imag(i(vkit))/(2*pi*32768)
let cmerged = imag(i(vmerged))/(2*pi*32768)
let pad_cap_pf = real(ckit)*1e12
let pad_cap_error_pct = 100*abs(real(cmerged)/real(ckit) - 1)
print pad_cap_pf pad_cap_error_pct

* Compare leakage across 0 to VDDH
let step = supply/24
dc vpad 0 $&supply $&step
* Take the error against the largest leakage, since the leakage crosses zero
let leak_kit = vecmax(abs(i(vkit)))
let difference = vecmax(abs(i(vmerged) - i(vkit)))
let pad_leak_error_pct = 100*difference/leak_kit
let pad_leak_max_pa = leak_kit*1e12
print pad_leak_error_pct pad_leak_max_pa
.endc
.end
