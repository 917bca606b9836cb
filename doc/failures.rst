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

Transients stop with 'timestep too small'
-----------------------------------------
Transients of the front end, of the delay-line bench and of the gate-level
sequencer stop within a few cycles with a time step near 1e-19 s, each time at
a switching edge, while the node that ngspice names (XIN, fe) is only the one
with the largest capacitor. The same front-end deck stops or finishes
depending on a single wire-load value, the tolerance options or the solver,
so the cause is not in one block. No tolerance setting made it robust
(reltol down to 1e-6, abstol, vntol, chgtol, trtol, itl4, gmin, Gear with
orders 1 and 2). A maximum step of 5 ns lets the front-end deck finish and a
2 ns step the gate-level sequencer, at about twelve times the cost of the
planned T/500 step. The whole macro is not run until this is solved. The
d_cosim form of the sequencer runs 100 cycles at typical in 90 s.

A kit flip-flop alone shows a related fault (tests/cases/toggle_flop.sp). Wired
as a divider by two, its 50th Q rise should come near 2.99 ms. Trapezoidal
integration with a 61 ns step gave 2.81 ms, and Gear or a 5 ns step gave
1.50 ms, where Q followed CLK. In a run with a 1 ns step the falling CLK edge,
both inner clock phases and the slave latch all changed within one step. A
ring of five kit inverters gives a plausible 26 ps a stage, and a MOS gate
charged through 1 Mohm gives the time constant of its gate capacitance, so
the device charges are present. With a 5 ns maximum step one step of 1.4 ns
spanned the falling CLK edge, both inner clock phases and the master latch,
and the flip-flop lost its state. With a 10 ps maximum step the same edge
resolves over tens of picoseconds and the flip-flop holds. The step control
therefore does not shorten the step for nodes that carry only kit MOS charge,
and a kit cell, which has no wire capacitors, is integrated across its own
races. The project's own blocks carry a wire capacitor on every internal net,
which the step control does see, but they still stop as described above.

Held delay drifted by a cell
----------------------------
With DLL_RUN low the pump node floated, and the thin-oxide PMOS cut switch at
zero drive leaked it into the hold node, so the line drifted 0.96 cells over
30 held cycles. The cut PMOS is now thick oxide beside a thin-oxide NMOS, and
the hold capacitor went from 1.5 pF to 3 pF (-0.36 cells at typical).

Delay line locked on 22 periods at the slow corner
--------------------------------------------------
With 1.5 pF and a pump of twelve times the bias current, the first burst
cycle stepped the hold node 111 mV and the delay jumped from 0.2 T to 4 T.
The 3 pF capacitor halves that step, and the slow corner locks in 3 cycles.

Pulses early by two percent
---------------------------
Tap 32 carried three gate loads, so the other cells ran fast and both pulses
came about 2 % of a period early. It now drives one inverter.

Sequencer reset looped through its own state
--------------------------------------------
The first RTL built its asynchronous reset from a term that included the RUN
register, which the reset clears, and Yosys reported a logic loop. The reset
is now built from PD, EN and a falling-edge register that only PD clears.

Gap timer follows leakage
-------------------------
The gap timer's ramp is charged by the off current of a 14 um PMOS. It trips
after 0.945 periods at typical, never within 2.5 periods at slow and after
0.017 periods at fast, because leakage moves by orders of magnitude over the
corners. It needs a current ratioed to the period, for example from a
capacitor switched by fe.

Front-end reference follows leakage
-----------------------------------
A thin-oxide NMOS with its gate tied to its source gave 53 pA at typical,
1.9 pA at slow and 1.5 nA at fast, no better than a rail-biased inverter. The
front end now mirrors the delay line's starving bias (NBIAS, PBIAS), whose
current is set by the locked delay.

Pseudo-resistor too slow to settle
----------------------------------
With the pseudo-resistor wells tied to the stage rail, the reverse body bias
raised their resistance about a hundredfold, and the input had settled only
to 0.33 V against 0.57 V at the output after 10 cycles. Each well is now tied
to its own source.

Power-down current from thin-oxide leakage
------------------------------------------
The first power-down run drew 26 nA at the fast corner (1.3 V, 70 C), against
the 10 nA limit. Splitting VDDH by block gave 14.4 nA in the output buffer,
4.8 nA in the gap timer, 3.7 nA in the start-up inverter and 2.5 nA in the
core. Of the buffer's share, 10 nA was the kit's latch clock gate. That gate
is now a thick-oxide AND, which is glitch-free because the sequencer moves
CLK_VALID only while FECLK is low, and the FECLK driver and the start-up
enable switches are thick oxide too. The run then gave 19.3 nA at fast and
1.3 nA at typical (bench/powerdown.sp, schematic). The gap timer's ramp PMOS
and the remaining thin-oxide gates on VDDH still have to go.

Delay-line bench stopped on its own stimulus
--------------------------------------------
The bench's FE stand-in was a kit inverter whose supply pins moved from VDDH
to the medium pair in cycle 5, and the typical run stopped there with a
timestep too small on fe. FE now comes from sources in series (a VDDH-level
pulse for six cycles, then a medium-level pulse and the 0.3 V offset) through
20 kohm. Typical and slow then run to the end (lock in 5 and 3 cycles). The
fast corner still stops at 92 us, with trapezoidal ringing on the pulse gates
before the stop.
