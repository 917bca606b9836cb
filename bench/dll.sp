* craxo DLL and pulse generator testbench
.include $ROOT/circuit/dll.spice
.include $ROOT/circuit/pulsegen.spice
.include $ROOT/circuit/core.spice

.param period={1/32768} t0=1u
.param tpre={t0+1.5*period} trun={t0+21.5*period}
.param tmove={t0+5.75*period}

* Supplies
vdd vddh 0 {vdd}
vddm vddm 0 {0.75*vdd}
vssm vssm 0 {0.25*vdd}
vddmc vddm_core 0 {0.75*vdd}
vssmc vssm_core 0 {0.25*vdd}
vddl vddl 0 {vdd*7/12}
vssl vssl 0 {vdd*5/12}

* Front-end stand-in
* Three sources in series give FE at VDDH level for six cycles and at medium
* level after that, with the offset step in the low phase of cycle 5. The
* resistor and cwfe give FE a real source impedance. A kit inverter on moving
* rails stopped the typical run with a timestep too small on fe.
vfehigh fe_high 0 pulse(0 {vdd} {t0} 20n 20n {period/2-20n} {period} 6)
vfemedium fe_medium fe_high pulse(0 {0.5*vdd} {t0+6*period} 20n 20n {period/2-20n} {period})
vfeoffset fe_source fe_medium pwl(0 0 {tmove} 0 {tmove+1u} {0.25*vdd})
rfe fe_source fe 20k

* Sequencer levels, changed at FE falling edges
vpre pre_in 0 pwl(0 {vdd} {tpre} {vdd} {tpre+20n} 0)
vrun run_in 0 pwl(0 0 {tpre} 0 {tpre+20n} {vdd} {trun} {vdd} {trun+20n} 0)
xbpre dll_pre pre_in vddh 0 sg13g2_buf_1
xbrun dll_run run_in vddh 0 sg13g2_buf_1
xben drive_en vddh vddh 0 sg13g2_buf_1
cwpre dll_pre 0 5f
cwrun dll_run 0 5f
cwen drive_en 0 5f
cwfe fe 0 5f

* Blocks, with the core as the pulse load
* The line has medium sources of its own, so its current can be told from
* the pulse generator's.
vlinedd vddm_line 0 {0.75*vdd}
vliness vssm_line 0 {0.25*vdd}
xdll fe dll_run dll_pre tap6 tap8 tap22 tap24 nbias pbias vddm_line vssm_line 0 dll

* Limiter node preset
* The slow corner's operating point failed through every stepping method
* once the line's bias branch had its limiter. Starting the limiter's drain
* at VDDM, as at power-up, lets it converge in gmin stepping. KLU converged
* too but stopped the fast transient at 279 us.
.ic v(xdll.vtoi_s)={0.75*vdd}
xpulse tap6 tap8 tap22 tap24 drive_en pp pn vddm vssm 0 pulsegen
xcore pp pn drive_en xout vddh vddm_core vssm_core vddl vssl 0 core
cxout xout 0 11.5p

* Solver options
* The 1 Pohm shunt on every node lets the slow-corner operating point
* converge. It leaks below a femtoamp from the hold node.
* Gear is used because the trapezoidal rule rings point by point on the stiff
* FE node (20 kOhm into a few femtofarads) and then stops at a converter edge.
* The step is held to 50 ns because the core's level converters flip within
* one longer step, and once that Newton solve fails the run does not recover.
* gmin is cut from 1 pS to 1 fS because the default put about 2 pA on the
* hold node, fifty times its leakage at typical, and the held line drifted
* by up to 0.7 cells.
.option method=gear trtol=1 reltol=1e-4 rshunt=1e15 gmin=1e-15
.control
* Print time to 12 digits. The default resolves only 1 ps at 1 ms, and steps
* at a converter edge are shorter, which leaves repeated times in dll.txt.
set numdgt=12
save v(vddh) v(fe) v(xdll.tap32) v(xcore.ngate) v(xcore.pgate) i(vddm) i(vssm) v(xdll.hold) i(vlinedd) i(vliness)
echo "running 52 cycles"
tran 20n 1.5971m 0 50n
wrdata dll.txt v(vddh) v(fe) v(xdll.tap32) v(xcore.ngate) v(xcore.pgate) i(vddm) i(vssm) v(xdll.hold) i(vlinedd) i(vliness)
.endc
.end
