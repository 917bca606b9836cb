# craxo

craxo is a 32.768 kHz crystal-oscillator hard macro in IHP SG13G2 for an
always-on real-time clock. An NMOS/PMOS switch pair on a low supply pair
(VDDL, VSSL) is pulsed at each XOUT peak, so the crystal swings about
160 mVpp with no static bias. A plain Pierce inverter starts the crystal, a
sequencer hands over to the pulsed loop once the oscillation qualifies, and a
switched-capacitor ladder makes the medium and low supplies from VDDH.

```
 XIN --+------------------+                      XOUT <-- core (level converters,
       |                  |                        ^       switch pair on VDDL/VSSL)
   startup (Pierce)   frontend --fe--> dll (32 cells) --taps--> pulsegen --PP/PN--+
       |                  |   \--> gaptimer
 XOUT -+               outbuf --> CLK, sequencer clock
 VDDH --> ladder --> VDDM/VSSM, mid, VDDL/VSSL        sequencer (EN, PD) --> CLK_VALID
```

```
make && make run   # build the sequencer views, run the steady whole-macro bench at typical and print its figures (about 29 CPU minutes)
make test          # unit tests of the measurement code
```

The project needs the `signoff` command, which is its sign-off (`make signoff`
runs `signoff run signoff/craxo.toml`). Only SIGNOFF PASS is signed off. Every
row and part that is not met or not built yet stands open in signoff/pending,
which CI prints. CI (.ci/run) installs what it uses, builds from source, runs
the tests and the sign-off.

## Blocks

| Block | File | State |
|---|---|---|
| core | circuit/core.spice | level converters and switch pair, first cut |
| ladder | circuit/ladder.spice | first cut, after 40 cycles from 0 V the centre of VDDM and VSSM lies within 10 mV of VDDH/2 at every corner |
| startup | circuit/startup.spice | first cut, trip point within 3 mV of VDDH/2 and at least 451 kOhm of negative resistance at every corner, biases XIN to mid through about 0.4 Gohm in RUN |
| xtalpad | circuit/xtalpad.spice | kit analog pad with 1 pF, and a merged form for long runs |
| frontend | circuit/frontend.spice | first cut, qualifies on VDDH and settles within 3 cycles of a start from power-down at every corner, stops on the medium pair |
| outbuf | circuit/outbuf.spice | first cut, run in power-down and in 100-cycle whole-macro runs |
| gaptimer | circuit/gaptimer.spice | ratioed to the period, meets its window at every corner |
| dll, pulsegen | circuit/dll.spice, circuit/pulsegen.spice | lock at every corner, both pulses within T/32 of the XOUT extremes with FE from a source, precharged line limited to 48 nA at fast |
| sequencer | rtl/sequencer.sv | synthesised to kit cells, through the OpenROAD flow, reset-tested in Icarus, and a d_cosim form |
| craxo | circuit/craxo.spice | assembled, runs 100 cycles from the RUN preset at every corner in CI, with the front end stopping on the medium pair |
| model | model/, tools/model_bench.py | real-number model in Icarus, its parameters from block runs at each corner |

The whole macro runs 100 cycles from its RUN preset (bench/macro.inc) with the
sequencer's RTL under d_cosim. tools/macro_bench.py runs the steady, balance80
and balance240 decks as signoff command benches at every corner, and prints
each run's CPU time, accepted points and Newton iterations beside the
figures. The steady bench also runs the sequencer's gate netlist alone for
two 32-cycle frames in RUN (bench/sequencer_power.sp) at typical, for the
sequencer's power. The committed front end gives FE on only a few cycles once
it is on the medium pair, so the switch pulses and CLK edges are missing and
every whole-macro row that needs the running loop stays open
(doc/failures.rst).

## Results

Every figure below comes from the schematic, run by `signoff run
signoff/craxo.toml` in CI on a clean clone (typical 1.2 V 27 C, slow 1.1 V
0 C, fast 1.3 V 70 C), except where a row says otherwise. The run was on a clean clone of 6cd6ece, and CI took 51 minutes on 8 cores.

| Figure | Typical | Slow | Fast | Bench | CPU per corner |
|---|---|---|---|---|---|
| start-up negative resistance, derived rails at 0 V (kOhm) | 682 | 451 | 618 | bench/startup.sp | 3 s |
| start-up trip point against VDDH/2, derived rails at 0 V (mV) | -2.7 | +2.6 | +2.1 | bench/startup.sp | same run |
| VDDM and VSSM centre against VDDH/2 after 40 ladder cycles from 0 V (mV) | -6.2 | -9.3 | -6.4 | bench/ladder.sp | 12 s |
| merged pad against kit pad, capacitance (%) | 0.0001 | 0.0001 | 0.0001 | bench/pad.sp | 2 s |
| merged pad against kit pad, leakage (%) | 3.9 | 9.2 | 0.4 | bench/pad.sp | 2 s |
| gap timer trip, FE stopped high / low (periods) | 0.961 / 0.952 | 1.029 / 1.027 | 0.951 / 0.943 | bench/gaptimer.sp | 18 s |
| gap timer power running / off (nW / pW) | 5.8 / 0.14 | 3.7 / 0.005 | 11.2 / 15.7 | bench/gaptimer.sp | same run |
| front end on VDDH, cycles to settled duty from a cold start | 2 | 1 | 2 | bench/frontend.sp | 8.5 min |
| front end on VDDH, duty at 160 mVpp (%) | 45.5 | 48.3 | 48.5 | bench/frontend.sp | same run |
| front end on VDDH, least qualifying swing of the sweep (mVpp) | 114.7 | 89.8 | 114.7 | bench/frontend.sp | same run |
| front end beside the start-up inverter, pins from their power-down levels, cycles to settled duty | 3 | 3 | 3 | bench/frontend_cold.sp | 23 min |
| delay-line lock from precharge (cycles) | 7 | 5 | 12 | bench/dll.sp | 5.5 min |
| delay-line droop over 30 held cycles (cells) | -0.008 | -0.001 | -0.15 | bench/dll.sp | same run |
| N and P pulse centres against the XOUT extremes (% of period) | -0.29, -1.61 | +0.27, -2.01 | -0.92, -1.67 | bench/dll.sp | same run |
| analog current in power-down (nA) | 1.35 (design run) | not run | 6.46 | bench/powerdown.sp | about 1 min |
| settled swing at the crystal pins (mVpp), model | 162.8 | 140.6 | 175.8 | tools/model_bench.py | 3 min |
| power-down to CLK_VALID from 1 mVpp (s), model | 0.150 | 0.231 | 0.167 | tools/model_bench.py | same run |
| model against transistors, energy injected per cycle at 160 mVpp (%) | 2.45 | 8.09 | 0.12 | tools/model_bench.py | same run |
| failed checks of the sequencer bench around the model, Icarus | 0 of 24254 | | | bench/logic/sequencer_tb.sv | 1 s |
| sequencer outputs unknown after reset from unknown state, Icarus | 0 of 248 checks | | | bench/logic/reset_tb.sv | 1 s |
| sequencer through the stock OpenROAD flow: route and antenna violations, worst setup and hold slack over slow and fast with 5 % derate | 0, 15255 ns, 0.10 ns | | | flow/sequencer, tools/flow_bench.py | 70 s |

Both front-end decks set the transit time of the kit pad diode to VSS to
zero, because with the pins at their power-down levels it stopped the runs
at the first fast edge (doc/failures.rst). The cold start presets XIN and
XOUT at those levels (0.046 / 0.044 V at slow, 0.075 / 0.079 V at typical,
1.148 V at fast), found by a DC sweep of each pin in design runs.

The power-down row is held at the fast corner only, and CI runs it there;
the typical figure comes from an earlier design run of the same bench. signoff
notes that the operating points of the power-down and delay-line benches
converged only through ngspice's transient fallback. The qualification sweep
steps 70, 80, 85, 90, 100, 115 and 130 mVpp, so the thresholds are known
only to lie between 100 and 115 mVpp at typical and fast and between 85 and
90 mVpp at slow.

The model takes qualification at 115 mVpp, the medium-pair floor of 60 mVpp,
a 0.5 us front-end delay and a gap trip of one period as given, not from a
run. Its transistor side for the energy row is the core with the crystal,
pads and load capacitors, driven for 8 cycles by bench pulses of the width and
position that its own delay-line run measured.

Whole-macro figures from the same CI run on 6cd6ece (schematic, 100 cycles
from the RUN preset, no node shunts). They describe a macro whose front end
stops on the medium pair, so the power and balance figures hold no driver
pulses. The macro power and balance240 rows are met only for that reason, so
both stay open in signoff/pending until a run with the loop pulsing measures
them.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| steady cycle errors of 100 | 100 | 99 | 98 |
| steady macro power from VDDH (nW) | 3.22 | 1.05 | 66.6 |
| sequencer power from VDDD, gate netlist in RUN (nW) | 24.1 | not run | not run |
| balance80 surplus (%) | -103.1 | -101.1 | -119.9 |
| balance240 surplus (%) | -113.4 | -138.4 | -114.5 |
| CPU per run, steady / balance80 / balance240 (s) | 1073 / 392 / 818 | 456 / 420 / 2578 | 459 / 403 / 431 |

