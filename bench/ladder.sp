craxo ladder settling from 0 V
.param period=30.5176u

* Supplies and clock, the clock through a kit inverter for real edges
vh vddh 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {period/2} 20n 20n {period/2} {period})
xclock lad_clk clock_source vddh 0 sg13g2_inv_1

* Load currents in RUN at each corner
* Measured in short schematic design runs of the blocks at slow, typical and
* fast: the locked delay line, pulse generator, converters and front end on
* the medium pair, and the switch pair at 160 mVpp on the loaded low pair.
.param medium_load={vdd < 1.15 ? 8.1n : (vdd < 1.25 ? 5.4n : 55n)}
.param low_load={vdd < 1.15 ? 2.6n : (vdd < 1.25 ? 7.0n : 5.0n)}

* Ladder with its loads in RUN
xladder lad_clk vddh vddm mid vssm vddl vssl 0 ladder
rlow vddl vssl {vdd/6/low_load}
rmedium vddm vssm {vdd/2/medium_load}

* Start with every derived rail and flying capacitor discharged
.ic v(vddm)=0 v(vssm)=0 v(mid)=0 v(vddl)=0 v(vssl)=0
.ic v(xladder.top1)=0 v(xladder.bottom1)=0 v(xladder.top2)=0 v(xladder.bottom2)=0
.ic v(xladder.top3)=0 v(xladder.bottom3)=0 v(xladder.top4)=0 v(xladder.bottom4)=0
.ic v(xladder.top5)=0 v(xladder.bottom5)=0

.option method=gear
.tran 50n {41*period} 0 {period/100}
.control
run
* Read the rails after 40 ladder cycles
let centre_error = (v(vddm) + v(vssm))/2 - v(vddh)/2
let low_centre_error = (v(vddl) + v(vssl))/2 - v(vddh)/2
let medium_span = v(vddm) - v(vssm)
let low_span = v(vddl) - v(vssl)
meas tran centre_v find centre_error at=1.2207e-3
meas tran low_centre_v find low_centre_error at=1.2207e-3
meas tran medium_span_v find medium_span at=1.2207e-3
meas tran low_span_v find low_span at=1.2207e-3
let rail_centre_mv = centre_v*1000
let low_centre_mv = low_centre_v*1000
let medium_span_mv = medium_span_v*1000
let low_span_mv = low_span_v*1000

* Droop of each span below its unloaded value
let medium_droop_mv = 1000*v(vddh)[0]/2 - medium_span_mv
let low_droop_mv = 1000*v(vddh)[0]/6 - low_span_mv
print rail_centre_mv low_centre_mv medium_span_mv low_span_mv medium_droop_mv low_droop_mv
.endc
.end
