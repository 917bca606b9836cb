Design failures
===============

Crystal drifts low without a bias
---------------------------------
In the first driver bench XIN had no DC path but the pads' leakage, so it
drifted 34 mV down over 100 cycles. In the macro the start-up block's
pseudo-resistor to mid holds XIN once the front end is on the medium pair,
so the driver bench must include it.
