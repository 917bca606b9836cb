craxo energy balance from 240 mVpp
.param vpp=0.24
* Sequencer as RTL under d_cosim, preset in RUN
.include $ROOT/circuit/sequencer_cosim.spice
.param seq_preset=1
.param ncycles=100
.include $ROOT/bench/macro.inc
.end
