# needlerx

needlerx is the receive channel of a 5 V RS-485 transceiver on SKY130. It is a true fail-safe receiver: it takes the bus pair A and B from 4 m of cat5e, resolves 200 mV differential over -7 V to +12 V common mode at 10 Mbps, and drives a CMOS level RO into a microcontroller's UART pin. Its thresholds are shifted negative inside the preamplifier by an offset current that tracks the input pair's gm, so an open, shorted or idle bus reads high without external bias resistors. It runs from 4.5 V to 5.5 V and -40 C to 125 C, and every device is a g5v0d10v5 transistor or a res_high_po resistor. The preamplifier and the comparator are drawn by klayout.db scripts and simulated from their extracted layouts; the attenuator, bias and buffer are schematics. A behavioural model in Python, fitted at each corner to block simulations, runs the long PRBS eye records, and doc/datasheet.md gives the channel's characteristics and its production test. The channel has no logic, so it has no OpenROAD flow and no logic fault.

```
 A --[R1]--+--[R2]--+            +--------+   OP   +--------+  CO  +--------+
           | XP     |            |        |------->|        |----->|        |
           +------->|            | preamp |   ON   |  comp  |      |  obuf  |--> RO (15 pF)
 B --[R1]--+--[R2]--+ VM         | + Ioff |------->| + hyst |      |        |
           | XN    (push-pull    +--------+        +--------+      +--------+
           +------->  follower)       ^ NBIAS, PBIAS  ^
                                      +---- bias -----+   (beta multiplier + start-up)
```

## Blocks

| Cell | File | Ports | Function |
|---|---|---|---|
| needlerx | ip/needlerx.sp | A B RO VCC GND | the channel, with estimated wire loads between blocks |
| atten | ip/atten.sp | A B XP XN VCC GND | 16.2 kohm / 1.8 kohm res_high_po dividers (k = 0.1) to VM, about 0.6 VCC, from a class-AB push-pull follower biased by diode-connected copies of itself |
| bias | ip/bias.sp | VCC GND NBIAS PBIAS | constant-gm beta multiplier (K = 4, res_high_po R_B, 10 uA at tt) with a start-up leg of about 1 uA |
| preamp | ip/preamp.sp, layout/preamp.py | XP XN OP ON NBIAS PBIAS VCC GND | NMOS pair in an isolated p-well with res_high_po loads, gain about 4.5; a quarter-scale pair at the same density, its gates 0.92 % of VCC apart, sets the -11.5 mV fail-safe shift |
| comp | ip/comp.sp, layout/comp.py | OP ON CO NBIAS PBIAS VCC GND | weak-inversion NMOS pair with diode and cross-coupled PMOS loads for hysteresis, then a gain stage |
| obuf | ip/obuf.sp | CO RO VCC GND | four-stage tapered inverter chain into 15 pF |

RO is high when A - B is above VIT+.

## Results

All figures in this table are from `signoff run signoff/needlerx.toml` with the preamplifier and the comparator extracted from their drawn layouts (capacitance only) and the attenuator, bias and buffer as schematics (estimated junction areas and wire loads), over the five corners of the locked limits (tt 5.0 V 27 C; ss 4.5 V -40 C high R and C; ff 5.5 V 125 C low R and C; sf and fs 5.0 V 27 C), with the temperatures and common modes each row names and fixed-seed mismatch where the row asks for it. The worst figure is the one nearest its limit.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| vit_rising | -200 to -30 mV | -86.4 mV | ss, 125 C, +12 V | met, extracted preamp and comp |
| vit_falling | -200 to -30 mV | -143.2 mV | ff, 125 C, -7 V | met, extracted preamp and comp |
| hysteresis | at least 15 mV | 21.7 mV | ss, -40 C, +12 V | met, extracted preamp and comp |
| vit_rising_mismatch | -200 to -30 mV | -78.2 mV | ss, -7 V, sample 4 of 30 | met, extracted preamp and comp |
| vit_falling_mismatch | -200 to -30 mV | -159.1 mV | ff, +12 V, sample 3 of 30 | met, extracted preamp and comp |
| hysteresis_mismatch | at least 15 mV | 19.8 mV | ss, +12 V, sample 11 of 30 | met, extracted preamp and comp |
| iin_12v | at most 1.0 mA | 0.573 mA | ff, -40 C | met, extracted preamp and comp |
| iin_m7v | at least -0.8 mA | -0.686 mA | ff, -40 C | met, extracted preamp and comp |
| tplh | at most 50 ns | 29.9 ns | sf, -40 C, -7 V | met, extracted preamp and comp |
| tphl | at most 50 ns | 31.7 ns | sf, -40 C, +12 V | met, extracted preamp and comp |
| skew | at most 10 ns | 2.47 ns | fs, 125 C, +12 V | met, extracted preamp and comp |
| skew_mismatch | at most 10 ns | 2.14 ns | tt, 0 V, sample 3 of 10 | met, extracted preamp and comp |
| icc | at most 1.5 mA | 0.663 mA | tt, 2.5 V | met, extracted preamp and comp |
| startup | at most 10 us | -4.12 us | ff, -40 C | met, extracted preamp and comp |
| startup_mismatch | at most 10 us | -4.74 us | ss, sample 7 of 10 | met, extracted preamp and comp |
| bias_startup | at most 5 us | 0.76 us | ff, -40 C | met, extracted preamp and comp |
| receives_typical | 0 errors | 0 of 149 | tt, -7, 0 and +12 V | met, extracted preamp and comp |
| receives | 0 errors | 0 of 149 | every corner, -7, 0 and +12 V | met, extracted preamp and comp |
| model_trip_agreement | at most 5 mV | 0.55 mV | ss, -4, +5 and +9 V | met, model against extracted preamp and comp |
| tplh_20mbps (stretch) | at most 50 ns | 29.1 ns | ss, -7 V | met, extracted preamp and comp |
| tphl_20mbps (stretch) | at most 50 ns | 30.9 ns | ss, +12 V | met, extracted preamp and comp |
| skew_20mbps (stretch) | at most 10 ns | 2.35 ns | ff, +12 V | met, extracted preamp and comp |
| trip_edges (own) | exactly 2 RO edges | 2 | every corner, temperature and common mode | met, extracted preamp and comp |
| bias_loop_gain (own) | at most 0.8 | 0.640 | ff, 125 C | met, schematic (the bias alone) |
| bias_reference (own) | at least 5 uA | 7.35 uA | sf, -40 C | met, extracted preamp and comp |
| bias_kick (own) | at least 5 uA | 7.35 uA | sf, -40 C | met, schematic (the bias with its loads) |
| model_vit_rising (own) | -200 to -30 mV | -90.2 mV | ss, -7 to +12 V | met, model |
| model_vit_falling (own) | -200 to -30 mV | -142.8 mV | ff, -7 to +12 V | met, model |
| model_eye_200mv_height (own, stretch) | at least 300 mV | 391.8 mV | ff | met, model |
| model_eye_200mv_width (own, stretch) | at least 0.5 UI | 0.70 UI | sf | met, model |
| model_eye_1v5_height (own, stretch) | at least 2250 mV | 2989 mV | ff | met, model |
| model_eye_1v5_width (own, stretch) | at least 0.8 UI | 0.98 UI | ff | met, model |

The start-up times run from the instant VCC crosses 4.5 V, so a negative figure means RO was already high and stayed high before then. When the driver releases the bus after a low bit, RO settles high 84.8 ns (ff, -40 C) to 103.4 ns (ss, 125 C) after the release reaches the pins (`make datasheet-runs`: release_low at the five corners and -40, 27 and 125 C, extracted preamp and comp, 0 V common mode); this case is recorded in the datasheet, not a row.

The rows marked own are the project's rows in signoff/needlerx.toml. The trip ramp must give exactly one fall and one rise of RO (no chatter). The beta multiplier's return ratio, from an AC run with the loop broken at the gate of mn2 and its operating point held, must peak at 0.8 or less. The reference current must reach 5 uA at the end of the start-up record (bias_startup settles against its own last value, so a reference that never starts would pass it) and after bias_kick lets the core go from its zero-current state with VCC up, which only the start-up leg can leave. The model's own trip points must lie in the specification's window at every corner over -7 to +12 V, and its eye openings are printed as stretch rows.

### Model

model/ holds one module a part: the attenuator (k, and VM against the bus current), the preamplifier (a tanh-limited pair with its fail-safe shift, gain and one pole), the comparator (trip points, and a delay law t0 + q/(overdrive + vc)), the buffer (a delay for each edge), the noise (seeded draws shaped by the preamplifier's pole) and the cable with its driver (the benches' ladder, solved as a state space). The command bench `model` (model/bench.py) fits it at each corner to block simulations that include the corner's header and netlist, so the drawn blocks are simulated extracted; fits at -7, 0 and +12 V; and runs the channel's transistor trip bench at -4, +5 and +9 V. The comparator's trip points are read by a ramp at the rate that the production test gives at its input, so model and transistors read the same lag. It then runs one PRBS15 period at 10 Mbps through the cable at +-200 mV and +-1.5 V with its noise, the switching bench's bits beside the transistor switching run, and steps of 20 mV to 1.5 V of overdrive beside four transistor steps. Its parameters and results land in params.json and model.json in each corner's run folder.

| Corner | Trip error | Model tPLH / tPHL / skew | Transistors tPLH / tPHL / skew | Eye at +-200 mV | Eye at +-1.5 V | Noise at the bus |
|---|---|---|---|---|---|---|
| tt | 0.48 mV | 25.5 / 27.3 / 1.89 | 25.8 / 27.7 / 1.98 | 393 mV, 0.71 UI | 2990 mV, 0.98 UI | 1011 |
| ss | 0.55 mV | 28.3 / 29.7 / 1.49 | 28.9 / 30.7 / 1.87 | 394 mV, 0.76 UI | 2992 mV, 0.98 UI | 761 |
| ff | 0.48 mV | 20.0 / 22.3 / 2.35 | 20.5 / 22.7 / 2.26 | 392 mV, 0.70 UI | 2989 mV, 0.98 UI | 1128 |
| sf | 0.50 mV | 26.8 / 28.4 / 1.68 | 27.1 / 29.0 / 1.85 | 393 mV, 0.70 UI | 2990 mV, 0.98 UI | 992 |
| fs | 0.48 mV | 24.2 / 26.3 / 2.07 | 24.5 / 26.6 / 2.17 | 393 mV, 0.72 UI | 2990 mV, 0.98 UI | 989 |

Figures from `signoff run signoff/needlerx.toml` (model bench, 0 V common mode, each corner at its own temperature); delays at +-1.5 V in ns, eyes as height at the pins in mV and width of RO in UI, noise in uV rms as an estimate from .noise over 1 kHz to 10 GHz. The model's delay against overdrive follows the transistors within 3 ns from 200 mV up, but is 8 to 15 ns early at 50 mV and 22 to 37 ns early at 20 mV, since one pole does not hold the preamplifier's small and large signals alike (doc/notes.md). The production test's ramp reads each trip point 0.70 to 0.85 mV further out at the bus than a ramp ten times slower.

![model eye at +-200 mV](doc/eye_200mv.png)

### Planted faults

Each is a patch that signoff applies to a copy of the project, whose first lines say it is a deliberate test bug.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/comp_drain_via.patch | a via takes the comparator pair's d1 rail to the d2 trunk | lvs of signoff/comp.toml |
| tests/faults/offset_divider_length.patch | the offset divider's rd2 drawn and netlisted at 2.02 um for 20.2 um | model_vit_rising: the model's VIT+ leaves its window (-1.9 mV at tt) |
| tests/faults/kick_gate_gnd.patch | the start-up kick's gate on GND, so it can never turn on | bias_kick |
| tests/faults/bias_kick_off.patch | the start-up pull-up chain's drain on PBIAS instead of ST | bias_reference |

### Drawn blocks

Each drawn block has its own configuration of kind analog, with drc (the kit's KLayout deck and Magic's full rules), lvs and one row on the block alone. Figures are from `signoff run signoff/preamp.toml` and `signoff run signoff/comp.toml`, extracted, at the five corners and -40, 27 and 125 C, without mismatch.

| Block | Layout | Area | Wiring capacitance | drc, lvs | Row | Worst figure | Status |
|---|---|---|---|---|---|---|---|
| preamp | layout/preamp.py | 8443 um2 | 1213 fF | 0 errors, match | failsafe_shift, -13.5 to -9.5 mV at its input | -10.06 mV (ss, -40 C, input common mode VCC - 0.6 V) | met, extracted |
| comp | layout/comp.py | 2271 um2 | 220 fF | 0 errors, match | comp_hysteresis, 10 to 20 mV at its input | 10.52 mV (sf, -40 C) | met, extracted |

Most of the preamplifier's wiring capacitance is its two isolated p-wells to VCC (337 fF on S, 101 fF on SA), which the earlier schematic carried as 400 fF and 100 fF. XP and XN carry 57.6 fF and 46.0 fF of wiring (`signoff extract signoff/preamp.toml`).

![preamplifier layout](layout/preamp.png) ![comparator layout](layout/comp.png)

### Extracted against schematic

At the worst corner of each row, from the full run above (extracted preamp and comp) and from `signoff sim signoff/needlerx.toml trip switching --corner ss,ff,sf --samples 0 --schematic` (the drawn blocks' schematics, which no longer carry internal wire loads; the channel's wire loads between blocks stay in both).

| Figure | Where | Extracted | Schematic |
|---|---|---|---|
| VIT+ | ss, 125 C, +12 V | -86.4 mV | -86.6 mV |
| VIT- | ff, 125 C, -7 V | -143.2 mV | -143.2 mV |
| hysteresis | ss, -40 C, +12 V | 21.7 mV | 21.6 mV |
| tPLH | sf, -40 C, -7 V | 29.9 ns | 27.9 ns |
| tPHL | sf, -40 C, +12 V | 31.7 ns | 29.5 ns |
| skew | ss, 125 C, +12 V | 2.32 ns | 2.13 ns |
| divider node time constant | ss, 125 C | 5.99 ns | 5.76 ns |

The time constant comes from the attenuator bench loaded by the preamplifier (`signoff sim signoff/needlerx.toml atten_block --corner ss --at temp=125`, with and without `--schematic`).

What is not built yet, and every row not met, is listed in signoff/pending, which `make check` prints; it is empty.

## Use

Two commands do everything on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | the link bench at tt: a 127-bit PRBS at 10 Mbps through the cable, two stop bits, then the idle bus |
| `make check` | the Python tests, the layouts, then `signoff run` on each configuration in signoff/ (what CI runs, through `.ci/run`) |
| `make layout` | draws the preamplifier and comparator into build/gds/ |
| `make layout-png` | draws them and rewrites layout/preamp.png and layout/comp.png |
| `make crossings` | the crossings run, outside CI (doc/notes.md) |
| `make model CORNER=tt` | the model bench alone at one corner, into build/model |
| `make model-plots` | doc/eye_200mv.png and doc/eye_1v5.png from the tt folder of the last whole run (MODEL_RUN= another folder) |
| `make datasheet-runs` | the datasheet's sweeps outside CI: trip points against common mode at three temperatures, supply current against common mode, release after a low bit |
| `make datasheet` | doc/datasheet.md and its curves from the last whole run and those sweeps |

`make block BENCH=comp_block CORNER=ss` runs one bench at one corner without mismatch. `make patterns` rewrites the generated driver patterns (benches/*_pattern.inc) from benches/pattern.py.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; it supplies the kit's models and corners, runs every bench and holds each figure to the locked limits. Only a last line of SIGNOFF PASS is signed off. The runs on signoff/preamp.toml, signoff/comp.toml and signoff/needlerx.toml end in SIGNOFF PASS. |
| ngspice | every simulation, started by signoff |
| SKY130 kit ($PDK_ROOT/sky130A) | g5v0d10v5 transistors and res_high_po resistors |
| KLayout Python module (klayout.db) | the layout scripts; `make` uses $PYTHON_EXE where it is set, and .ci/run installs the klayout package where no Python has it |
| Python 3 with pytest, numpy, scipy and matplotlib | the link and delay measurements, the model, the datasheet generator and their tests; .ci/run installs them with pip |

The whole of `.ci/run` took 1592 s of wall time on 8 cores in a fresh clone with an empty HOME (commit d466b34), nearly all of it in the channel's `signoff run`: 1150 s for its rows, of which the model bench takes about 3 minutes at its five corners, and 384 s for its three planted faults, which rerun the model bench and the two start-up benches. `make check` prints signoff/pending before the sign-off run.

## Repository

| Path | Contents |
|---|---|
| ip/ | one subcircuit a file |
| layout/ | the drawing scripts of the preamplifier and comparator, their shared drawing helpers and a picture of each |
| benches/ | the locked benches (trip, iin, switching, startup, bias_startup, link), each block's own bench, the cable ladder, the driver, the pattern generator and the Python measurements |
| signoff/ | the locked limits, needlerx.toml, preamp.toml, comp.toml and the pending list |
| model/ | the behavioural model, its fit, its command bench and the eye plots |
| tests/ | pytest for the model, the measurements, the patterns and the datasheet generator, with their test inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet with its generator and curves, the design review table and design notes |

The cable is a ladder of 20 sections for 4 m of cat5e (100 ohm, 52 pF/m, 0.52 uH/m, 0.19 ohm/m loop) after An RS-485 Transceiver in a Silicon Carbide CMOS Process, Sec. 3.3.3, terminated in 120 ohm at the receiver. The driver has 5 ns edges and 27 ohm per side, and gives +-1.5 V at the pins.
