craxo steady pulsed operation at 160 mVpp
.param vpp=0.16
* Sequencer as RTL under d_cosim, preset in RUN
.include $ROOT/circuit/sequencer_cosim.spice
.param seq_preset=1
.param ncycles=100
.include $ROOT/bench/macro.inc
.end
