craxo model bench, loaded rails with the ladder at fe/8
.param period=30.5132u ladder_cycles=12

* Supply and ladder clock at fe/8, through a real source impedance
vh vddh 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {4*period} 20n 20n {4*period-20n} {8*period})
rclock clock_source lad_clk 10k
cwclock lad_clk 0 5f

* Ladder with its loads in RUN, the switch pair and the medium blocks
xladder lad_clk vddh vddm mid vssm vddl vssl 0 ladder
rlow vddl vssl 34meg
rmedium vddm vssm 55meg

* Preset every rail and flying capacitor to its unloaded level in phase A
.ic v(vddm)={0.75*vdd} v(vssm)={0.25*vdd} v(mid)={0.5*vdd} v(vddl)={vdd*7/12} v(vssl)={vdd*5/12}
.ic v(xladder.top1)={0.25*vdd} v(xladder.bottom1)=0
.ic v(xladder.top2)={0.5*vdd} v(xladder.bottom2)={0.25*vdd}
.ic v(xladder.top3)={0.75*vdd} v(xladder.bottom3)={0.5*vdd}
.ic v(xladder.top4)={vdd*5/12} v(xladder.bottom4)={vdd*3/12}
.ic v(xladder.top5)={vdd*7/12} v(xladder.bottom5)={vdd*5/12}

.option method=gear
.tran 100n {ladder_cycles*8*period} 0 500n
.control
set numdgt=12
save v(vddh) v(vddm) v(vssm) v(vddl) v(vssl) v(mid)
run
wrdata ladder.txt v(vddh) v(vddm) v(vssm) v(vddl) v(vssl) v(mid)
.endc
