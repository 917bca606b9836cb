craxo energy balance from 80 mVpp
.param vpp=0.08
* Sequencer as RTL under d_cosim, preset in RUN
.include $ROOT/circuit/sequencer_cosim.spice
.param seq_preset=1
.param ncycles=100
.include $ROOT/bench/macro.inc
.end
