craxo model bench, pulse width and position from the locked delay line
.param period=30.5132u t0=1u cycles=20
.param vddm_level={0.75*vdd} vssm_level={0.25*vdd} vddl_level={vdd*7/12} vssl_level={vdd*5/12}

* Supplies at the loaded ladder levels
vh vddh 0 {vdd}
vdm vddm 0 {vddm_level}
vsm vssm 0 {vssm_level}
vdl vddl 0 {vddl_level}
vsl vssl 0 {vssl_level}

* Front-end stand-in on the medium pair, through a real source impedance
vfe fe_source 0 pulse({vssm_level} {vddm_level} {t0} 20n 20n {period/2-20n} {period})
rfe fe_source fe 20k
cwfe fe 0 5f

* Sequencer levels, precharge then a running loop
vpre pre_source 0 pwl(0 {vdd} {t0+1.5*period} {vdd} {t0+1.5*period+20n} 0)
vrun run_source 0 pwl(0 0 {t0+1.5*period} 0 {t0+1.5*period+20n} {vdd})
rpre pre_source dll_pre 10k
rrun run_source dll_run 10k
cwpre dll_pre 0 5f
cwrun dll_run 0 5f

* Delay line, pulse generator and the core as its load
xdll fe dll_run dll_pre tap6 tap8 tap22 tap24 nbias pbias vddm vssm 0 dll
xpulse tap6 tap8 tap22 tap24 vddh pp pn vddm vssm 0 pulsegen
xcore pp pn vddh xout vddh vddm vssm vddl vssl 0 core
cxout xout 0 12.8p

* Step control
* Gear with trtol 1, a 50 ns step limit and gmin of 1 fS, as in the
* delay-line bench. The default gmin of 1 pS puts about 2 pA on the hold node,
* and with it the present line stopped with a timestep too small on the hold
* node at the fast corner. Trap with chgtol=1e-18 takes more than twice as
* long here, and no crystal is simulated, so Gear's damping does not matter.
.option method=gear trtol=1 rshunt=1e15 gmin=1e-15
.tran 20n {t0+(cycles+1.6)*period} 0 50n
.control
set numdgt=12
save v(fe) v(xdll.tap32) v(pp) v(pn) v(xcore.pgate) v(xcore.ngate)
run
wrdata pulses.txt v(fe) v(xdll.tap32) v(pp) v(pn) v(xcore.pgate) v(xcore.ngate)
.endc
