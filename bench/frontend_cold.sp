craxo front-end cold start with the start-up inverter
.include $ROOT/circuit/frontend.spice
.include $ROOT/circuit/startup.spice
.include $ROOT/circuit/outbuf.spice
.include $ROOT/circuit/gaptimer.spice
.include $ROOT/circuit/dll.spice
.include $ROOT/circuit/core.spice
.include $ROOT/circuit/xtalpad.spice

* Supplies in START, every derived rail still at 0 V
vh vddh 0 {vdd}
vd vddd 0 {vdd}
vio vio 0 {vddio}
vsub sub! 0 0
vzero zero 0 0

* Crystal still ringing at 154 mVpp
* The motional charge is stepped in at t = 0 about the pins' power-down
* levels, where the pads' leakage meets every other leakage into the pins
* with the whole macro off (a DC sweep of each pin at each corner). The
* operating point with free pins fails at typical, so the levels are preset.
.param vpp=0.154
.include $ROOT/bench/crystal.inc
.param xin_off={vdd < 1.15 ? 0.046 : (vdd < 1.25 ? 0.075 : 1.148)}
.param xout_off={vdd < 1.15 ? 0.044 : (vdd < 1.25 ? 0.079 : 1.148)}
.ic v(xin)={xin_off} v(xout)={xout_off}

* Enables of START from kit buffers at 2 us, as the sequencer raises them
ven start_source 0 pwl(0 0 2u 0 2.002u {vdd})
xbuf_startup startup_en start_source vddd 0 sg13g2_buf_1
xbuf_fe fe_en start_source vddd 0 sg13g2_buf_1
xbuf_gap gap_en start_source vddd 0 sg13g2_buf_1
xbuf_pre dll_pre start_source vddd 0 sg13g2_buf_1

* Blocks wired as in craxo, with the pulse path idle
xstartup xin xout startup_en zero mid vddh 0 startup
xfrontend xin fe fe_en zero nbias pbias vddh vddm vssm 0 frontend
xoutbuf fe zero zero feclk clk vddh vddm vssm 0 outbuf
xgaptimer feclk gap_en gap vddh 0 gaptimer
xdll fe zero dll_pre tap6 tap8 tap22 tap24 nbias pbias vddm vssm 0 dll
xcore zero zero zero xout vddh vddm vssm vddl vssl 0 core

* Derived rails with the ladder's decoupling, discharged and unclocked
cvddm vddm 0 100p
cvssm vssm 0 100p
cmid mid 0 100p
cvddl vddl 0 100p
cvssl vssl 0 100p

* Sequencer clock buffer and wire loads
xseqclk seq_clk feclk vddd 0 sg13g2_buf_1
cwfe fe 0 5f
cwfeclk feclk 0 5f
cwseq_clk seq_clk 0 3f
cwgap gap 0 3f
cwclk clk 0 20f
cwnbias nbias 0 5f
cwpbias pbias 0 5f
cwtap6 tap6 0 3f
cwtap8 tap8 0 3f
cwtap22 tap22 0 3f
cwtap24 tap24 0 3f
cwxin xin 0 20f
cwxout xout 0 20f

* Power-down guess for the Pierce stack
* Every device of the stack is off, so its inner nodes float and the
* operating point fails without a starting guess.
.nodeset v(xstartup.n1)=0 v(xstartup.n2)=0 v(xstartup.n3)=0 v(xstartup.n4)=0
.nodeset v(xstartup.n5)=0 v(xstartup.n6)=0 v(xstartup.n7)=0 v(xstartup.ns)=0

* Step control
* The charge tolerance, trtol and T/2000 maximum step are those of
* bench/frontend.sp. KLU and a 10 fS gmin find the operating point with the
* pins preset.
.option method=trap trtol=0.3 chgtol=1e-18 klu gmin=1e-14

.control
set num_threads=1
set numdgt=12
save v(fe) v(xin) v(fe_en) v(vddh) v(xout)

* Drop the transit time of the pad diode to VSS
* Its 0.7 us transit time with the soft breakdown that sets the pad's
* leakage stopped every run with a timestep too small at the first fast edge
* while the pins sat at their power-down levels. The transit time acts only
* under forward bias, which the pins never reach here.
altermod darea tt=0
altermod dperim tt=0

echo "cold start with the start-up inverter, 40 cycles"

tran 5n 1.223m 0 15n
wrdata cold.txt v(fe) v(xin) v(fe_en) v(vddh)
rusage traniter accept totaltime
.endc
.end
