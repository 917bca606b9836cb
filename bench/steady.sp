craxo steady pulsed operation at 160 mVpp
.param vpp=0.16
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/build/sequencer/preset_run.ic
.param ncycles=100
.include $ROOT/bench/macro.inc
.end
