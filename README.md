# needlerx

needlerx is the receive channel of a 5 V RS-485 transceiver on SKY130. It is a true fail-safe receiver: it takes the bus pair A and B from 4 m of cat5e, resolves 200 mV differential over -7 V to +12 V common mode at 10 Mbps, and drives a CMOS level RO into a microcontroller's UART pin. Its thresholds are shifted negative inside the preamplifier by an offset current that tracks the input pair's gm, so an open, shorted or idle bus reads high without external bias resistors, and the output state switches a sixth of that current, so the hysteresis is a switched part of the shift and tracks it; the comparator keeps a small width of its own. It runs from 4.5 V to 5.5 V and -40 C to 125 C, and every device is a g5v0d10v5 transistor, a res_high_po resistor or a MIM capacitor. Capacitors across the dividers' upper resistors hold their ratio at high frequency, and a gain stage between the preamplifier and the comparator keeps the two edges even at the specification's minimum input of +-200 mV, where a fall passes VIT- by only 55 to 90 mV. Every block is drawn by a klayout.db script and simulated from its extracted layout; the channel joins them through estimated wire loads in ip/needlerx.sp. A behavioural model in Python, fitted at each corner to block simulations, runs the long PRBS eye records, and doc/datasheet.md gives the channel's characteristics and its production test. The channel has no logic, so it has no OpenROAD flow and no logic fault.

```
 A --[R1 || C1]--+--[R2]--+      +---------+  OP  +------+  GP  +--------+  CO      +------+
                 | XP     |      |         |----->|      |----->|        |---+----->|      |
                 +------->|      | preamp  |  ON  | gain |  GN  |  comp  |   |      | obuf |--> RO (15 pF)
 B --[R1 || C1]--+--[R2]--+ VM   | Ioff +  |----->|      |----->| + own  |   |      |      |
                 | XN  (push-pull| switched|                    |  width |   |      +------+
                 +-----> follower)  part   |<---------------------------------+ CO     ^ OE
                                  +---------+                    +--------+            |
                                       ^ NBIAS, PBIAS from the bias                    |
 RE_N --[enable: TTL input, standby filter, supply guard, wake timer]--> SB (every block), OE
```

A receiver enable RE_N floats RO while it is high, and once it has held high for the standby filter's time the channel enters standby and draws leakage only. After standby and at power-up RO stays in high impedance until the channel is valid.

## Blocks

| Cell | Files | Drawn | Ports | Function |
|---|---|---|---|---|
| needlerx | ip/needlerx.sp | no (the blocks are) | A B RO RE_N VCC GND | the channel, with estimated wire loads between blocks |
| atten | ip/atten.sp, layout/atten.py | 70032 um2 | A B XP XN VCC GND SB | 16.2 kohm / 1.8 kohm res_high_po dividers (k = 0.1) to VM, about 0.6 VCC, from a class-AB push-pull follower biased by diode-connected copies of itself; three MIM capacitors in series across each R1, each across two of its six sections and graded by the charge that its tap passes on (2.0, 1.29 and 0.88 pF from the pin, 2 % over that rule for the strips' edge capacitance), so the gain just after a fast step is k within 4 % and no MIM holds more than 3.6 V; in standby the ladder is cut, the NMOS follower's gate held at GND and VM tied to GND by a 40/0.5 um NMOS; drawn with both dividers common-centroid between A and B, the R2 legs joined at one VM star by mirrored straps of equal resistance, and the followers' wells in guard rings |
| bias | ip/bias.sp, layout/bias.py | 3038 um2 | VCC GND NBIAS PBIAS SB | constant-gm beta multiplier (K = 4, mn2's four units in two isolated p-wells either side of mn1 on one axis, res_high_po R_B, 10 uA at tt) with a start-up leg of about 1 uA; in standby NBIAS, PBIAS and the kick's gate are held off and the leg opened, all released by one edge |
| preamp | ip/preamp.sp, layout/preamp.py | 11502 um2 | XP XN OP ON NBIAS PBIAS VCC GND SB CO | NMOS pair at 60 uA with 9.6 kohm res_high_po loads, gain about 4.5, in an isolated p-well that a 5/1 um pair on the same inputs with its own 40 uA drives 0.1 to 0.2 V under the tail node, so a fast common-mode fall slews the well from that tail; a quarter-scale pair at the same density, its gates 0.98 % of VCC apart, sets the fail-safe shift, and CO steers a sixth of its tail in (CO high) or out, which makes the channel's switched hysteresis, 1.3 to 1.6 mV at its input; a PMOS cuts its divider in standby, the tails are held off and every tail node at VCC |
| gain | ip/gain.sp, layout/gain.py | 1618 um2 | IP IN OP ON NBIAS VCC GND | NMOS pair at 20 uA, four fingers each in a b b a with dummies, with 13.8 kohm res_high_po loads interleaved the same way and a common-mode resistor, gain about 2.7 |
| comp | ip/comp.sp, layout/comp.py | 1911 um2 | OP ON CO NBIAS PBIAS VCC GND SB | weak-inversion NMOS pair with diode and cross-coupled PMOS loads (12/1.5 and 15/1.5 um, ratio 1.25) for its own part of the hysteresis, then a gain stage; in standby an NMOS holds the output stage's gate low and a PMOS holds d2 at VCC, so the latch wakes in the CO-high state |
| obuf | ip/obuf.sp, layout/obuf.py | 1648 um2 | CO RO VCC GND OE | tapered chain into 15 pF whose output devices are driven by a NAND and a NOR, so OE low turns both off |
| enable | ip/enable.sp, layout/enable.py | 8516 um2 | RE_N SB OE NBIAS PBIAS VCC GND | RE_N input with TTL thresholds and a long PMOS diode as pull-up; SB after a filter of about 0.2 us that falls at once; OE, which follows RE_N at once while the channel runs and, after standby and at power-up, waits for the bias, for VCC / 3 to pass NBIAS and for a wake timer of about 0.5 us |

RO is high when A - B is above VIT+. SB and OE are the enable block's outputs: SB is high in standby and OE high while RO is driven.

| RE_N | A - B | RO |
|---|---|---|
| L | at or above VIT+ | H |
| L | at or below VIT- | L |
| L | open, shorted or idle | H |
| H, or open | any | high impedance; standby once RE_N has held high for the filter's time |

## Results

All figures in this table are from the clean-clone `.ci/run` at commit 86d1893 (`signoff run signoff/needlerx.toml`, SIGNOFF OPEN: pwd_200mv_mismatch and cm_step_margin are missed and on signoff/pending), with every block extracted from its drawn layout (capacitance only, identical parallel fingers folded) and the model rows from the model bench of the same run, over the five corners of the locked limits (tt 5.0 V 27 C; ss 4.5 V -40 C high R and C; ff 5.5 V 125 C low R and C; sf and fs 5.0 V 27 C), with the temperatures and common modes each row names and fixed-seed mismatch where the row asks for it. Every bench but the enable and standby ones holds RE_N at GND through 1 kohm. The worst figure is the one nearest its limit; limits are in the row's unit.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| vit_rising | at least -200, at most -30 | -87.58 mV | ss, -40 C, 12 V | met, extracted |
| vit_falling | at least -200, at most -30 | -136.4 mV | ff, 125 C, -7 V | met, extracted |
| hysteresis | at least 15 | 22.94 mV | ss, -40 C, 12 V | met, extracted |
| vit_rising_mismatch | at least -200, at most -30 | -73.01 mV | ss, 12 V, sample 6 | met, extracted |
| vit_falling_mismatch | at least -200, at most -30 | -154.7 mV | ff, 12 V, sample 5 | met, extracted |
| hysteresis_mismatch | at least 15 | 21.19 mV | ss, 12 V, sample 28 | met, extracted |
| iin_12v | at most 1 | 0.5744 mA | ff, -40 C | met, extracted |
| iin_m7v | at least -0.8 | -0.6847 mA | ff, -40 C | met, extracted |
| tplh | at most 50 | 17.6 ns | sf, -40 C, 12 V | met, extracted |
| tphl | at most 50 | 18.44 ns | sf, -40 C, 12 V | met, extracted |
| skew | at most 10 | 1.176 ns | fs, -40 C, 12 V | met, extracted |
| skew_mismatch | at most 10 | 1.25 ns | tt, 0 V, sample 5 | met, extracted |
| icc | at most 1.5 | 0.838 mA | tt, 2.5 V | met, extracted |
| startup | at most 10 | -0.6608 us | fs, 125 C | met, extracted |
| startup_mismatch | at most 10 | -1.369 us | ss, sample 8 | met, extracted |
| bias_startup | at most 5 | 0.6212 us | ff, -40 C | met, extracted |
| receives_typical | at most 0 | 0 | tt, -7 V | met, extracted |
| receives | at most 0 | 0 | tt, -7 V | met, extracted |
| model_trip_agreement | at most 5 | 0.4279 mV | ff | met, model against extracted blocks |
| trip_edges (own) | at least 2, at most 2 | 2 | tt, -40 C, -7 V | met, extracted |
| hysteresis_band (own) | at least 22, at most 40 | 22.94 mV | ss, -40 C, 12 V | met, extracted |
| trip_noise (own) | at least 2, at most 2 | 2 | tt, 0 V | met, extracted |
| model_vit_rising (own) | at least -200, at most -30 | -87.46 mV | ss | met, model against extracted blocks |
| model_vit_falling (own) | at least -200, at most -30 | -136.8 mV | ff | met, model against extracted blocks |
| bias_reference (own) | at least 5 | 7.627 uA | sf, -40 C | met, extracted |
| bias_kick (own) | at least 5 | 7.624 uA | sf, -40 C | met, extracted |
| pwd_200mv (own) | at most 20 | 14.72 ns | sf, 125 C, -7 V | met, extracted |
| model_delay_agreement (own) | at most 10 | 5.193 % | ff | met, model against extracted blocks |
| model_pwd_200mv_agreement (own) | at most 3 | 0.7289 ns | ff | met, model against extracted blocks |
| bias_loop_gain (own) | at most 0.8 | 0.6339 | ff, 125 C | met, extracted |
| atten_hf_gain (own) | at least 0.9, at most 1.1 | 1.079 | ss | met, extracted |
| mim_stress (own) | at most 5 | 3.612 V | ss, -40 C | met, extracted |
| tpzh (own) | at most 50 | 9.122 ns | ss, 125 C | met, extracted |
| tpzl (own) | at most 50 | 9.919 ns | ss, 125 C | met, extracted |
| tphz (own) | at most 50 | 5.609 ns | ss, 125 C | met, extracted |
| tplz (own) | at most 50 | 5.818 ns | ss, 125 C | met, extracted |
| standby_filter_short (own) | at most 0 | 0 | tt, -40 C | met, extracted |
| standby_filter (own) | at least 60, at most 300 | 279.9 ns | ss, 125 C | met, extracted |
| enable_from_standby (own) | at most 2 | 1.135 us | ss, 125 C, -7 V | met, extracted |
| wake_no_false_start (own) | at most 0 | 0 | tt, -40 C, -7 V | met, extracted |
| powerup_no_false_start (own) | at most 0 | 0 | tt, -40 C, -7 V | met, extracted |
| icc_standby (own) | at most 1 | 0.957 uA | sf, 125 C | met, extracted |
| ro_leakage (own) | at most 1 | 0.05827 uA | sf, 125 C | met, extracted |
| iin_12v_standby (own) | at most 1 | 0.8017 mA | ff, -40 C | met, extracted |
| iin_m7v_standby (own) | at least -0.8 | -0.4677 mA | ff, -40 C | met, extracted |
| iin_12v_unpowered (own) | at most 1 | 0.7503 mA | ff, -40 C | met, extracted |
| iin_m7v_unpowered (own) | at least -0.8 | -0.4191 mA | ff, -40 C | met, extracted |
| ren_vih (own) | at most 2 | 1.882 V | ff, -40 C | met, extracted |
| ren_vil (own) | at least 0.8 | 1.152 V | ss, 125 C | met, extracted |
| hysteresis_3sigma (own) | at least 18 | 19.5 mV | ss, 12 V, 3sigma of 30 samples | met, extracted |
| vit_rising_3sigma (own) | at least -185, at most -45 | -65.01 mV | ss, 12 V, 3sigma of 30 samples | met, extracted |
| vit_falling_3sigma (own) | at least -185, at most -45 | -164 mV | ff, -7 V, 3sigma of 30 samples | met, extracted |
| pwd_200mv_mismatch (own) | at most 20 | 20.92 ns | sf, 125 C, -7 V, 3sigma of 30 samples | missed, extracted (signoff/pending) |
| cm_step (own) | at most 0 | 0 | tt, vid -0.2 V | met, extracted |
| cm_step_margin (own) | at least 0 | -37.77 mV | ss, vid -0.2 V, sample 4 | missed, extracted (signoff/pending) |

The start-up times run from the instant VCC crosses 4.5 V, so a negative figure means RO was already high and stayed high before then; RO now waits in high impedance until VCC has passed about 3.3 V and the wake timer has run, so these figures sit nearer 0 than the -4.09 us before the enable block. The mismatch samples change with each netlist change: with the same design, the hysteresis's sample sigma at ss, +12 V was 2.14 mV at the fixed seeds and 3.12 mV once the divider's new devices had changed the netlist (schematic runs, doc/notes.md), so the three-sigma rows beside the mismatch rows hold the design to its mean and sigma, not to one draw's worst sample. When the driver releases the bus after a low bit, RO settles high 63.3 ns (ff, 27 C) to 71.4 ns (sf, -40 C) after the release reaches the pins (`make datasheet-runs DATASHEET_JOBS=8` at 9080942: release_low at the five corners and -40, 27 and 125 C, every block extracted, 0 V common mode); this case is recorded in the datasheet, not a row.

The rows marked own are the project's rows in signoff/needlerx.toml. The trip ramp must give exactly one fall and one rise of RO (no chatter). The beta multiplier's return ratio, from an AC run with the loop broken at the gate of mn2 and its operating point held, must peak at 0.8 or less. The reference current must reach 5 uA at the end of the start-up record (bias_startup settles against its own last value, so a reference that never starts would pass it) and after bias_kick lets the core go from its zero-current state with VCC up, which only the start-up leg can leave. The model's own trip points must lie in the specification's window at every corner over -7 to +12 V, and its eye openings are printed as stretch rows. hysteresis_band holds VIT+ - VIT- to 22 to 40 mV wherever the specification's hysteresis row runs, and trip_noise (benches/trip_noise.sp) ramps A - B at 2 mV/us over +-10 mV about each trip point, found first by a noiseless ramp at 10 mV/us, with seeded noise of 1.2 mV rms at the bus through the preamplifier's pole on the pins (trrandom, 10 ns steps), and must see exactly one fall and one rise of RO at tt, ss and ff, 0 V.

At the specification's minimum of +-200 mV at the pins (switching bench with the driver's open-circuit level vod at 0.29 V) a rise passes VIT+ by about 300 mV and a fall passes VIT- by only 55 to 90 mV, so the fall is the slower edge. The project's row pwd_200mv holds the pulse-width distortion, |tPHL - tPLH| of each whole pulse, high or low, to 20 ns at every corner, -40, 27 and 125 C and -7, 0 and +12 V, and prints tPLH and tPHL there as stretch rows. Beside the +-1.5 V figures:

| Input at the pins | tPLH | tPHL | Skew or distortion | Source |
|---|---|---|---|---|
| +-1.5 V | 12.6 to 19.1 ns | 13.7 to 19.9 ns | 0.66 to 1.22 ns | full run at f7d4b4d, every block extracted |
| +-200 mV | 12.6 to 18.5 ns | 24.6 to 31.6 ns | 8.6 to 15.8 ns | full run at f7d4b4d, every block extracted |

With mismatch (pwd_200mv_mismatch: 30 samples on an 11-bit pattern at ff and sf, 125 C, -7 V) the distortion's mean plus three sigma is 20.92 ns at sf (mean 15.32 ns, sigma 1.87 ns), over the 20 ns line, and 19.53 ns at ff (clean-clone run at 9080942); it is on signoff/pending. The bus common mode stepping -7 V to +12 V and back in 19 ns with +-200 mV held gives no RO edge at any corner (cm_step); GP - GN, read from zero, keeps 7 to 20 mV at ff but goes 26 to 41 mV the wrong way at ss while the comparator's hysteresis holds RO (cm_step_margin, on signoff/pending); the drawn attenuator couples the follower's gates to VM, and two gate capacitors on them keep RO steady (doc/notes.md). The channel drew 43.8 ns of distortion at +-200 mV before the gain stage, the compensated divider and the faster preamplifier (doc/notes.md gives the analysis and each attempt).

### Model

model/ holds one module a part, each with its law in its docstring:

| Part | Law |
|---|---|
| attenuator | XP - XN = k (1 + b1 s + b2 s^2) / (1 + a1 s + a2 s^2) (A - B), the compensated divider's residual lag and lead, and VM against the bus current |
| preamplifier | OP - ON = (1 - s tau_zero) / (1 + s tau) swing tanh(gain (x - shift) / swing): the fail-safe shift, the load's pole and the pair's gate-drain feedthrough; shift, gain and output common mode have one value with CO low and one with CO high |
| gain stage and comparator | w = limit tanh(u / limit) / (1 + s tau) from u = OP - ON, read with the shift of CO's present state; once w passes a trip point the decision takes a charge q from an overdrive current (w - trip + vc), then t0 |
| buffer | a delay for each edge |
| noise | seeded draws shaped by the preamplifier's pole, sized from .noise |
| cable and driver | the benches' ladder, solved as a state space |

The command bench `model` (model/bench.py) fits it at each corner to block simulations that include the corner's header and netlist, so the drawn blocks are simulated extracted. The attenuator's two zeros and two poles come from its complex AC response, the preamplifier's pole and zero from its AC response checked against a large step, and the gain stage's limit and pole with each edge's t0, q and vc from comparator steps that start at three levels, fitted through the model's own decision. The DC fits are at -7, 0 and +12 V, the preamplifier's with CO tied low and high, and the channel's transistor trip bench runs at -4, +5 and +9 V. VIT+ is read with CO low and VIT- with CO high, so the trip points are the centre plus and less half the preamplifier's switched width, each moved out by the comparator's own trip point; the bench prints both parts at 0 V (switched_width_mv, comp_width_mv). Every run of the bench starts from signoff's ngspice start-up lines, as signoff's own benches do. The comparator's trip points are read by a ramp at the rate that the production test gives at its input, so model and transistors read the same lag. The bench then runs one PRBS15 period at 10 Mbps through the cable at +-200 mV and +-1.5 V with its noise, the switching bench's bits at +-1.5 V and at +-200 mV beside the transistor switching runs at both levels, and steps of 20 mV to 1.5 V of overdrive beside four transistor steps (20, 50, 200 and 1500 mV). Its parameters and results land in params.json and model.json in each corner's run folder.

| Corner | Trip error | Delay error | Model at +-1.5 V | Transistors at +-1.5 V | Model at +-200 mV | Transistors at +-200 mV | Eye at +-200 mV | Eye at +-1.5 V | Noise at the bus |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.08 mV | 1.8 % | 16.0 / 16.7 / 0.71 | 15.8 / 16.7 / 0.91 | 15.2 / 27.8 / 12.6 | 15.6 / 28.5 / 13.0 | 391 mV, 0.87 UI | 2989 mV, 0.99 UI | 1172 |
| ss | 0.07 mV | 3.5 % | 20.4 / 20.9 / 0.49 | 20.4 / 21.2 / 0.89 | 19.5 / 30.7 / 11.2 | 19.8 / 30.8 / 11.0 | 392 mV, 0.89 UI | 2990 mV, 1.00 UI | 1030 |
| ff | 0.03 mV | 3.9 % | 10.4 / 11.4 / 1.05 | 10.3 / 11.3 / 1.09 | 9.1 / 19.6 / 10.5 | 9.5 / 21.0 / 11.5 | 392 mV, 0.89 UI | 2989 mV, 0.99 UI | 1084 |
| sf | 0.06 mV | 2.2 % | 17.4 / 18.0 / 0.53 | 17.2 / 17.9 / 0.72 | 16.5 / 30.6 / 14.1 | 17.0 / 31.3 / 14.4 | 391 mV, 0.86 UI | 2989 mV, 0.99 UI | 1204 |
| fs | 0.09 mV | 1.8 % | 15.0 / 15.9 / 0.88 | 14.8 / 15.8 / 1.08 | 14.2 / 25.8 / 11.6 | 14.6 / 26.8 / 12.2 | 392 mV, 0.88 UI | 2989 mV, 0.99 UI | 1143 |

Figures from `signoff run signoff/needlerx.toml` at commit d912833 (model bench, 0 V common mode, each corner at its own temperature), model against extracted preamp and comp. Delays are tPLH / tPHL / skew at +-1.5 V and tPLH / tPHL / pulse-width distortion at +-200 mV, in ns; the delay error is the worst |model - transistor| / transistor over the four overdrive steps; eyes are the height at the pins in mV and the width of RO in UI; noise is in uV rms at the bus, an estimate from .noise over 1 kHz to 10 GHz. The production test's ramp reads each trip point 0.21 to 0.40 mV further out at the bus than a ramp ten times slower.

![model eye at +-200 mV](doc/eye_200mv.png)

### Planted faults

Each is a patch that signoff applies to a copy of the project, whose first lines say it is a deliberate test bug. A fault in a drawn block changes its script and its schematic alike, or its script alone where lvs is to catch it, and `make layout` redraws and extracts the copy.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/comp_drain_via.patch | a via takes the comparator pair's d1 rail to the d2 trunk | lvs of signoff/comp.toml |
| tests/faults/offset_divider_length.patch | the offset divider's rd2 drawn and netlisted at 2.16 um for 21.6 um | failsafe_shift of signoff/preamp.toml: the shift falls to about -1.7 mV at tt |
| tests/faults/steering_gate_vcc.patch | the steering pair's gate to the quarter pair drawn and netlisted on VCC in place of CO | switched_width of signoff/preamp.toml: no switched width left |
| tests/faults/mim_two_caps.patch | the divider's chain back to two equal 17.6 um MIMs a leg, drawn and netlisted | mim_stress: 6.04 to 6.25 V on the MIM nearest the pin (tt, ss and ff, extracted) |
| tests/faults/kick_gate_gnd.patch | the start-up kick's gate on GND, drawn and netlisted, so it can never turn on | bias_kick |
| tests/faults/bias_kick_off.patch | the start-up pull-up chain's drain on PBIAS instead of ST, drawn and netlisted | bias_reference |
| tests/faults/standby_filter_cap.patch | the standby filter's capacitor drawn and netlisted at a tenth of its 0.5 pF | standby_filter_short: a 60 ns pulse on RE_N enters standby |
| tests/faults/obuf_oe_via.patch | the via onto the buffer's last OE stub left out of the drawing | lvs of signoff/obuf.toml: xpi's gate open |

### Drawn blocks

Each block is drawn by a short klayout.db script on the primitives in layout/draw.py and has its own configuration of kind analog, with drc (the kit's KLayout deck and Magic's full rules), lvs and one row on the block alone. Figures are from `signoff run signoff/BLOCK.toml` at commit f7d4b4d (the preamplifier's and comparator's at commit 9a43f89, once the hysteresis moved into the preamplifier), extracted, at the five corners and -40, 27 and 125 C, without mismatch; each ends in SIGNOFF PASS. Every configuration simulates Magic's extraction with identical parallel fingers folded into one instance (layout/fold.py), which halves a channel run's time.

| Block | Layout | Area | Wiring capacitance | drc, lvs | Row | Worst figure | Status |
|---|---|---|---|---|---|---|---|
| atten | layout/atten.py | 70032 um2 | 1702 fF | 0 errors, match | atten_ratio, k within 0.098 to 0.102 | 0.1000 at every corner | met, extracted |
| preamp | layout/preamp.py | 11502 um2 | 1518 fF | 0 errors, match | failsafe_shift, -13.5 to -9.5 mV at its input; switched_width, 1.2 to 2.0 mV | -9.90 mV (ss, -40 C, input common mode VCC - 0.6 V); 1.31 mV (ss, 125 C) | met, extracted |
| gain | layout/gain.py | 1618 um2 | 53 fF | 0 errors, match | gain_stage_gain, 1.7 to 4.5 | 1.94 (ff, 125 C); 3.81 at ss, -40 C | met, extracted |
| comp | layout/comp.py | 1911 um2 | 172 fF | 0 errors, match | comp_hysteresis, 11 to 27 mV at its input | 12.7 mV (sf, -40 C) | met, extracted |
| bias | layout/bias.py | 3038 um2 | 297 fF | 0 errors, match | bias_iref, at least 5 uA | 8.41 uA (sf, -40 C) | met, extracted |
| obuf | layout/obuf.py | 1648 um2 | 197 fF | 0 errors, match | obuf_delay, at most 8 ns into 15 pF | 2.98 ns (ss, 125 C) | met, extracted |
| enable | layout/enable.py | 8516 um2 | 589 fF | 0 errors, match | enable_vih, at most 2.0 V | 1.882 V (ff, -40 C) | met, extracted |

The attenuator's two dividers are one array of 48 strips with a dummy at each end: the left half in quads a b b a, each holding a section of A and one of B, the right half its mirror with A and B swapped, so each leg's R1 and R2 centre on the middle of the array. Both R2 legs reach one VM star by mirrored straps; layout/atten.py prints each leg's strap resistance from its squares and the kit's sheet and contact resistances, 4.6511 ohm each, which tests/test_atten_straps.py holds within 0.1 ohm. The graded MIMs of A and B are drawn alike, one column a leg, and XP and XN leave with the VM track between them. The followers sit in their own wells, the NMOS in isolated p-wells inside the deep n-well ring and the PMOS in n-wells with p+ guard rings. The gain stage's pair is four fingers each in a b b a with dummies and its loads two strips each interleaved the same way; the bias core's mn2 is four units of mn1 in two isolated p-wells either side of mn1 on one axis, so both centroids lie on mn1's gate. Most of the preamplifier's wiring capacitance is its two isolated p-wells to VCC (378 fF on SR, the well follower's node, and 101 fF on SA); XP and XN carry 58.18 and 58.19 fF. The comparator's block row holds its own part of the hysteresis, beside the preamplifier's switched part: 11 to 27 mV at its input keeps the channel's band inside 22 to 40 mV at the bus (signoff/comp.toml).

![attenuator layout](layout/atten.png)

![preamplifier layout](layout/preamp.png) ![comparator layout](layout/comp.png) ![gain stage layout](layout/gain.png)

![bias layout](layout/bias.png) ![buffer layout](layout/obuf.png) ![enable block layout](layout/enable.png)

### Extracted against schematic

Worst figure of each row from the full run at commit f7d4b4d (every block extracted) and from `signoff sim signoff/needlerx.toml trip switching switching_short enable wake cm_step atten_block mim_stress iin ren_thresholds --schematic --samples 0` at the same commit (every block's schematic, which holds only kit devices and no wiring of its own; the channel's wire loads between blocks stay in both). Margins that moved by more than 5 mV or 5 ns are explained in doc/notes.md.

| Figure | Limit | Extracted | Schematic | Margin lost drawn |
|---|---|---|---|---|
| VIT+ | at most -30 mV | -78.3 mV (ss, 125 C, +12 V) | -78.0 mV | none |
| VIT- | at least -200 mV | -146.1 mV (ff, 125 C, -7 V) | -146.4 mV | none |
| hysteresis | at least 15 mV | 25.3 mV (ss, -40 C, +12 V) | 26.2 mV | 0.9 mV |
| tPLH | at most 50 ns | 19.1 ns (sf, -40 C) | 17.2 ns | 1.9 ns |
| tPHL | at most 50 ns | 19.9 ns (sf, -40 C, +12 V) | 17.8 ns | 2.2 ns |
| skew | at most 10 ns | 1.22 ns | 0.98 ns | 0.24 ns |
| distortion at +-200 mV | at most 20 ns | 15.8 ns (sf, 125 C, -7 V) | 11.7 ns | 4.1 ns |
| tPHL at +-200 mV (stretch) | at most 50 ns | 31.6 ns (sf, 125 C) | 25.5 ns | 6.1 ns |
| tPZH, tPZL | at most 50 ns | 9.1, 9.9 ns (ss, 125 C) | 5.6, 6.2 ns | 3.5, 3.7 ns |
| standby filter | 60 to 300 ns | 279.5 ns (ss, 125 C) | 248.8 ns | 30.7 ns |
| enable from standby | at most 2 us | 1.13 us (ss, 125 C, -7 V) | 0.92 us | 0.21 us |
| VIL of RE_N | at least 0.8 V | 1.152 V (ss, 125 C) | 1.210 V (sf, 125 C) | 58 mV |
| VIH of RE_N | at most 2.0 V | 1.882 V (ff, -40 C) | 1.878 V | 4 mV |
| divider's fast gain | 0.9 to 1.1 of k | 1.004 to 1.078 | 1.091 to 1.167 | missed on the schematic |
| MIM stress | at most 5.0 V | 3.60 V | 3.62 V | none |

The divider no longer has a node time constant of its own: the model fits its response up to 50 MHz with two zeros and two poles, the graded chain's dip of about 2 % between 5 and 10 ns after a step; above that the drawn MIMs lift the gain (1.07 at 100 MHz at tt, 1.15 at ss), which a two-pole fit up to 100 MHz could not follow at ss.

What is not built yet, and every row not met, is listed in signoff/pending, which `make check` prints. It holds: the unpowered input-current rows, which run without the kit's well diodes placed at VM because they stop ngspice there (doc/notes.md); the preamplifier's and the attenuator's schematics, which can't carry their well junctions since lvs refuses them, the strips' edge capacitance that neither the kit's model nor Magic holds, and the met4-to-met3 overlap that Magic adds over each MIM (tool: items); pwd_200mv_mismatch and cm_step_margin, missed with their best figures and analysis; the CI time, under 8,000 core-seconds here but likely over on the slower CI host; the standby gate-oxide stress at the preamplifier's inputs, unchecked; the nodes still without a DC path in standby; and the channel assembled as one drawn block, not built yet.

## Use

Two commands do everything on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | the link bench at tt: a 127-bit PRBS at 10 Mbps through the cable, two stop bits, then the idle bus |
| `make check` | the Python tests, the layouts, then `signoff run` on each configuration in signoff/ (what CI runs, through `.ci/run`) |
| `make layout` | draws the seven blocks into build/gds/, extracts them and folds identical fingers into build/folded/ |
| `make layout-png` | draws them and rewrites the pictures layout/*.png |
| `make crossings` | the crossings run, outside CI (doc/notes.md) |
| `make cm-steps` | the common-mode steps outside CI: +-1.5 V held through the 19 ns steps, and the 5 ns steps at +-200 mV and +-1.5 V, at the five corners (doc/notes.md) |
| `make model CORNER=tt` | the model bench alone at one corner, into build/model |
| `make model-plots` | doc/eye_200mv.png and doc/eye_1v5.png from the tt folder of the last whole run (MODEL_RUN= another folder) |
| `make datasheet-runs` | the datasheet's sweeps outside CI: trip points against common mode at three temperatures, supply current against common mode, release after a low bit |
| `make datasheet` | doc/datasheet.md and its curves from the last whole run and those sweeps |

`make block BENCH=comp_block CORNER=ss` runs one bench at one corner without mismatch. `make patterns` rewrites the generated driver patterns (benches/*_pattern.inc) from benches/pattern.py.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; it supplies the kit's models and corners, runs every bench and holds each figure to the locked limits. Only a last line of SIGNOFF PASS is signed off. The runs on signoff/preamp.toml and signoff/comp.toml end in SIGNOFF PASS; the run on signoff/needlerx.toml ends in SIGNOFF OPEN, since pwd_200mv_mismatch and cm_step_margin are missed and on signoff/pending. |
| ngspice | every simulation, started by signoff |
| SKY130 kit ($PDK_ROOT/sky130A) | g5v0d10v5 transistors, res_high_po resistors and cap_mim_m3_1 capacitors |
| KLayout Python module (klayout.db) | the layout scripts; `make` uses $PYTHON_EXE where it is set, and .ci/run installs the klayout package where no Python has it |
| Python 3 with pytest, numpy, scipy and matplotlib | the link and delay measurements, the model, the datasheet generator and their tests; .ci/run installs them with pip |

The whole of `.ci/run` took 732 s of wall time and 4,803 core-seconds of CPU on 8 cores in a fresh clone with an empty HOME and ../shared beside it (commit f703260), against the 30-minute aim and the 8,000 core-seconds that let it finish on two cores. The seven blocks' configurations each ended SIGNOFF PASS and the channel's SIGNOFF OPEN. Other clean-clone runs of nearly the same tree here took 4,755 to 6,912 core-seconds, and the CI host took 14,133 at 82bd4f0 for work whose parts took about 9,500 here, so on that host this run may still be over 8,000 (signoff/pending, ci_time). doc/notes.md, CPU for two cores, gives each bench's change with its figures before and after. Core-seconds by bench from that run's folders (each run's log time less its deck's; the model bench's figure is its command's wall time, which runs several ngspice at once):

| Configuration | Bench | Runs | Core-seconds |
|---|---|---|---|
| needlerx | switching | 116 | 851 |
| needlerx | trip | 315 | 784 |
| needlerx | model | 5 | 438 |
| needlerx | link | 15 | 307 |
| needlerx | standby | 15 | 246 |
| needlerx | wake | 30 | 238 |
| needlerx | switching_short | 60 | 192 |
| needlerx | powerup | 15 | 159 |
| needlerx | trip_noise | 3 | 150 |
| needlerx | cm_step | 30 | 107 |
| atten | atten_block | 15 | 104 |
| needlerx | bias_startup | 15 | 96 |
| comp | comp_block | 15 | 79 |
| needlerx | iin | 15 | 72 |
| needlerx | startup | 25 | 67 |
| needlerx | enable | 15 | 67 |
| needlerx | ren_thresholds | 15 | 55 |
| preamp | preamp_shift | 45 | 44 |
| needlerx | atten_block | 5 | 33 |
| needlerx | unpowered | 15 | 29 |
| bias | bias_block | 15 | 22 |
| enable | enable_block | 15 | 21 |
| needlerx | mim_stress | 15 | 20 |
| gain | gain_block | 15 | 15 |
| obuf | obuf_block | 15 | 13 |
| needlerx | bias_kick | 15 | 12 |
| needlerx | bias_loop | 15 | 6 |
| all | benches | 889 | 4228 |

## Repository

| Path | Contents |
|---|---|
| ip/ | one subcircuit a file |
| layout/ | one drawing script a block, their shared drawing helpers, the extraction's configuration and finger folding, and a picture of each block |
| benches/ | the locked benches (trip, iin, switching, startup, bias_startup, link), each block's own bench, the cable ladder, the driver, the pattern generator and the Python measurements |
| signoff/ | the locked limits, the channel's configuration needlerx.toml, one configuration a drawn block and the pending list |
| model/ | the behavioural model, its fit, its command bench and the eye plots |
| tests/ | pytest for the model, the measurements, the patterns and the datasheet generator, with their test inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet with its generator and curves, the design review table and design notes |

The cable is a ladder of 20 sections for 4 m of cat5e (100 ohm, 52 pF/m, 0.52 uH/m, 0.19 ohm/m loop) after An RS-485 Transceiver in a Silicon Carbide CMOS Process, Sec. 3.3.3, terminated in 120 ohm at the receiver. The driver has 5 ns edges and 27 ohm per side, and gives +-1.5 V at the pins.
