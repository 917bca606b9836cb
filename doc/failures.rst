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
sequencer stopped within a few cycles with a time step near 1e-19 s, each time
at a switching edge. The node that ngspice names is only where the failed
solve ends, and the last node voltages are NaN.

The cause is the step control. Its charge tolerance chgtol defaults to 10 fC,
which is more than a whole edge on a femtofarad node of a starved stage, and
its default trtol of 7 is loose as well. In a front-end run the step stayed at
the 61 ns maximum while the comparator began to regenerate, and the next step
landed in the steep part of the edge, where the Newton solve failed. ngspice
then retries from the failed iterate (dctran.c keeps CKTrhsOld, and an OSDI
device has no predictor of its own), so one failed solve is never recovered.

With chgtol=1e-18 and trtol=0.3 under the trapezoidal rule, or chgtol=1e-17
and trtol=1 under Gear, the front-end deck runs 20 cycles at typical under
four settings with the same last FE edge (581.426 us) and the divider gives
its 50th Q rise at 2.990 ms. The gap timer bench gives the same trip under
both rules. Tightening reltol, abstol, vntol, itl4 or gmin, or changing the
solver, only moved the failure. The benches now state their setting with its
reason. The cost is the step count. A 10-cycle whole-macro run with the
gate-level sequencer (about 1100 devices) took 617 CPU seconds for 27,634
accepted time points, about one CPU minute a cycle (bench/macro.inc with 10
cycles, typical, schematic), so a 100-cycle whole-macro bench does not yet fit
its 6-minute budget.

A kit flip-flop wired as a divider by two (tests/cases/toggle_flop.sp) shows
the same fault. Its 50th Q rise should come near 2.99 ms. Trapezoidal integration with a 61 ns step and the default tolerances
gave 2.81 ms, and Gear gave 1.50 ms, where Q followed CLK, because one step
spanned the falling clock edge, both inner clock phases and the master latch.

Whole-macro operating point ends in NaN
---------------------------------------
The transient operating point of the whole macro in RUN failed through gmin
and source stepping with every node voltage NaN. Three causes were found by
removing blocks and presets one at a time. The gap timer's internal supply
floated while the timer was off, leaving its bias loop and held ramps without
a DC path. It is now discharged by a thick-oxide NMOS while EN is low, which
also took the power-down bench's operating point from failing to converging
at typical. The front end is self-biased at its trip point, so its comparator,
the delay line behind FE and the sequencer clock all sat at mid-rail. The
whole-macro harness now presets the comparator, FE and the buffered clock.
A preset on the output of the sequencer's clock buffer made the operating
point fail again, so that node is left free. The operating point still
depends on the preset crystal phase (it converges with XIN preset at its
maximum and fails at its minimum), and it fails again with the reworked front
end, so it is not yet robust.

Whole macro misses FE edges after its preset
--------------------------------------------
The first whole-macro transients (6 and 10 cycles from the RUN preset at
160 mVpp, typical, schematic) ran to the end. The sequencer held RUN
throughout (MEDIUM, DRIVE_EN, CLK_VALID and its armed and EN registers high)
and its count wrapped into a DLL burst at the third cycle, as the preset
intends. FE, however, stayed low for the first two cycles and then toggled
irregularly, so CLK had uneven edges and the driver pulsed in only four of
ten cycles. VDDH drew 0.9 to 3.5 uA in cycles 2 to 7, which is not explained
yet. The XIN swing stayed between 150 and 178 mVpp.

The likely cause of the missing edges is the preset itself. The operating
point puts the front end's input at its self-bias while XIN is held at its
maximum, so the coupling capacitor starts 80 mV off its running charge and
the pseudo-resistor takes many cycles to correct it. A preset 45 degrees after
the XIN minimum, with the motional current set by a source across Lm, the
input node preset to its running level and the delay-line taps preset with
the FE edges in flight, gave the right crystal trajectory alone (162 mVpp),
but the whole-macro operating point then failed again.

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
corners. The timer now charges a series capacitor pair for each FE phase
from one mirrored current and compares the rising pair's middle node with the
top of the other phase's held pair, so the trip follows the last half period
whatever the current. It trips after 0.961, 1.029 and 0.951 periods at
typical, slow and fast (bench/gaptimer.sp, schematic).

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
1.3 nA at typical (bench/powerdown.sp, schematic). At this corner a
thin-oxide NMOS leaks more the longer it is (0.29 nA at 0.13 um, 3.3 nA at
0.5 um and 3.7 nA at 1 um with its gate at 0 V), so the long weak devices
were the leaky ones. The start-up enable inverter, the core's gate NANDs and
N-gate inverter, and the output buffer's VDDH-side pull-down are now thick
oxide, and each converter's resting pull-down is a stack of two 0.3/0.6 um
thick-oxide devices. With the new gap timer the run gives 6.42 nA at fast, of
which about 6 nA is gate tunnelling in the ladder's phase-A switches.

Delay-line bench stopped on its own stimulus
--------------------------------------------
The bench's FE stand-in was a kit inverter whose supply pins moved from VDDH
to the medium pair in cycle 5, and the typical run stopped there with a
timestep too small on fe. FE now comes from sources in series (a VDDH-level
pulse for six cycles, then a medium-level pulse and the 0.3 V offset) through
20 kohm. Typical and slow then run to the end (lock in 5 and 3 cycles). The
fast corner still stops at 92 us, with trapezoidal ringing on the pulse gates
before the stop.

Pulses early at the fast corner
-------------------------------
At fast the N pulse comes 3.56 % of the period early and the P pulse 3.45 %,
outside T/32 (bench/dll.sp, schematic). With every tap saved, each pair of
cells takes about two cell delays except the first, which takes 1.11 at fast
(1.78 at typical), because the first cell is driven by a sharp full-swing
edge while every other cell waits for the slow tail of the tap before it.
The loop spreads the missing cell over the line, so the early taps carry
nearly all of it, about -2.8 % on the N pulse. The detector locks tap 32
another quarter cell early. A 33rd cell behind two minimum inverters, so that
the first tap cell sees a tap-shaped edge, with a 16x pump, brought both
pulses inside (+0.36 % and +1.66 % at fast, +1.14 % and +1.59 % at typical),
but at fast the line then drifted past lock to 1.03 periods and the lock row
counted 50 cycles. At fast the hold node settles at 0.815 V, which leaves the
hold-to-current PMOS 0.16 V of drive, so the line current sits on the leakage
floor of the 1 um bias NMOS and the loop corrects only about a tenth of its
error each cycle. An earlier attempt, a starved single-stacked input inverter
with a 24x pump, brought fast and typical inside (-1.83 % and -2.93 % at
fast) but left the slow operating point unconverged and, with a stronger
shunt, the slow line stalled. Shorter or stacked bias devices would lower
that floor,
against the slow corner's headroom. None of this is in the circuit yet.

Front end stops on the medium pair
----------------------------------
A medium-pair part of the front-end bench (a cold start on VDDH, the move
five cycles later, NBIAS and PBIAS from the delay line at its locked hold)
showed FE stopping after the move at typical and fast, and 58 % duty at slow.
A DC sweep at typical with the locked bias found the header-limited gain stage
with a gain of about 1 around its 0.45 V self-bias, its upward swing clamped
at 0.475 V, and the comparator tripping at 0.46 V, 10 mV above the self-bias
point and 15 mV below the clamp, so the nanoamp comparator cannot cross in
time. A bias switch for the move, kicked by the rising edge of med and ramped
off by a copy of the bias diode, settled the input within about 4 mV in two
cycles at typical, but it made the slow VDDH run stop with 'timestep too
small' in a pad diode. The medium-pair stage needs a symmetric gain stage and
a matched comparator. The bench part with the delay line took 14.5 CPU minutes
at typical, against 2.2 minutes without it. Neither change is in the
circuit or the bench yet.


Handoff run off its bias point
------------------------------
The first handoff runs preset XIN and XOUT about VDDH/2. The start-up
inverter biases both pins at its own trip point (0.538 V at typical, 0.490 V
at slow and 0.595 V at fast, from bench/startup.sp), and its feedback
resistor takes about ten cycles to pull them there, so the front end's
input stepped by about 60 mV through its coupling capacitor in the first
cycles. bench/handoff.sp now presets the pins about that trip point.

Handoff run stops at front-end edges
------------------------------------
With the pins preset at the trip point, five-cycle START runs of the whole
macro (sequencer under d_cosim, typical) stopped with 'timestep too small'
at a VDDH-level FE edge, usually in a diode of the XIN pad. Every
trapezoidal setting tried stopped, between 22 us and 117 us: trtol 0.3 with
chgtol 1e-18, trtol 1 or 3 with chgtol 1e-16 or 1e-15, reltol 1e-3, the
sparse solver in place of KLU, shunts of 1e15 ohm, shunt capacitors of 1e-18
to 1e-16 F, and pad diodes without their series resistance. So did runs with
the ladder clock, the gap timer, the delay line's input or the output
buffer's input tied low, and with the sequencer replaced by constant levels.
The front end, start-up inverter, crystal and pads alone completed, and
adding the core, the delay line's bias or the front end's loads made that
deck stop too, so no single block is the cause. Gear completed the five
cycles (238 s, 3600 points a cycle), with about 1000 points at each FE edge,
half of them in the ladder's phase changes. bench/handoff.sp therefore uses
Gear, which costs about 2 kohm of the start-up inverter's 300 kohm. At that
cost the handoff bench with its bisection takes over an hour of CPU at one
corner, so it is not in CI yet.

XIN bias loaded the crystal
---------------------------
The start-up block's bias from XIN to mid, closed from SETTLE on, was a
0.15/20 um thin-oxide NMOS with its gate at VDDH. The model bench's AC run
found it to be about 1 Mohm, which loads the crystal with some 100 kohm in
series. It turned the start-up inverter's -296 kohm into +108 kohm in
SETTLE and LOCK at typical, and it held the settled swing at 117 and 99 mVpp
at typical and slow (model). A 0.3/10 um thick-oxide NMOS with the same gate
is 0.4 Gohm at typical, 25 Gohm at slow and 14 Mohm at fast, where it must
hold XIN against about 0.8 nA from the pad. The model bench then gives 163,
141 and 179 mVpp.

Pulses early at the fast corner, mended
---------------------------------------
Two more causes lay under the early pulses. The thin-oxide up switch of the
charge pump leaked 0.4 nA at fast with no drive, a tenth of the pump
current, which alone pushed the hold node up by about 3 mV a cycle and drove
the first attempt's line past lock. And ngspice's default gmin of 1 pS puts
about 2 pA on the hold node, some fifty times its real leakage at typical,
so the held line drifted by itself (droop -0.44 cells at typical, -0.67 at
fast). The line now has an input cell ahead of the 32 locked cells, so the
first locked cell sees a tap-shaped edge, its own bias branch with
minimum-length starving devices, a thick-oxide up switch and a stacked down
switch, and bench/dll.sp sets gmin to 1 fS. Both pulse centres then lie
within T/32 at every corner (bench/dll.sp, schematic), and the bench
completes under Gear with trtol 1 and under the trapezoidal rule with trtol
0.3 and chgtol 1e-18.

Pulses late behind the medium-pair front end
--------------------------------------------
The first 100-cycle runs from the RUN preset at typical (sequencer under
d_cosim) gave the energy balance the right sign at both presets (+608 % at
80 mVpp, -69 % at 240 mVpp, bench/balance80.sp and bench/balance240.sp),
but about 100 cycle errors each. At 240 mVpp, where the crystal sets the
XOUT waveform, both pulses came 11 % of a period late, and CLK rose 0.88 of
a period after the XIN maximum, where the XIN rising zero crossing lies at
0.75. The front end on the medium pair thus delays FE by about 4 us, and
the delay line times both pulses from that edge. Its stages are starved from
PBIAS, whose copies carry about 0.16 nA at typical since the delay line's
locked hold moved from 0.507 V to 0.540 V. At 80 mVpp the pulses shape XOUT
so much that its maximum moves to 0.77 of a period after the XIN maximum.
Each run took about 39 CPU minutes. The front end's delay on the medium pair
has to come down to a small part of T/32 at every corner, or the pulse taps
have to take it into account.

Why START runs stop, and what the shunts cost
---------------------------------------------
A Verilog-A probe on 423 nodes traced a failing typical START run. The step
was 57 ns when the front end's comparator began to regenerate from its
slowly moving input, past the fold of its hysteresis loop. Newton cycled in
that loop for 9 iterations, then diverged through FE's fanout until the
values overflowed, and every retry started from that iterate. The XIN pad
diode named in the error is only the first device to report. ngspice holds
trtol at 1 while d_cosim devices are present, so the trapezoidal settings
above that asked for 0.3 ran at 1, and itl4 does not shorten a failed solve.
The 1e12 ohm shunts of bench/handoff.sp also reached the crystal's internal
nodes, which sit hundreds of volts from ground: they raised the crystal's
decay per cycle from 0.0048 % to 1.32 %, so the earlier Gear runs lost their
swing. At 1e15 ohm, as in bench/macro.inc, they add about 27 % to the
crystal's own loss, which the first balance and steady runs carry.
bench/handoff.sp now runs Gear with trtol 0.5 and no shunts, and a 50-cycle
run from reset release completed at typical (2598 CPU s), with START cycles
at 61 to 69 CPU s each.

Sequencer power run stops at a clock edge
-----------------------------------------
The first gate-level power run of the sequencer, preset in RUN and clocked
through a kit inverter, stopped with a timestep too small at a clock edge
within the first few cycles under Gear with a step of a fiftieth of a period,
with and without KLU, and with a sine or a pulse squaring the clock. The
named node changed from run to run (the clock, the clock buffer's inner node,
GAP), so no one device caused it. With the macro decks' setting (trapezoidal
rule, trtol 1, chgtol 1e-15, KLU) and a step of T/500 the 66-cycle run
completes in 7 CPU minutes at typical. Gear with chgtol 1e-16 and gmin 1e-15
also completes, and both give the same VDDD current within 0.3 %
(20.10 and 20.15 nA), so bench/sequencer_power.sp keeps the macro setting.

Pierce trip point 60 mV under mid
---------------------------------
The first Pierce pair, a 6 um PMOS against a single 12 um NMOS, biased both
pins about 60 mV under VDDH/2 at every corner (0.490, 0.538 and 0.595 V at
slow, typical and fast). The long NMOS has a lower threshold than the PMOS,
because it lacks the halo implant of a short device. The pull-down is now
eight 0.55 um segments in series, each with the raised threshold of a short
device, and the PMOS length sets the trip point. The start-up bench gives
-2.7, +2.6 and +2.1 mV against VDDH/2 at typical, slow and fast, and the
negative resistance rose to 682, 451 and 620 kOhm.

Precharged delay line loads the medium pair
-------------------------------------------
With the hold node precharged to VSSM, the line's V-to-I device had its full
span as drive and drew up to 1.6 uA at fast while the ladder came up. A
200 um PMOS with its gate at VSS now limits the branch to a few nanoamps
above the lock current at each corner, and the V-to-I device is widened so
the slow corner still locks above VSSM. The line draws 21, 7.7 and 48 nA
while precharged and 4.5, 5.0 and 23 nA locked at typical, slow and fast
(bench/dll.sp design runs). The limiter's gate leaks about 0.6 nA at typical.

Medium and low spans droop past their budget at fast
----------------------------------------------------
Loaded with the blocks' own currents (5.4, 8.1 and 55 nA on the medium pair
at typical, slow and fast), the ladder at fe/8 droops 91 mV on the medium
span and 41 mV on the low span at fast in the model's settled ladder run,
against 18 and 10 mV. The locked line's fast-corner current, about five
times the typical one, is the cause. It is not mended yet: either the line's
current at fast or the ladder's flying capacitors must change.

Slow-corner operating point of the macro decks
----------------------------------------------
Once the delay line had its current limiter and the Pierce pull-down its
eight segments, the operating point of every whole-macro deck failed at the
slow corner, with a singular matrix at the XIN pad's secondary resistor and a
timestep too small on its diode. KLU off, more gmin and source steps and an
initial condition on the limiter's node did not help. A gmin of 10 fS in
place of the 1 pS default converges at every corner, and bench/macro.inc sets
it.

Front end silent after a cold start beside the start-up inverter
----------------------------------------------------------------
After a long power-down the pads' leakage leaves XIN near 0 V at slow and
near 1.15 V at fast. The start-up inverter, enabled with the front end,
moves XIN to its bias within a few cycles, and the coupling capacitor passed
that step onto the gain stage's input. The settling switch of the first cut
conducted only while its kicked gate still held charge, a few microseconds,
so the input then followed through the pseudo-resistor alone. At slow FE
gave one edge in 41 cycles, at typical the duty cycle settled after 13 and
at fast after 2 (bench/frontend_cold.sp, schematic). bench/frontend.sp could
not see it, because it holds XIN at VDDH/2 from before the enable.

The input is now returned to a replica of the gain stage's trip point by an
N and a P switch whose kicked gates relax through matched diodes, so their
conductance falls as the time since enable at every corner and their
rectification of the swing cancels. The first switch returned the input to
amp, which swings three times the input, and so pulled the bias below the
trip point. The hysteresis had been centred on that offset, and with the
input at the trip point it left FE stuck high at fast, so both of its
devices were resized for the new bias.

The cold start also met a fault of the kit's pad diode to VSS. Its 0.7 us
transit time, together with the soft breakdown that sets the pad's leakage,
stopped the run with a timestep too small at the first fast edge once the
pins sat at their power-down levels, under either integration rule and any
tolerance tried. The transit time acts only under forward bias, which the
pins never reach in the front-end benches, so both front-end decks set it to
zero with altermod. The operating point with free pins failed at typical, so
the cold start presets the pins at their power-down levels, found by a DC
sweep of each pin at each corner.
