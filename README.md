# craxo

craxo is a 32.768 kHz crystal-oscillator hard macro in IHP SG13G2 for an
always-on real-time clock. An NMOS/PMOS switch pair on a low supply pair
(VDDL, VSSL) is pulsed at each XOUT peak, so the crystal swings about
160 mVpp with no static bias.

```
make && make run   # build the sequencer netlist, run the steady whole-macro bench at typical
make test          # unit tests of the measurement code
```

The project needs the `signoff` command, which is its sign-off (`make signoff`
runs `signoff run signoff/craxo.toml`). Only SIGNOFF PASS is signed off. Every
row and part that is not met or not built yet stands open in signoff/pending,
which CI prints. CI (.ci/run) installs what it uses, builds from source, runs
the tests and the sign-off.

## State

| Block | File | State |
|---|---|---|
| core | circuit/core.spice | level converters and switch pair, first cut |
| ladder | circuit/ladder.spice | first cut, not yet run in a whole-macro bench |
| startup | circuit/startup.spice | first cut |
| xtalpad | circuit/xtalpad.spice | kit analog pad with 1 pF |

## Results

| Figure | Value | Run | Source |
|---|---|---|---|
| energy surplus at 160 mVpp, core with bench-timed 1.9 us pulses | +51 % | bench/drive.sp, typical, 100 cycles, 211 s CPU | schematic |
| swing at XOUT after 100 cycles from 160 mVpp | 179 mVpp | same run | schematic |
| VDDH current, core with crystal | 1.54 nA | same run | schematic |

The surplus shows that the pulsed pair sustains the crystal. The pulses come
from bench sources, not from the DLL, so this is no figure of the
specification.
