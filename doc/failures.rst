Design failures
===============

Crystal drifts low without a bias
---------------------------------
In the first driver bench XIN had no DC path but the pads' leakage, so it
drifted 34 mV down over 100 cycles. In the macro the start-up block's
pseudo-resistor to mid holds XIN once the front end is on the medium pair,
so the driver bench must include it.

Ladder settles too slowly at the slow corner
--------------------------------------------
From 0 V the first ladder left the centre of VDDM and VSSM more than 10 mV
below VDDH/2 after 40 ladder cycles at the slow corner (1.1 V, 0 C), where
ideal charge sharing leaves 5.5 mV. The switches at mid and on the low ladder
see only about 0.5 V of gate drive there, and the thick-oxide switches to VSS
and VDDH about 0.4 V of overdrive, so each phase left charge behind. The mid
and low-ladder switches are now four times wider, the other thin-oxide ones
twice, and the two thick-oxide ones four times. bench/ladder.sp then gives
-9.3 mV at slow, -6.4 mV at typical and -6.4 mV at fast (schematic). Widening
the mid switches further changed nothing, so the rest is the charge sharing
itself. The added gate charge at fe/8 is a few femtojoules a cycle.
