* craxo whole-macro harness in RUN
* The including deck sets vpp, the preset swing, and ncycles, and includes
* the sequencer, preset in RUN.
.param pd_level=0 pd_release=1 en_stop=1
.include $ROOT/bench/pins.inc
.include $ROOT/bench/crystal.inc
.param period=30.5135u

* Locked hold voltage of the delay line at each corner, from bench/dll.sp
.param hold={vdd < 1.15 ? 0.345 : (vdd < 1.25 ? 0.602 : 0.842)}

* Presets of pins, rails and hold node
* XIN swings about its own bias point in RUN, where the pad's leakage meets
* the start-up block's bias to mid (an operating point of the two at each
* corner). Its time constant is far longer than the run.
.param xin_dc={vdd < 1.15 ? 0.456 : (vdd < 1.25 ? 0.569 : 0.662)}
.ic v(xin)={xin_dc+vpp/2} v(xout)={vdd/2-vpp/2}
.ic v(xcraxo.vddm)={0.75*vdd} v(xcraxo.vssm)={0.25*vdd} v(xcraxo.mid)={0.5*vdd}
.ic v(xcraxo.vddl)={vdd*7/12} v(xcraxo.vssl)={vdd*5/12}
.ic v(xcraxo.xdll.hold)={hold} v(xcraxo.xdll.pump)={hold}

* Presets of the FE path
* The front end is self-biased at its trip point, so without these the
* operating point has the comparator, the delay line and the sequencer clock
* at mid-rail, where Newton steps end in NaN. FE starts low as the sequencer
* preset assumes, which the coupling capacitor allows at any XIN.
.ic v(xcraxo.xfrontend.sch)={0.25*vdd} v(xcraxo.xfrontend.fe_n)={0.75*vdd}
.ic v(xcraxo.fe)={0.25*vdd} v(xcraxo.feclk)=0

* Step control
* The default charge tolerance of 10 fC is larger than a whole edge on the
* femtofarad nodes of the starved stages, so the step grew into regenerative
* edges and the solve failed. ngspice holds trtol at 1 while d_cosim devices
* are present. No node shunt is set, because 1e15 ohm at the crystal's
* internal nodes, hundreds of volts from ground, adds about 27 % to its loss.
* gmin is cut to 10 fS because the slow corner's operating point failed at
* the default of 1 pS on a pad diode once the delay line had its limiter.
.param step_divisor=500
.option method=trap trtol=1 chgtol=1e-15 klu gmin=1e-14
.tran {period/step_divisor} {ncycles*period} 0 {period/step_divisor}
.save v(xin) v(xout) v(clk) v(clk_valid) v(xcraxo.xcore.pgate) v(xcraxo.xcore.ngate) i(vpre) i(vh) i(vd)
.save v(xcraxo.vddl) v(xcraxo.vssl) v(xcraxo.vddm) v(xcraxo.vssm)
.control
set num_threads=1
set numdgt=12
run
rusage traniter accept rejected
wrdata macro.txt v(xin) v(xout) v(clk) v(clk_valid) v(xcraxo.xcore.pgate) v(xcraxo.xcore.ngate) i(vpre) i(vh) i(vd) v(xcraxo.vddl) v(xcraxo.vssl) v(xcraxo.vddm) v(xcraxo.vssm)
.endc
