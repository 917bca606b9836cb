craxo handoff from reset release
.param vpp=0.1
.param ncycles=100
.param period=30.5135u
.param pd_level={vdd} pd_release=1u en_stop={96*period}

* Sequencer as RTL under d_cosim, held in reset by PD
.include $ROOT/circuit/sequencer_cosim.spice
.param seq_preset=0
.include $ROOT/bench/pins.inc
.include $ROOT/bench/crystal.inc

* Presets
* Every derived rail and the hold node start at 0 V. The pins swing about
* the start-up inverter's own bias point (bench/startup.sp), since its
* feedback resistor would take some ten cycles to pull them there.
.param pierce={vdd < 1.15 ? 0.490 : (vdd < 1.25 ? 0.538 : 0.595)}
.ic v(xin)={pierce+vpp/2} v(xout)={pierce-vpp/2}
.ic v(xcraxo.vddm)=0 v(xcraxo.vssm)=0 v(xcraxo.mid)=0 v(xcraxo.vddl)=0 v(xcraxo.vssl)=0
.ic v(xcraxo.xdll.hold)=0

* Step control
* Gear with trtol below 1, so the step is already short when the front end's
* comparator starts to regenerate from its slowly moving input. A longer step
* lands past the fold of the comparator's hysteresis loop, Newton cycles there,
* and ngspice retries from the failed iterate, which ends the run with
* 'timestep too small' once an iterate has overflowed (doc/failures.rst). The
* sequencer's A devices force trtol to 1 unless it is set below 1, and at 1
* the slow corner already fails and recovers at some FE edges. No rshunt is
* set, because the internal nodes of the motional arm sit hundreds of volts
* from ground, and 1 Tohm there damps the crystal nearly 300 times more than Rm.
* Gear itself adds about 7 % of the crystal's own loss at this step.
.option method=gear trtol=0.5 chgtol=1e-16 klu
.tran 61n {ncycles*period} 0 61n
.save v(xin) v(xout) v(clk) v(clk_valid) v(xcraxo.fe) v(xcraxo.medium) v(xcraxo.drive_en) v(xcraxo.vddm) v(xcraxo.vssm)
.save v(xcraxo.xcore.pgate) v(xcraxo.xcore.ngate) v(xcraxo.startup_en)
.control
set num_threads=1
set numdgt=12
run
rusage all
wrdata handoff.txt v(xin) v(xout) v(clk) v(clk_valid) v(xcraxo.fe) v(xcraxo.medium) v(xcraxo.drive_en) v(xcraxo.vddm) v(xcraxo.vssm) v(xcraxo.xcore.pgate) v(xcraxo.xcore.ngate) v(xcraxo.startup_en)
.endc
.end
