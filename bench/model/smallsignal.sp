craxo model bench, pin network and switch resistance
.param vddm_level={0.75*vdd} vssm_level={0.25*vdd} vddl_level={vdd*7/12} vssl_level={vdd*5/12}
.param mid_level={0.5*vdd} probe=10m

* Supplies, derived rails at their loaded levels
vh vddh 0 {vdd}
vdm vddm 0 {vddm_level}
vsm vssm 0 {vssm_level}
vdl vddl 0 {vddl_level}
vsl vssl 0 {vssl_level}
vmid mid 0 {mid_level}
vio vio 0 {vddio}
vsub sub! 0 0
voff off 0 0

* START, every derived rail at 0 V, as the start-up bench
xstartup_a xin_a xout_a vddh off off vddh 0 startup
xfrontend_a xin_a fe_a vddh off off off vddh off off 0 frontend
xcore_a off off off xout_a vddh off off off off 0 core
cfe_a fe_a 0 5f
xpadin_a xin_a vio 0 xtalpad
xpadout_a xout_a vio 0 xtalpad
cloadin_a xin_a 0 10p
cloadout_a xout_a 0 10p
cp_a xin_a xout_a 1.5p
itest_a xout_a xin_a dc 0 ac 1

* SETTLE and LOCK, with the XIN bias to mid
xstartup_s xin_s xout_s vddh vddh mid vddh 0 startup
xfrontend_s xin_s fe_s vddh off off off vddh off off 0 frontend
xcore_s off off off xout_s vddh vddm vssm vddl vssl 0 core
cfe_s fe_s 0 5f
xpadin_s xin_s vio 0 xtalpad
xpadout_s xout_s vio 0 xtalpad
cloadin_s xin_s 0 10p
cloadout_s xout_s 0 10p
cp_s xin_s xout_s 1.5p
itest_s xout_s xin_s dc 0 ac 1

* Guess for the settling switches' gates
* In DC each gate hangs on its diode's leakage, so the operating point needs
* a starting guess near the reference.
.nodeset v(xfrontend_a.settle_n)={0.5*vdd} v(xfrontend_a.settle_p)={0.5*vdd}
.nodeset v(xfrontend_s.settle_n)={0.5*vdd} v(xfrontend_s.settle_p)={0.5*vdd}

* RUN between pulses, both switches off, driven across the pins
* The front end is left out because its 150 fF coupling capacitor in series
* with about 12 fF of gate adds near 0.1 % to each pin. The resistor stands
* in for the DC level that the pulse balance gives XOUT and adds about
* 0.2 kOhm of series loss.
xstartup_b xin_b xout_b off vddh mid vddh 0 startup
xcore_b vssm vssm vddh xout_b vddh vddm vssm vddl vssl 0 core
rbias_b xout_b mid 1g
xpadin_b xin_b vio 0 xtalpad
xpadout_b xout_b vio 0 xtalpad
cloadin_b xin_b 0 10p
cloadout_b xout_b 0 10p
cp_b xin_b xout_b 1.5p
itest_b xout_b xin_b dc 0 ac 1

* The same network driven from XOUT alone, as the switches see it
xstartup_c xin_c xout_c off vddh mid vddh 0 startup
xcore_c vssm vssm vddh xout_c vddh vddm vssm vddl vssl 0 core
rbias_c xout_c mid 1g
xpadin_c xin_c vio 0 xtalpad
xpadout_c xout_c vio 0 xtalpad
cloadin_c xin_c 0 10p
cloadout_c xout_c 0 10p
cp_c xin_c xout_c 1.5p
itest_c 0 xout_c dc 0 ac 1

* The network of the energy run, merged pads and no start-up block
xcore_d vssm vssm vddh xout_d vddh vddm vssm vddl vssl 0 core
rbiasin_d xin_d mid 1g
rbiasout_d xout_d mid 1g
xpadin_d xin_d vio 0 xtalpad_merged
xpadout_d xout_d vio 0 xtalpad_merged
cloadin_d xin_d 0 10p
cloadout_d xout_d 0 10p
cp_d xin_d xout_d 1.5p
itest_d xout_d xin_d dc 0 ac 1

* Switch pair held on, XOUT a small step inside its rail
xcore_p vddm vssm vddh xout_p vddh vddm vssm vddl vssl 0 core
vxout_p xout_p 0 {vddl_level-probe}
xcore_n vssm vddm vddh xout_n vddh vddm vssm vddl vssl 0 core
vxout_n xout_n 0 {vssl_level+probe}
.csparam step={probe}

.control
set numdgt=12
op
let rsw_p_ohm = $&step/abs(i(vxout_p))
let rsw_n_ohm = $&step/abs(i(vxout_n))
print rsw_p_ohm rsw_n_ohm
ac lin 1 32768 32768
let omega = 2*pi*32768
let start = v(xin_a) - v(xout_a)
let settle = v(xin_s) - v(xout_s)
let run = v(xin_b) - v(xout_b)
let probe = v(xin_d) - v(xout_d)
let rneg_start_ohm = -real(start)
let rneg_settle_ohm = -real(settle)
let rload_run_ohm = real(run)
let rload_probe_ohm = real(probe)
let c_series_farad = -1/(omega*imag(run))
let ceq_sw_farad = -1/(omega*imag(v(xout_c)))
let z_in_start_ohm = abs(v(xin_a))
let z_in_settle_ohm = abs(v(xin_s))
let z_in_run_ohm = abs(v(xin_b))
let z_out_run_ohm = abs(v(xout_b))
let z_out_probe_ohm = abs(v(xout_d))
print rneg_start_ohm rneg_settle_ohm rload_run_ohm rload_probe_ohm c_series_farad ceq_sw_farad
print z_in_start_ohm z_in_settle_ohm z_in_run_ohm z_out_run_ohm z_out_probe_ohm
.endc
