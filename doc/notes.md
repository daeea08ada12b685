# Design notes

Failures met while building the channel, each with its cause and fix. Figures in the first sections come from `signoff sim` runs on the schematic; those under Layout come from drc, lvs and extracted runs of `signoff run signoff/preamp.toml` and `signoff run signoff/comp.toml`.

## Attenuator

- The kit's p-well to deep n-well diode (`sky130_fd_pr__model__parasitic__diode_pw2dn`), given its area in um2, drew amperes at 1 V forward and made the operating point fail (a transient operating point and "timestep too small"). Both well junctions are now fixed capacitors at their reverse-biased value, about 0.25 fF/um2.
- The first ladder gave 98 uA of quiescent current. The diode copies run at Vds = Vgs and the followers at about 2 V, so at L = 0.5 um drain-induced barrier lowering made the followers carry about 8.5 times the ladder current instead of the 4 times set by size. The ladder resistance was raised (4 + 7 strips of 64 kohm) with the real ratio allowed for, which gives 50 uA at tt.
- With 300/600 um followers, VM moved 0.31 V at ss, 4.5 V, 125 C with 1.4 mA forced through the pins. The followers were widened to 400/800 um with the copies at 100/200 um, which gives 0.298 V there and 0.21 V at tt.
- The divider strips hold 6540 um2 for each R1 and R2, not the planned 8500 um2, because the next fixed width adds about 0.8 pF on XP. The 30-sample run at tt gives an XP - XN offset sigma of 0.34 to 0.39 mV, inside the 0.40 mV line.
- Three MIMs in series across each R1, each across two of its six sections, hold a third of the pin-to-XP voltage. Just after a fast step the strips have moved no charge, so each MIM passes on the charge of every node below it at k's fractions (0.7 at a2, 0.4 at a4, 0.1 at XP, 0.3 across each MIM): C3 = Q(XP) / 0.3, C2 = C3 + Q(a4) / 0.3, C1 = C2 + Q(a2) / 0.3, where an untapped node (a1, a3, a5, am) takes half its charge from each neighbour. A 5.73 x 94 um strip carries 70 fF to the substrate, of which the kit's model holds 58 fF (its area, half at each end); the rest, 5.85 fF an end, is in the netlist as strip-edge capacitors. With about 1.95 pF of extracted preamplifier input 2 to 5 ns after a step (2.26 pF on XP in all), Q(XP), Q(a4) and Q(a2) are 0.25, 0.12 and 0.21 pC a volt at the pin, which gives 0.85, 1.24 and 1.93 pF (20.4, 24.7 and 30.9 um squares, 1980 um2 of MIM a leg against 620 um2 before).
- `signoff sim signoff/needlerx.toml atten_block mim_stress --corner tt,ss,ff,sf,fs --samples 0` (attenuator schematic, preamplifier extracted): the gain 2 ns after the step is 0.997 of k at tt, 1.033 at ss, 0.967 at ff, 0.996 at sf and 0.998 at fs, against 0.830 to 0.848 with the two equal MIMs. The largest MIM voltage is 3.59 V at every corner and temperature (standby, a pin at +12 V); with VCC at 0 V it is 3.37 to 3.49 V, powered 2.85 to 3.06 V, and through the 5 ns common-mode step 2.87 to 3.09 V, no more than at -7 V at rest. The switching bench at +-200 mV (tt, -7 V, preamplifier and comparator extracted) gives a distortion of 10.95, 12.10 and 13.52 ns at -40, 27 and 125 C against 13.17, 14.36 and 15.89 ns with the two MIMs, almost all from tPHL (2.9 ns shorter at 27 C).
- Sized first for the preamplifier's 1.86 pF at 2 ns, the gain was 0.965 of k there and 0.954 at 3 to 5 ns (tt), because the pair's Miller charge grows as its outputs move (1.71 pF at 0.5 ns, 1.98 pF at 5 ns, 2.04 pF settled). Sized for 1.95 pF it is 0.997 at 2 ns and 0.971 at its lowest, 5 ns on.
- Just after the step the gain overshoots (1.16 of k at 0.2 ns and 1.07 at 0.5 ns at tt) while the untapped nodes charge through their strips. The preamplifier's pole hides it, and the row reads at 2 ns. Not fixed.
- A stress bench that reads the taps a2 and a4 reads resistive spans for any other chain: with two MIMs on a3, VCC at 0 V and a pin at +12 V, the spans to a2 and a4 hold 3.4 V while the MIMs hold 5.1 V. The MIM plates have their own nodes (c1, c2, d1, d2), strapped to the taps by 1 ohm, and mim_stress reads the plates.
- Twenty dividers in mim_stress, one a case, took 22 s a run, 7.7 s of it in subcircuit expansion. One divider a supply mode now steps through the six bus cases in 0.1 us ramps and 0.2 us holds, and a fourth takes the common-mode steps: 3 s. The ramps are in the record: the two equal MIMs read 5.32 V there against 5.10 V at rest with VCC at 0 V (tt, 27 C).

## Bias

- The same kit diode, placed in a subcircuit with a res_high_po, changed that resistor's current in ngspice and dropped the reference from 10 uA to 5.5 uA. The junction is a plain capacitor to VCC instead.
- The g5v0d10v5 models have no bin above L = 20 um, so an L = 50 um start-up pull-up found no model. It is four W = 0.42 um, L = 20 um devices in series.
- The core diodes carried 10.3 and 9.5 uA because mp2 sees about 2.5 V more Vds than mp1. mp2 is 9.3 um wide against 10 um for mp1.
- The reference settles about 3.4 us after VCC passes 3 V at tt, against the plan's 2 us, because the uncascoded core moves about 8 %/V with supply. Not fixed. The locked start-up rows are met with margin.
- The constant-gm law runs IREF at about twice its tt value at ff and 125 C, so the bias draws 36.7 uA there against a 30 uA budget line. Not fixed.

- The core starts on the 10 us supply ramp of the start-up benches without its kick at every corner and temperature: PBIAS's capacitance to GND holds it about 1.3 V below VCC as VCC rises, which turns mp1 and mp2 on. With the kick's gate on GND, or the pull-up chain's gates on VCC, bias_startup moved by at most 0.3 us. A 1 ms ramp still started it without the kick. The kick is shown only by the bench bias_kick, which holds NBIAS at GND with VCC up and lets go at 20 us: the reference reaches 7.35 to 18.0 uA at every corner and temperature, and stays under 1 nA with the kick's gate on GND.
- bias_startup measures settling against its own last value, so a reference that never starts passes it, and startup passes too because RO reads high with no bias. With the kick's drain on GND the reference stayed at pA and both rows passed. The project's row bias_reference now holds the current at the end of the start-up record to at least 5 uA (7.35 uA worst, sf, -40 C).

## Preamplifier

- The output common mode reaches 0.56 V below VCC at ff and 0.61 V at ss and 125 C, against the 0.5 V line, because the load drop follows the bias law 1/(mu R). The comparator pair keeps its headroom there, so it is not fixed.
- The input pair is W = 200 um, L = 4 um, which is wide rather than long and narrow. A gain near 5 from a 0.35 V load drop needs gm/Id of 16 to 18, so the pair runs at a low current density. Its 2.3 pF per input makes most of the divider node time constant (5.7 ns at ss and 125 C against 6 ns).
- Delay reaches 10.1 ns at ss and 125 C against its 10 ns line. Not fixed.

## Comparator and buffer

- The first comparator showed 0.5 mV of hysteresis because its cross-coupled loads were narrower than the diodes. The cross-coupled devices are now 1.19 times the diode width.
- Hysteresis spread over corners by 2.03 to 1 with a W = 30 um pair in moderate inversion, where a square-law part grows with temperature. At W = 60 um the pair is in weak inversion and the spread fell to the U_T ratio of 1.71.
- A 30 uA tail with a large pair left the conducting device in triode, so its whole gate capacitance hung on the 18 kohm preamp load and the delay was 18 to 25 ns. A 60 uA tail, a smaller pair and L = 1 um gain-stage copies bring it to 14.8 ns at tt, still over the 10 ns line; the buffer's spare covers it at tt, and the channel delay stays far inside the specification.
- Hysteresis sigma was 0.96 mV at the comparator input with L = 2 um loads. L = 3 um loads give 0.62 mV, at about 3 ns of delay.
- A 2 mV/us ramp at the comparator input read each trip point up to 0.45 mV late, because regeneration near a trip point is slow. The block bench ramps at 0.5 mV/us, and the channel's trip bench at 2 mV/us at the bus (1 mV/us at the comparator input).

## Benches

- Plain ngspice runs of the kit models without `set ngbehavior=hsa` gave other figures than signoff's (a gain of 4.24 against 5.45 at ss, a comparator tail of 38.5 against 51.7 uA). Blocks are sized from `signoff sim` runs only.
- `.meas ... find v(a,b)` is not accepted; the trip bench measures a behavioural node that holds v(a) - v(b).
- A deck with a `.control` section that ends without `quit` is run twice in batch mode, and the second pass fails any `.meas ... param` line. Every control section ends with `quit`.
- release_low read RO at exactly tstop. Once the patterns started their data 3 us after power-up in place of 5 us, the last time point fell a rounding error short of tstop and the measure failed at every point. It reads 1 ns short of the end.

## Channel

- The hysteresis width with mismatch has a sample sigma of 1.8 mV at the bus at tt (30 samples in the full run), over the plan's 1.5 mV line, while every sample stays above 15 mV (the worst is 18.8 mV at ss). The comparator's own 0.62 mV at its input is 1.4 mV at the bus through a preamplifier gain of 4.5 rather than the planned 5, and the spread of that gain with mismatch (3.9 to 4.8 in the preamplifier's 30-sample run) scales the width further. Not fixed in this cut.

## Model

- The first fit took the comparator's trip points from a DC sweep, where they are the static fold points. The trip bench ramps A - B at 2 mV/us, and the comparator regenerates slowly near a trip point, so the transistors read each trip point about 1.45 mV later at the bus than the static model (tt, -4 V: VIT+ -96.55 against -98.01 mV, VIT- -129.14 against -127.72 mV). The comparator's trip points are now read by a ramp at the rate that the production test gives at its input (2 mV/us x k x gain), and the model agrees within 0.55 mV at every corner.
- scipy's curve_fit returned its starting guess for the comparator's delay law when the unknowns were in seconds and volts, so the law was never fitted and the model's delays ran 15 % long. The law is fitted in ns and mV, and the fit fails if it misses any of its five steps by more than 15 %.
- The preamplifier's pole taken from its AC response (13.4 ns at tt) made the model's delay at +-1.5 V 4 ns longer than the transistors'. The pole is now taken from a large step, as the channel sees it (8.8 ns at tt), and the model's tPLH and tPHL at +-1.5 V sit within 0.95 ns of the transistors' at every corner (`signoff sim signoff/needlerx.toml model`, five corners). At 20 mV of overdrive the model is still 27 to 32 ns early at tt, since one pole does not hold both small and large signals.
- The lumped cable of 20 sections rings near its cut-off of 305 MHz with a 2.2 us time constant, as the benches' ladder does. The model solves the same ladder and keeps 3 us of its response.
- Once the divider was compensated its response no longer fell to 1/sqrt(2), so the one-pole attenuator fit stopped with "no crossing". The attenuator is fitted with two zeros and two poles to its complex AC response; at tt it sags 20 % and recovers with about 8 ns, then leads.
- The model was 18 % short at 20 mV of overdrive. The comparator's delay depends on where its input starts (at 2 mV of overdrive 57, 65 or 66 ns from the middle of the hysteresis, from 100 mV beyond the other trip point, or from full swing), which a law fitted from one start can't follow. The gain stage's limit and pole now sit ahead of the charge law, fitted through the model's own decision to steps from three starts, and the worst delay error over 20 mV to 1.5 V is 3.9 to 5.1 % (full run).
- One preamplifier pole missed the feedthrough of the pair's gate-drain capacitance, about -0.8 of the gain at high frequency with stiff inputs. The preamplifier has a pole and a right-half-plane zero from its AC response, checked against the large step.
- signoff read a trip error of 0.09 mV against a 5 mV limit as a lost unit prefix. The model bench lists its three agreement figures in as_printed.
- ngspice ran two threads for each of the model bench's runs with no gain in wall time. Each run folder gets a .spiceinit with num_threads=1.
- That .spiceinit held num_threads=1 alone, and ngspice reads a run folder's .spiceinit before signoff's, so the model bench's own runs lost signoff's start-up lines (ngbehavior=hsa among them). At tt nothing moved; at ss and -40 C the trip bench read VIT+ at -78.3 mV and VIT- at -118.2 mV (+5 V, the preamplifier before its switched width) where signoff's run of the same deck read -85.8 and -112.2 mV, so the model agreed within 0.1 mV with transistors that the sign-off rows never see. Each run folder's .spiceinit now starts with the lines of $SPICE_USERINIT_DIR/.spiceinit, and the bench fails where that is missing.
- The +-200 mV transistor run needs vod set after benches/bus.inc, whose own .param vod=2.185 would otherwise hold. The model bench puts the .param after the last include and fails if the bench defines no vod.

## Even edges at +-200 mV

At the specification's minimum of +-200 mV at the pins the thresholds sit near -115 mV, so a rise ends about 300 mV past VIT+ and a fall only 57 to 75 mV past VIT-. The figures below are from the switching bench with the driver's vod at 0.29 V (+-200 mV at the pins) at sf, 125 C and 0 V, which was the worst case, on the schematic unless they say extracted.

- The drawn channel gave tPHL of 73.3 ns against tPLH of 30.1 ns (extracted), a pulse-width distortion of 43.8 ns. OP - ON crossed zero 21 ns after the pins for a fall against 8 ns for a rise, and CO followed 50 ns later for a fall against 20 ns. In the comparator's latched state the off side of its first stage sits within 0.06 V of VCC, so a decision slews that node about 1.3 V with the few tens of uA that a 30 mV overdrive steers.
- Any pole ahead of the decision adds about 1.2 tau of distortion on its own. With the centre of the trip points at -115 mV a rise has to cover 23 % of its swing to reach it and a fall 77 %, and tau ln(1/0.23) - tau ln(1/0.77) is 1.2 tau. The divider node (6 ns) and the preamplifier's output pole (9 ns) were therefore worth about 18 ns of the 44 ns.
- Attempt 1: the comparator pair and tail doubled (W = 120 um, 120 uA). The distortion rose from 38.4 to 49.6 ns, because the wider pair loaded the preamplifier (its output crossed zero 9 ns later) and the comparator was no faster.
- Attempt 2: a gain stage of about 3 between the preamplifier and the comparator (ip/gain.sp), with the comparator's cross-coupled ratio raised from 1.19 to 1.69 to keep the hysteresis at the bus. The distortion fell to 15 to 19 ns, but the first stage, a pair at 60 uA in moderate inversion, lost 12 % of its gain from -40 C to 125 C on top of the comparator's width growing with U_T, and the hysteresis at the bus spread from 8 to 21 mV. The pair now runs at 10 uA, nearer weak inversion, with a common-mode resistor that carries the whole tail and keeps its outputs 0.26 to 0.60 V below VCC. Its gain then rises 8 % over temperature, and the hysteresis spans 20 to 50 mV at the bus.
- Attempt 3: the divider compensated with MIM capacitors across R1 (R1 C1 = R2 C2). XP - XN then crossed the centre 3.1 ns apart for a rise and a fall (the pins' own edge gives 2.8 ns) against 10 ns before, but the distortion stayed at 19 ns, because the preamplifier's 9 ns pole now held it.
- Attempt 4: the preamplifier at twice the tail current with half the load (gain 4.5 kept, pole from 9 to 5 ns), the gain stage pair at 30 um and the comparator's loads at 8/1 and 13.2/1 with a ratio of 1.65. The distortion was 9.4 to 14.9 ns over the five corners, -40, 27 and 125 C and -7, 0 and +12 V on the schematic and 16.7 ns worst with the preamplifier and comparator extracted (sf, 125 C, -7 V).
- Attempt 4 broke the mismatch rows' margins: VIT- with mismatch reached -172.3 mV at ff, -7 V (extracted, 30 samples), 13 mV past the -159.1 mV it had been, and the centre's sample sigma at ff rose from 8.8 to 11.3 mV. Trial runs of the 30 samples with one block's devices at four times the area found the two causes. The preamplifier's loads, shortened from 34.8 to 20 um strips, offset the input by dr/r x 0.41 V / 4.5, and four times their area took the sigma from 11.0 to 9.2 mV. The gain stage's pair at 30 um2 gave about 4.4 mV. The loads are now 2.85 um wide strips of 40.6 um, the gain stage's pair 42/1.4 and its tail 16/4, whose current scales the gain and so the hysteresis at the bus (the hysteresis sample sigma at ff fell from 3.3 to 2.3 mV on the schematic). The offset divider's middle strip went from 20.2 to 19.8 um, which moves the centre 2 mV towards zero and balances VIT- with mismatch (-162.9 mV) against VIT+ with mismatch (-76.8 mV).
- The design as built gives a distortion of 11.6 to 17.3 ns at +-200 mV with the preamplifier and comparator extracted (full run, worst sf, 125 C, -7 V), and every locked row within 5 mV or 5 ns of its earlier margin.
- The cross-coupled ratio trades the two locked rows that the wider spread of hysteresis reaches. At 1.69, VIT- was -148.1 mV at ff, 125 C, -7 V on the schematic; at 1.65 it was -146.7 mV, with the least hysteresis at 20.1 mV (ss, -40 C, +12 V). The hysteresis at the bus spreads 2.7 to 1 over the corners and temperatures (19.1 to 51.8 mV in the full run), against 1.9 to 1 before, because both gains ahead of the comparator run higher at ss and cold while its width follows U_T.
- The comparator's block row held the width to 10 to 20 mV at its input, set by a preamplifier gain of 5 ahead of it. Behind the gain stage the width is 31 to 63 mV there, so the row is re-derived in signoff/comp.toml from the bus: 24 to 100 mV.
- The comparator block bench ramped +-25 mV at its input and found no trip point at ff, 125 C once the width passed 50 mV. It ramps +-50 mV at the same 0.5 mV/us.

## Common-mode steps

- cm_step with -200 mV held and the bus common mode falling from +12 V to -7 V in 19 ns (tt, preamplifier extracted as drawn at commit 7ab3d40): RO went high twice, and GP - GN moved from -101 to +58 mV. On the schematic, which has no well junction, it reached -73 mV and RO held; with 337 fF from S to VCC added to a scratch copy of the schematic it reached +53 mV and RO flipped, so the tail's share of the well's charge is the whole cause.
- Fix: a well follower. A pair of 5/1 um devices on XP and XN with its own 40 uA tail drives the main pair's isolated p-well (SR) 0.1 to 0.2 V under S, so the well's charge comes from this tail and the main pair keeps its 60 uA. With 337 fF from SR to VCC in the scratch schematic the least margin through both steps was 70.9 mV (ss) to 97.6 mV (ff), and SR stayed within -0.36 to +0.12 V of S. The body under the source lowers the pair's slope factor: the shift's worst point moved from -10.02 to -9.87 mV and the centre of the trip points about 2 mV towards zero. Supply current rises by 40 uA.
- Not taken: the pair in the substrate (R3: its slope factor moves the shift 9 to 13 mV at the bus over the common mode); a capacitor from SA to S, which raises the quarter pair's current during a fall instead of lowering it; a deep n-well driven above S, which needs a rising current as large as the tail's.
- The margin was first read against the comparator's own trip point from a DC sweep of the channel in the same run. ngspice's sweep jumped between the comparator's two states 35 times inside the hysteresis, so the bench reads GP - GN from zero, which leaves the comparator's half-width (19 to 38 mV at its input) as unstated margin.
- `make cm-steps` at commit d912833 (preamplifier and comparator extracted, five corners at their own temperatures): with +-1.5 V held through the 19 ns steps RO holds everywhere, and GP - GN keeps 224 to 436 mV from zero. With 5 ns steps RO holds at +-1.5 V and at +200 mV everywhere; at -200 mV it holds at tt, ff, sf and fs (GP - GN -54 to +5 mV from zero) and goes high for one pulse at ss (-82 mV), where the common-mode undershoot of the 19 ns case (cm_step_margin) is larger.
- ip/preamp.sp can't carry the well's junction: lvs refuses an ideal capacitor, and it counts the kit's pw2dn diode as a device that the layout lacks. This stays on signoff/pending; the cm_step rows run on the extracted cell.

## Hysteresis and distortion with mismatch

- The 30-sample sigma of one design moves a lot with the draw: the hysteresis at ss, +12 V (schematic) had a sigma of 2.14 mV with the fixed seeds, 2.48 mV with the next seed, and 3.12 mV with the fixed seeds once the graded MIMs had changed the netlist's order (2.32 mV at the next seed). The mismatch rows and their three-sigma rows need margin over that.
- Attempt 1: the comparator's loads at L = 2 um and twice the width (four times the area): sigma 2.76 and 2.34 mV at the two seeds, mean up 1.5 mV, but the distortion at +-200 mV (sf, 125 C, -7 V) rose by 3 ns.
- Attempt 2: the gain stage's pair and tail, or the comparator's pair, at four times the area: sigma 3.15 and 3.38 mV at the fixed seeds, no better.
- Attempt 3: the cross-coupled ratio from 1.65 to 1.8 with L = 1 um loads: mean 24.4 mV, sigma 3.6 mV, mean less three sigma 13.6 mV.
- Taken: loads at L = 1.5 um (12 and 21 um wide) and a ratio of 1.75: mean 25.2 and 24.4 mV, sigma 3.14 and 2.65 mV, mean less three sigma 15.8 and 16.4 mV at the two seeds (schematic); the distortion at sf, 125 C rises 2 ns, which the graded divider's 2.3 ns pays for. The hysteresis at the bus still spreads 2.4 to 1 over the corners, so the wider window at ss comes with a wider one at ff: VIT- there moves about 2.5 mV nearer -200 mV.
- The distortion at +-200 mV (sf, 125 C, -7 V, extracted at commit 7ab3d40) splits as follows, fall against rise: XP - XN reaches the centre 3.2 ns later, OP - ON crosses zero 3.0 ns later again, GP - GN 3.0 ns, and the comparator's decision 7.4 ns. Each linear stage costs about 1.5 of its time constant because a fall starts from +142 mV at the preamplifier's output (the rise's end, 300 mV past VIT+) and ends only -38 mV past zero. A preamplifier at twice the current with half the load took 2 ns off at sf but lost 21 % of its gain, which widens the hysteresis at the bus by 27 % at every corner; not taken.
- The model's delay at 20 mV of overdrive came out 17 % short of the transistors' once the divider was graded: its response dips 3 % between 5 and 10 ns after a step and recovers by 50 ns, which a rational fit up to 1 GHz, weighted by its lead near 1 GHz, missed. The attenuator is now fitted up to 100 MHz, the band of the driver's 5 ns edges: 2.0 % at tt.

## Hysteresis in the preamplifier

Figures here are from `signoff sim signoff/needlerx.toml BENCH` and `signoff run signoff/preamp.toml` and `signoff/comp.toml` at commit 9a43f89, every block extracted, trip at a 200 ns step, unless they say schematic.

- The comparator's cross-coupled loads made the whole hysteresis: its weak-inversion width over the gains ahead of it, 25.3 mV (ss, -40 C, +12 V) to 60.7 mV (sf, 125 C, -7 V) at the bus. The wide end put VIT- at -146.1 mV (ff, 125 C) and the distortion with mismatch over 20 ns; the narrow end, which hysteresis_3sigma needs, cost VIT+ 6.2 mV. The fail-safe shift itself spreads only +-10 %.
- Fix: the hysteresis is a switched part of the shift. The offset pair's tail is xmta, 10 fingers (1.25 x iref), and xmtb, 2 fingers (0.25 x iref), which a steering pair puts into SA while CO is high and into VCC while CO is low; only SW moves, a node of 11 fF. CO high means A - B is past VIT+, so the threshold is then VIT-, the one with more offset current. The step across the quarter pair went from 19.8 to 21.6 um, so that the mean tail of 11 fingers keeps the centre. A sixth more current gives about 13 % more shift, not 18 %, because the quarter pair runs in moderate inversion: the switched width is 1.31 mV (ss, 125 C) to 1.63 mV (ff, -40 C) at the preamplifier input, within 1 uV of the schematic (preamp_shift, five corners, three temperatures, three common modes), and the centre -9.90 to -12.11 mV.
- Comparator: the cross-coupled loads from 21/1.5 to 15/1.5 um beside the 12/1.5 um diodes, ratio 1.75 to 1.25. Its own width is 12.7 mV (sf, -40 C) to 23.2 mV (fs, 125 C) at its input (comp_block), about 9 to 20 mV at the bus. A ratio of 1.25 was the first tried; it gave 23.8 to 34.5 mV at the bus on the schematic, inside 22 to 40 mV, and kept cm_step free of RO edges at ss, tt and ff.
- Channel trip points (trip, five corners, -40, 27 and 125 C, -7, 0 and +12 V): hysteresis 23.3 mV (ss, -40 C, +12 V) to 33.7 mV (sf, 125 C, 0 V), 1.45 to 1 against 2.4 to 1; VIT+ -87.5 mV at its worst (ss, -40 C, +12 V) against -78.3 mV before; VIT- -136.8 mV at its worst (ff, 125 C, -7 V) against -146.1 mV, so a fall at +-200 mV has about 63 mV of overdrive there. The centre now sits at -99 mV at ss, -40 C and -121 mV at ff, 125 C: the shift's own +-10 %.
- With mismatch (trip, 30 samples, ss at +12 V, tt at 0 V and ff at -7 V): hysteresis mean less three sigma 19.20 mV at ss (worst sample 21.28 mV), 25.31 mV at tt and 28.53 mV at ff, against the 18 mV aim; VIT+ and VIT- at their mean plus and less three sigma -64.83 and -133.71 mV at ss, -76.55 and -146.64 mV at tt, -81.06 and -164.49 mV at ff, inside -185 to -45 mV. The other common modes were not run with samples. The switched part's sigma is a current ratio's (xmtb against xmta), so the width's sample sigma is about 1.7 mV at the bus at both corners.
- Distortion at +-200 mV with mismatch (switching_short, 30 samples, 125 C, -7 V): mean plus three sigma 21.21 ns at sf (mean 15.46 ns, sigma 1.92 ns) and 19.83 ns at ff, against 21.49 and 19.54 ns before. VIT- nearer the centre took 0.8 ns off the mean at sf, but the spread is the centre's sigma, about 7.5 mV at the bus, which the move does not touch. Still over 20 ns; on signoff/pending.
- Not taken: switching the step at the offset string's taps. Their Thevenin resistance of about 132 kohm against the quarter pair's 0.3 pF of gate is about 40 ns, and a switch's charge there is about 7 mV at the bus.
- Standby: the bias block holds PBIAS at VCC, so NT, S, SR, SA and SW had no DC path and a standby run took about 30 Newton iterations a point. xmnt holds NT at GND, and four 1/0.5 um PMOS on SB's inverse hold S, SR, SA and SW at VCC. Pulling them to GND instead would let the pairs conduct: in standby the bus at +12 V puts XP and XN at 1.2 V. The switches carry no current while the channel runs, so the shift does not move. The standby bench (every block extracted, rusage on a copy of its run) took 5778 Newton iterations for 553 time points at fs, 125 C, 10.4 a point against about 30 before, and 3448 for 416 at sf, 125 C; icc_standby is 0.968 uA at sf, 125 C against 0.966 uA before, the rest of its rows met there.
- The common-mode step (cm_step, 19 ns, +-200 mV held) keeps RO free of edges at all five corners, and in every one of the 10 samples at ss and ff. GP - GN still goes the wrong way at ss: 30.2 mV nominal and 20.2 to 38.3 mV over the samples (40.9 mV worst before); ff keeps 13.8 mV nominal and -1.3 to 24.9 mV over the samples. In the ss record the main pair's current falls while S slews (OP - ON is already +4.7 mV at 710 ns with S at 1.25 V), and then S reaches 0.25 V as XP falls to 1.03 V and the main pair's tail collapses (GP - GN's peak, 722 ns), while the quarter pair's tail, on fixed gates at about VCC / 2, keeps its current. Attempts on a copy of the extracted netlist at ss, -40 C, nominal (scratch runs, not in the drawing):
  - Attempt 1: the quarter pair's tail gate (xmta, xmtb) on its own node NTA, joined to NT by a resistor, with a capacitor from S, so the quarter pair's tail falls while S falls. 100 kohm and 10 fF gave a peak of 15.5 mV, 300 kohm and 10 fF 4.1 mV, 500 kohm and 8 fF 1.1 mV; more coupling or a longer time constant pays it back at the rising step, where NTA stays high after S stops (12.7 mV at 500 kohm and 10 fF, 33.2 mV at 1 Mohm and 3 fF).
  - Attempt 2: a cascode from SA to the quarter pair's tail with its gates on XP and XN (25/1 um each, in the substrate or in its own well), so the quarter tail collapses with the main one: RO went high (95 and 109 mV), because the cascode's gate-drain capacitance took XP's 2.8 V fall into SA and raised the quarter pair's current.
  - Attempt 3: as attempt 1 with the capacitor from the well node SR, which the well follower drives: 500 kohm and 8 fF gave -0.4 mV (margin +0.4 mV), the first nominal pass; with two 0.42/20 um NMOS held on by VCC as the resistor (one device is too little), 12 fF gave a peak of 2.1 mV on the fall and 1.3 mV on the rise. At ff it gives 46.4 mV against 13.8 mV nominal, but the worst ss samples of cm_step_margin (4 and 3) only come from -38.3 and -36.5 mV to -17.5 and -15.3 mV, and the drawing needs the tail mirror's gate bar cut round the a columns. Not drawn; cm_step_margin stays on signoff/pending.
- The clean-clone `.ci/run` at commit 2a9cf90 failed wake_no_false_start at -40 C for tt, ff, sf and fs, both common modes (2 edges): RO into 1 kohm to VCC went low at 4.67 us, when OE rose, and back high at 4.80 us (tt, -40 C, -7 V). In standby the comparator's tail is off and its latch nodes sit at d1 = 4.16 V and d2 = 4.07 V on leakage, which leans towards CO low; with the cross-coupled ratio now 1.25 the latch resolved low at 4.24 us once NBIAS was up, while the preamplifier had not settled (its tail nodes start above VCC, XP's rise on waking couples through the pairs' gates into the released wells, and SA comes down on the offset pair's tail in about 0.5 us). Fix: an inverter on SB and a 1/0.5 um PMOS from VCC onto d2 in the comparator hold d2 at VCC in standby, so the latch wakes in the CO-high state, with a dummy PMOS on d1 for the same drain load. `signoff sim signoff/needlerx.toml wake --corner tt,ff,sf,fs --at temp=-40 --samples 0` after it: 0 edge errors at all eight points, enable from standby 0.54 to 0.72 us.

## Layout

- The preamplifier's mirror dummies had their gates on NT and source and drain on GND, and lvs counted them as an extra device, because netgen drops a dummy only when every terminal is on one net. The dummy gates now have their own pads on GND.
- With 50 um fingers, n-diffusion in the preamplifier's isolated p-well lay more than 15 um from a p-tap (Magic LU.2.1). Each pair is now two rows of 25 um fingers with a p-tap strip between them.
- The XN label on metal 1 landed on a source strip of the main pair, and lvs saw XN shorted to S. The label sits on the metal 2 gate bus.
- A shorted load dummy resistor left floating made a singular node, and ngspice fell back to a transient operating point. The dummy strips are tied to VCC.
- The tail mirror drawn as equal 0.5 um fingers carried 3.8 % more current than the single-device schematic, which raised the gain to 4.70 and the output drop to 0.367 V. Writing the devices with `nf=` gave half the current in ngspice. The schematic now repeats the drawn finger with `m=` (and `mult=`, so the kit's one mismatch draw is scaled to the whole area), and the loads are 2 x 34.8 um strips, which gives a gain of 4.50 and 0.351 V below VCC at tt.
- Folding rd1 and rd3 into eight strips adds seven pairs of heads to each, 2.6 % more resistance. The strips are 31.9 um long, so each leg keeps 261.6 kohm and the divider keeps its ratio.
- The comparator's PMOS quad had only one n-tap strip, above its top row, so p-diffusion lay more than 15 um from an n-tap (LU.3). A vertical n-tap strip now runs on each side of the quad, joined to the top strip.
- Those vertical strips first stopped short of the top strip, and their nsdm shapes were closer than 0.38 um to its own (nsdm.1). Tap and implant now run through to the strip.
- An unused port (NBIAS in the preamplifier, PBIAS in the comparator) must still be a labelled metal shape, or lvs reports that the port has no label on a drawn shape. Each is an isolated metal 1 stub.
- The preamplifier's tail mirror at 68 fingers would be one row 169 um long. It is two rows of 17 units each (t t r t a t t t a t t t a t r t t), the second a mirror of the first, so both rows share the centroid.
- Moving the preamplifier's pairs down to 0.44 um above the mirror ring's hvi broke hvi.2a (0.7 um). YB is 8.2 um, which leaves 0.74 um.
- With the loads in 2.85 um strips the offset divider moved 8.6 um to the right, past the end of the quarter pair's TN gate bus, and lvs found TN open. The metal down from rd2 now runs along the bus to wherever rd2 lies.
- With the comparator's PMOS loads at L = 1.5 um (two fingers of 6 and 10.5 um each, the same quad), the cell is 1996 um2 with 183.4 fF of wiring against 1829 um2 and 160 fF; d1 and d2 carry 28.71 and 28.62 fF, and the hysteresis at its input is 38.1 (sf, -40 C) to 76.3 mV (ff, 125 C) (`signoff run signoff/comp.toml`, extracted, SIGNOFF PASS). drc and lvs passed at the first run. The delay is 8.5 to 12.2 ns (sf, -40 C), over its 10 ns line; the schematic gives 11.1 ns there.
- The preamplifier redrawn for the well follower (the main pair's p-well on SR, xmw1 and xmw2 beside the rows, xmtw as eight more units of the tail mirror, 25 a row): the lower row with its XP wiring, buses and xmw1 is drawn once and turned half a turn about the pair's centre, so the upper row reads b b a a a a b b and its copy is XN's wiring and xmw2. In the first drawing each row's buses ran ON, OP, S and the ON and OP risers stood side by side in the gap, which coupled OP to ON by 11.2 fF (5.6 fF before). The buses now run ON, S, OP and the S riser stands between ON and OP: 2.2 fF.
- ON then carried 1.4 fF more than OP, because its bus runs on across the quarter pair to the outer a strip, 8.8 um past OP's last b strip. OP's bus is drawn as long, with a dead end: 53.7 fF against 54.1 fF.
- Redrawn preamplifier, `signoff run signoff/preamp.toml` (extracted, SIGNOFF PASS): 9767 um2, 1441 fF of wiring. The p-well's junction, now 378 fF to VCC over the larger well, lands on SR (0.8 fF left from S to VCC). XP and XN carry 58.2 fF each, within 0.02 fF: 18.6 fF to S, 16.4 fF to SR, 16.9 fF to ON and OP, 0.7 fF to GND. failsafe_shift -9.87 mV (ss, -40 C, cm 1) to -11.88 mV (ff, 125 C, cm 0), within 1 uV of the schematic's at every point (a DC sweep), so the move from -10.02 mV comes from the main pair's body on SR, not from the drawing.
- The preamplifier redrawn for the switched width (`signoff run signoff/preamp.toml`, SIGNOFF PASS): the tail mirror's middle a column is split, its lower row xmtb (SW) and its upper row xmta, so no unit moves and both rows keep their centroid. The steering pair, the CO and SB inverters and the standby switches are eleven 1/0.5 um devices in a strip under the mirror; SW, SA, S, SR and NT leave the mirror between its drain columns over a gate's centre, cross its GND metal by a via1 pair and run on ten metal 2 tracks; SB comes down the right edge from the divider's switch and VCC from the top rail. drc and lvs passed at the first run. 11502 um2 against 9767, 1518 fF of wiring; XP and XN still carry 58.18 and 58.19 fF; SA carries 156 fF and SW 11 fF. The planted fault tests/faults/steering_gate_vcc.patch (xmsa's gate on VCC, drawn and netlisted) leaves no switched width and is caught by switched_width; offset_divider_length.patch follows rd2's new 21.6 um.
- The comparator's cross-coupled loads are drawn as two fingers of 7.5 um each in the same quad.

## Crossings

The crossings run is `make crossings`, outside CI: `signoff sim benches/crossings.toml` with every block bench, the bias loop, trip, iin, switching, startup and bias_startup, without mismatch, at four corners between the locked ones. Rows that sweep temperature and common mode did so at each of them. The preamplifier and comparator were extracted; the attenuator, bias and buffer were schematics.

| Corner | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 4.5 V | -40 C | high |
| ff_hot_4v5 | ff | 4.5 V | 125 C | low |
| ff_res_high | ff | 4.5 V | 125 C | high |
| ss_res_low | ss | 4.5 V | -40 C | low |

The run was made again on the channel with the gain stage and the compensated divider (commit 91b7c3c, the preamplifier and comparator extracted, the attenuator, bias, gain stage and buffer as schematics). Every channel row held at every crossing corner:

| Row | Worst figure | Where |
|---|---|---|
| vit_rising | -72.8 mV | ff_res_high, 125 C, +12 V |
| vit_falling | -127.3 mV | ss_res_low, 125 C, -7 V |
| hysteresis | 19.1 mV | ss_cold, -40 C, +12 V |
| iin_12v | 0.617 mA | ss_res_low, -40 C |
| iin_m7v | -0.643 mA | ss_res_low, -40 C |
| tplh, tphl | 19.5 ns, 20.4 ns | ff_res_high, -40 C, +12 V |
| skew | 1.13 ns | ss_res_low, 125 C, +12 V |
| pwd_200mv | 16.7 ns | ff_res_high, 125 C, -7 V |
| icc | 0.806 mA | ff_hot_4v5, 2.5 V |
| startup, bias_startup | -4.72 us, -0.43 us | ss_cold, ss_res_low |
| bias_reference | 5.80 uA | ff_res_high, -40 C |
| trip_edges | 2 | every case |
| bias_loop_gain | 0.648 | ff_hot_4v5, 125 C |

The blocks kept working at every crossing corner. The preamplifier's shift stays between -10.6 and -9.85 mV at its input, with gain 4.20 (ff_res_high) to 5.46 (ss_res_low) and delay 5.7 to 7.3 ns. The comparator's width at its input stays between 32.6 and 62.0 mV over its three common modes, with delay 7.2 to 8.4 ns. The compensated divider's 10 to 90 % step is under 0.04 ns in the attenuator bench. VIT+ at ff_res_high sits 4 mV nearer -30 mV than at the locked corners, because high resistors with fast transistors lower both gains ahead of the comparator.

The architecture's budget lines that the earlier cut missed there (divider node, preamplifier delay, comparator delay) are now met. The hysteresis at the bus is 52.2 mV at its widest, over the 40 mV line, as at the locked corners (51.8 mV); that line is no row of the specification, which asks for 15 mV at least.

## Extracted blocks against their budget lines

These figures come from the extracted blocks at the five corners, with the gain stage (commit 91b7c3c; preamp_block with `signoff sim`, comp_block from `signoff run signoff/comp.toml`). None of them is a row of the specification, and every channel row holds on the same netlists.

- The preamplifier delay is 6.2 to 6.7 ns against its 10 ns line, with gain 4.31 (sf) to 5.34 (ss) and its outputs 0.37 to 0.64 V below VCC. Before the gain stage it was 10.2 ns at ss.
- The comparator delay is 7.1 to 9.6 ns against its 10 ns line (worst sf, -40 C). Before the gain stage it was 14 to 19 ns.
- The comparator's width at its input is 30.1 mV at its narrowest (sf, -40 C, inputs 0.25 V below VCC), inside the block row's 24 to 100 mV.
- XP carries 11.5 fF more wiring than XN (57.5 against 46.0 fF), about 0.5 % of the input capacitance, because XN crosses the middle tap strip on metal 2 while XP stays on metal 1. The preamplifier redrawn with its well follower gives them 58.18 and 58.19 fF.
- With the loads at 12/1.5 and 21/1.5 um (`signoff run signoff/comp.toml` after the change) the comparator's delay is 8.5 to 12.2 ns (sf, -40 C), over its 10 ns line, and 11.1 ns there on the schematic; its width at its input is 38.1 mV at its narrowest (sf, -40 C). The channel's rows take it: tPLH and tPHL at +-1.5 V reach 19.6 and 20.4 ns against 50 ns. Not fixed.

## Enable and standby

Figures here come from `signoff sim` runs with the preamplifier and comparator extracted unless they say schematic.

- The first wake timer latched at VCC = 1.3 V at ff, 125 C. Below about 1.7 V the pull-ups of BGN (bias running) and D (supply up) are weaker than the leakage of their pull-down copies, so both read good, the timer ran and its keeper held READY. RO was then enabled from a channel that was not yet working and fell for 190 ns at VCC = 1.9 V (schematic). A guard of one PMOS diode into 520 kohm now keeps GOOD low until VCC passes about twice |Vtp|, and the bias copy on BGN is two devices in series, which cuts its leakage at low supply. With two diodes in the guard, GOOD never rose at ss (Q settles two Vsg below VCC, under half of 4.5 V), so the guard has one.
- At sf, 125 C GOOD still pulsed for 0.25 us at VCC = 1.65 V with a 100 um pull-up on BGN, without latching. The pull-up is 60 um long and the copy a whole reference device, and GOOD first rises at 3.25 to 3.8 V over every corner and temperature.
- A weak pull-up on D, added to hold it high before the bias runs, drew 0.8 uA in standby against D's clamp to GND. With the supply guard in place it is not needed, so D has no pull-up and is held at GND in standby.
- The standby filter's reset was first gated by X, the input stage's own node. In standby X moves slowly through the weak path, and the reset's Miller charge from F pulled it back, so F sagged to 2.9 V, SB fell part way and VIL came out at 0.73 V (sf, 125 C). The reset is now driven from DIS through an inverter, and VIL is 1.20 to 1.47 V.
- With the run path's NMOS at L = 1.6 um VIH reached 2.02 V at ff. At L = 1.3 um it is 1.64 to 1.88 V.
- The standby bench first put the pins at -7 V and +12 V from the start, and the operating point failed with VCC at 0 V on every receiver. The bus sources now move once the supply is up.
- The kit's p-well to deep n-well diode placed at VM (and its substrate to deep n-well diode for the n-well) made the unpowered runs stop on a timestep too small. 100 ohm of well resistance in series let one receiver at +12 V run (0.633 mA at tt, 27 C, against 0.630 mA without the diodes), but four receivers with a pin at +12 V still ran for more than five minutes without an answer, at every temperature. The unpowered rows run with VM clamped by the followers' own drain junctions, which the models hold and which forward-bias with the wells. This stays on signoff/pending.
- The enable bench at a 0.2 ns time step took 50 s of CPU a run. A 1 ns step gives the same delays within 0.01 ns in 9 s.
- Drawing the comparator's standby switch first gave KLayout's nsdm.1 (N+ implant spacing 0.35 um against 0.38 um); the switch moved to 0.7 um from the mirror's diffusion. Its single-contact li1 strip sat exactly on the minimum area and is lengthened by 0.12 um.
- The preamplifier's offset-divider switch adds about 2 kohm to 528 kohm. The fail-safe shift at its input moved from -10.11 to -10.02 mV at its worst point (ss, -40 C, VCC - 0.6 V), inside -13.5 to -9.5 mV.
- CI took 2679 s in a clean clone with the enable block (commit 411c4cf) against 1597 s before it and a 30-minute aim. Device evaluation is the whole cause: a trip run at tt took 5.3 s of CPU before, 7.2 s with only the standby switches and 11.1 s with the enable block, with the same time points and Newton iterations (ngspice rusage). Three attempts: the trip ramp spans -210 to -20 mV in place of -270 to +30 mV at the same rate (trip points unchanged to 0.01 mV at tt, ss and ff; trip 5918 to 4427 core-seconds); the enable block lost its pull-up on D and its two OE buffers (60 to 52 MOSFETs); the power-up row runs at -7 V only. CI then took 2649 s (commit 0103ddb), still over the aim, and the item stays on signoff/pending. Device bypass (`.option bypass=1`) saved 8 % on one trip run and was not taken.

## Drawing the rest

The attenuator, gain stage, bias, buffer and enable block are drawn by layout/atten.py, gain.py, bias.py, obuf.py and enable.py on layout/draw.py's primitives (the comparator's row, rail and tap-strip class moved there, with a via2 and a cap_mim_m3_1 primitive). Each has its configuration with one row (signoff/atten.toml, gain.toml, bias.toml, obuf.toml, enable.toml), and the channel simulates all seven blocks extracted. Figures here are from `signoff run` of each block's configuration and from `signoff sim signoff/needlerx.toml BENCH --corner tt` runs with the block drawn against its schematic, unless they say otherwise.

- Magic writes one line a finger, so the preamplifier's tail alone was a hundred BSIM4 instances in every channel run, and the drawn attenuator's follower adds 164 more. layout/fold.py folds identical parallel fingers (same nets, model, w, l and junctions) into one instance with m = N and mult = N, which the kit's models read in the mismatch term only, and every configuration simulates that netlist through its `extracted` key (lvs still matches it against the schematic). A trip run at tt took 29 s before and 16 s after with the preamplifier and comparator drawn, with the same trip points within 0.11 mV; with all seven drawn it takes 22.5 s for the nine points.
- `make layout` extracts each drawn block through layout/extract.toml, a configuration that lists the layouts alone: `signoff extract` on a configuration whose `extracted` file is not yet there refuses to run. A layout that lvs refuses leaves no folded netlist, so no run simulates a stale one.

Attenuator:
- First lvs merged gp and GND: a GND strap on metal 2 under the switches' ring crossed gp's riser beneath xmp2. The ring's GND now runs on xmsv's source rail to xmp2's guard ring.
- First drc: xmsl's drain via pad sat 0.13 um from its n-tap ring (m1.2), and a via1 at the VM star merged with a rail via 0.025 um away (via.1a_b). The pad moved and the extra via went.
- lvs merged a4 and b4 when both MIM-tap straps were given one channel level; they are on levels 0 and 1.
- The MIM-tap channel was first tied to the MIM column's top, so the planted fault's shorter column drew it through the follower. The channel is now tied to the tracks.
- XP at first had 8 fF more coupling to VM than XN, since XP's track lay next to VM's. VM's track now lies between them: 13.6 against 11.2 fF.
- The drawn cell gave 2 RO edges at ss on cm_step (margin -55.6 mV), and so did the schematic without its wire estimates: the estimates had held vr, gn and gp to GND, where the extraction couples gn and gp to VM (26 and 51 fF) and holds less on vr. Two NMOS gate capacitors, xmcn and xmcp (4 x 10/4 um, about 0.47 pF each), hold gn and gp to GND; cm_step gives 0 edges at every corner again and the worst ss sample of cm_step_margin moved from -70.4 to -37.1 mV.
- Neither the kit's res_high_po model nor Magic's extraction holds a strip's body edges (about 4.7 fF an end), and Magic adds 84 aF/um2 of met4-to-met3 overlap over every capm, which the capm plate should shield. The extracted fast gain was 0.975 (ff) to 1.042 (ss) with the MIMs at the charge rule; with both corrected by hand it was 0.896 at ff. MIMs 4 % larger gave 0.952 to 1.033 corrected but 1.115 extracted at ss, over the row; they are drawn 2 % larger (31.5, 25.2 and 20.8 um), 1.004 to 1.078 extracted (atten_block at the five corners). Both extraction gaps are on signoff/pending as tool items.
- Schematic (now without wire estimates) against extracted at tt: hf_to_dc_gain 1.077 against 1.005 before the MIMs grew; quiescent current 49.53 uA both; mim_stress 3.608 against 3.587 to 3.596 V; trip points within 0.003 mV; switching_short distortion 12.18 against 13.19 ns.
- The straps from each leg's R2 to the VM star print 4.6511 ohm each (kit sheet and contact resistances from its Magic technology file); tests/test_atten_straps.py holds the two legs within 0.1 ohm.

Gain stage and bias:
- The bias's resistor drawn as four 1.41 um strips of the old length, with the mirror in 5 and 4.65 um fingers, ran the reference 5 % high at tt (11.65 against 11.09 uA): the generic res_high_po and the strips' extra heads account for about half, the fingered mp1 and mp2 for the rest; the strips are now 17.97 um each (11.08 uA at tt).
- With mp1 now two 5/2 fingers, the same shape as the preamplifier's tail copy, the channel's hysteresis at the bus widened by 1.6 mV at tt, 27 C and by 2.0 mV at ss, -40 C, +12 V (23.3 to 25.3 mV); VIT+ moved 0.9 mV towards -30 mV at ss, 125 C, +12 V (-79.2 to -78.3 mV).
- Schematic against extracted: gain stage equal to 4 digits at every corner; bias within 0.001 uA of iref; channel trip at tt within 0.01 mV; the extracted gain stage adds 0.47 ns to tPHL at +-200 mV (switching_short pwd 12.17 against 11.84 ns).
- bias_block read the start-up current from a device probe, which an extracted netlist has no name for; it now prints ST's voltage. bias_loop found mn2 by the name xmn2; it now finds it by its nets.

Buffer and enable block:
- The buffer's first drawing failed met1 spacing (46 KLayout, 224 Magic): via1 pads stacked on a 0.23 um strip are 0.26 wide, leaving 0.015 um notches between pads. A met1 bar as wide as the pads under each via stack, and the RO plate 0.13 um past its outer straps, cleared it.
- The enable block's first drawing failed ct.4, li.3, li.6 and li.c2 at the ends of its tap strips: mcons placed evenly along a strip fell off the li1, which covers only the licons. The mcons now sit on licon positions.
- Extracted, the enable block first carried 26.5 fF on X and 42.6 fF on DIS against the 3 and 5 fF estimates, with 8.3 fF from RE_N to X, and tPHZ went from 2.3 to 5.0 ns (tt, 27 C). Causes: the input pull-up chain's X end sat 60 um from the trunks, DIS took a 100 um run across the resistor array, and X's track lay beside RE_N's, which rises as X falls. Fix: the chains end at the trunk side, the filter's strips are turned so the slow node F takes the long run, and static tracks lie between X and RE_N. Now X is 17.0 fF, DIS 31.8 fF and tPHZ 4.2 ns, against 50 ns.
- Schematic against extracted: the buffer is 0.11 to 0.16 ns slower drawn (2.34 against 2.22 ns at tt, 27 C). The enable block's VIH is 4 to 9 mV higher and its VIL 50 to 65 mV lower. The enable and disable times are about 1.7 x the schematic's, the standby filter 8 to 14 % longer, and enable from standby 0.73 against 0.62 us (tt, 27 C); all far inside their limits.

Extracted against schematic, whole channel (full run at f7d4b4d against `signoff sim signoff/needlerx.toml ... --schematic --samples 0` at the same commit; the schematics now hold no wiring of their own, so the difference is every block's drawn wiring):
- tPHL at +-200 mV is 31.6 ns extracted against 25.5 ns on the schematic (sf, 125 C), and the distortion 15.8 against 11.7 ns: the slow fall runs through every linear stage's load, and each stage's drawn wiring (OP and ON, GP and GN, d1 and d2, and XP and XN from the divider) adds to it. The row is a stretch row at 50 ns; the distortion keeps 4.2 ns to its 20 ns line.
- The standby filter's time is 279.5 ns extracted against 248.8 ns (ss, 125 C), 20.5 ns under its 300 ns line: the filter's slow node F took the long run across the resistor array, so its extra wiring adds to the 0.5 pF MIM, and DIS drives the 465 kohm string through its own 31.8 fF. Enable from standby follows the wake timer's node T and the supply guard, 1.13 against 0.92 us, 0.87 us under 2 us.
- RE_N's VIL is 58 mV lower extracted (1.152 V at ss, 125 C against 1.210 V at sf, 125 C): X carries 17 fF of wiring, 8 fF of it from RE_N, which adds to the weak path's hysteresis in standby. It keeps 352 mV over 0.8 V.
- The divider's fast gain on the schematic, with no wiring at the taps, is 1.091 to 1.167 of k and misses the row's 1.1; extracted, the taps' wiring and the wells' junctions bring it to 1.004 to 1.078. The MIM sizes are set for the drawn cell, whose node capacitance the schematic cannot carry (lvs refuses ideal capacitors).
- CI took 2230 s in a clean clone at commit 5457aa1 and 2457 s at 3ebe59e, both with all seven blocks drawn alike (2733 s at 068bca3 with two drawn), over the 30-minute aim. In the full run at f7d4b4d the channel's standby bench took 491 s in one run (fs, 125 C) against 165 s before the blocks were drawn; a rerun with rusage, the attenuator as its schematic, took 41393 Newton iterations for 1377 accepted time points, about 30 a point, so the cost is convergence in standby rather than device count. Not fixed; on signoff/pending with ci_time.

## Time steps and tolerances

ngspice's largest step defaults to the lesser of TSTEP and the span over 50, so TSTEP set most benches' work. Each bench now steps as its signal needs, and the configuration's reltol of 1e-4 stays only where a figure needs it: trip, link, iin, standby, mim_stress and bias_kick set `.options reltol=1e-3` in their decks, which follows signoff's options line in the run's deck and so overrides it. The same runs, corners, temperatures, common modes and samples stay. Every figure below is from `signoff sim signoff/needlerx.toml BENCH --corner tt` (enable_block and obuf_block from signoff/enable.toml and obuf.toml), all seven blocks extracted, before and after the change; a figure had to agree within 0.5 mV, 0.2 ns or exactly for a count. Run times are a run folder's log time less its deck's, on a machine shared with other jobs, so they carry their load; the points are the rows of the run's record.

| Bench | Point | Step, reltol before | After | Figures before | Figures after | Run time, points before | After |
|---|---|---|---|---|---|---|---|
| trip | 0 V, 27 C | 20 ns, 1e-4 | 100 ns, 1e-3 | VIT+ -86.464, VIT- -131.391, hysteresis 44.927 mV, 2 edges | -86.558, -131.32, 44.761 mV, 2 edges | 17.9 s, 10833 | 3.9 s, 2159 |
| switching | 0 V, 27 C | 0.2 ns, 1e-4 | 2 ns, 1e-4 | tPLH 15.84, tPHL 16.68, skew 0.877 ns, 1.0857 mA | 15.84, 16.68, 0.882 ns, 1.0857 mA | 57.2 s, 33544 | 19.5 s, 7942 |
| switching | 20 Mbps | 0.2 ns | 2 ns | 15.83, 16.73, 0.906 ns | 15.83, 16.72, 0.904 ns | 42.3 s | 14.9 s |
| switching | +-200 mV | 0.2 ns | 2 ns | tPLH 15.67, tPHL 28.66, distortion 13.03 ns | 15.65, 28.59, 12.98 ns | 56.0 s | 18.3 s |
| switching_short | 125 C, -7 V, 2 samples | 0.2 ns, 1e-4 | 2 ns, 1e-4 | distortion mean + 3 sigma 16.34 ns, tPHL 29.74 to 29.99 ns | 16.26, 29.68 to 29.92 ns | 15.2 s, 8225 | 5.8 to 11.7 s, 2139 |
| link | 0 V, 27 C | 0.5 ns, 1e-4 | 2 ns, 1e-3 | 0 bit errors of 149 | 0 of 149; RO's 65 edges within 0.81 ns | 172.6 s, 73672 | 53.1 s, 21303 |
| cm_step | -200, +200 mV | 0.2 ns, 1e-4 | 0.5 ns, 1e-4 | 0, 0 edges; margin -12.37, 210.1 mV | 0, 0; -12.14, 210.4 mV | 22.3, 9.7 s, 6020 | 4.8, 9.8 s, 2451 |
| enable | 27 C | 1 ns, 1e-4 | 5 ns, 1e-4 | tPHZ 4.180, tPLZ 4.370, tPZH 6.477, tPZL 7.073, filter 206.09 ns, short pulse 0 | 4.180, 4.371, 6.480, 7.076, 206.09 ns, 0 | 48.5 s, 5930 | 13.7 s, 1657 |
| wake | -7 V, 27 C | 2 ns, 1e-4 | 3 ns, 1e-4 | 0.77188 us, 0 edge errors | 0.77180 us, 0 | 35.6 s, 3799 | 37.9 s, 2670 |
| powerup | -7 V, 27 C | 5 ns, 1e-4 | 20 ns, 1e-4 | 0 edge errors | 0; RO's edges within 0.57 ns | 55.0 s, 2946 | 24.1 s, 900 |
| iin | 27 C | 50 ns, 1e-4 | 400 ns, 1e-3 | 0.49193, -0.54894 mA | 0.49193, -0.54894 mA | 18.2 s, 765 | 9.2 s, 113 |
| standby | 27 C | 100 ns, 1e-4 | 100 ns, 1e-3 | 0.11392 uA, 0.00020 uA, 0.66549, -0.38821, 0.62978, -0.35050 mA | 0.11389, 0.00020, 0.66533, -0.38812, 0.62962, -0.35040 | 59.8 s, 326 | 20.8 s, 112 |
| startup | 27 C | 10 ns, 1e-4 | 20 ns, 1e-4 | -1.4142 us | -1.4143 us | 6.4 s, 3117 | 5.4 s, 1643 |
| ren_thresholds | 27 C | 10 ns, 1e-4 | 20 ns, 1e-4 | VIH 1.7662, VIL 1.3066 V | 1.7662, 1.3066 V | 9.7 s, 3055 | 8.9 s, 1825 |
| bias_kick | 27 C | 10 ns, 1e-4 | 200 ns, 1e-3 | 10.135 uA | 10.135 uA | 5.6 s, 6075 | 1.2 s, 334 |
| mim_stress | 27 C | 10 ns, 1e-4 | 10 ns, 1e-3 | 3.5925 V | 3.5926 V | 3.2 s, 657 | 1.7 s, 355 |
| enable_block | 27 C | 10 ns | 20 ns | VIH 1.7662, VIL 1.3066 V | 1.7662, 1.3066 V | 1.6 s, 2865 | 1.2 s, 1602 |
| obuf_block | 27 C | 0.05 ns | 0.2 ns | tpd 2.337, tr 2.850 ns | 2.335, 2.853 ns | 3.0 s, 20623 | 1.0 s, 5476 |

Where a coarser step or reltol moved a figure past those bounds, the finer one stays:
- trip at 200 ns moved VIT- by 0.32 mV (4.2 s a run); 100 ns keeps every trip point within 0.003 mV at reltol 1e-4, and reltol 1e-3 then moves them by at most 0.17 mV (hysteresis).
- trip at 100 ns and 1e-3 against 20 ns and 1e-4 at ss and ff, -40 and 125 C, -7 and +12 V (`signoff sim signoff/needlerx.toml trip --corner ss` and `ff`, `--at temp=-40,125 --at vcm=-7,12`): every trip point within 0.33 mV (hysteresis at ff, -40 C, +12 V, 32.23 to 31.89 mV), 2 edges each; the worst hysteresis at ss, 25.34 to 25.14 mV.
- switching, switching_short and cm_step keep reltol 1e-4: at 1e-3 the switching run's skew moved from 0.88 to 1.41 ns, switching_short's tPHL by 1.3 ns, and cm_step's margin by 0.7 mV from the fine run. cm_step at 1 ns moved its margin at +200 mV by 0.9 mV.
- enable keeps reltol 1e-4 (tPZH moved 0.17 ns at 1e-3), and so do wake (4.4 ns), startup (4 ns), ren_thresholds (VIH 1.9 mV), bias_startup (0.34 ns) and powerup, whose count held at 1e-3 but whose RO rise moved 17 ns on the ramp.
- wake at 5 ns moved its enable time 0.20 ns and at 10 ns 0.55 ns; startup at 50 ns 0.4 ns; bias_startup at 20 ns 1 ns, so it keeps 10 ns; ren_thresholds at 50 ns moved VIL by 9.6 mV.
- atten_block was left at 2 ns and reltol 1e-4: at 1e-3 its time did not fall.
- The link record spends about three quarters of its points in the idle bus after the driver lets go (a step near 0.06 ns from 15.4 us to the end), so its step alone saved little (172.6 to 158.7 s at 2 ns); reltol 1e-3 took it to 53.1 s.

The standby run at fs, 125 C is the slowest single run. Run in ngspice alone with rusage (the run folder's deck, without signoff's `.spiceinit`), it took 41126 Newton iterations over 1818 time points, 448 of them rejected, about 30 iterations an accepted point, and 768 s of analysis; with reltol 1e-3, 11214 iterations over 497 points (110 rejected), 298 s, with every current within 0.04 %. Through signoff, 1441 s before and 272 s after, on a machine under different loads. The iterations a point hardly moved, and come from two places:
- Nodes with no DC path in standby (an operating point of one receiver in standby at fs, 125 C, the bus at 0 V and RE_N at VCC, against the same point with 1e-11 S from every node to GND): the enable block's pull-up chain pu1 to pu4 and the weak path's iw1 and iw2 (RE_N at VCC leaves both ends of each chain at VCC), ir1, pg1, pg2, po1 and k1 (between two off devices), q0; the preamplifier's S, SR and SA, at 4.95 to 4.98 V through the off pairs' leakage; the bias's start-up chain SU0 to SU3 at 1.4 V; the buffer's no. None drives a gate. The attenuator's vr is not among them: it sits at GND with gn through xmn2 (0.6 uV, unchanged by the shunts). The eight standby receivers alone took 2949 iterations over 412 points; 1e-11 S from pu1 to pu4 and ir1 to GND took that to 1885 over 374, the same as from every node; on the preamplifier's S, SR and SA, or on the bias's chain, it changed nothing.
- The four unpowered receivers, a pin at +12 V or -7 V with VCC at 0 V, where the followers' drain junctions clamp VM: 15 to 19 iterations a point alone (3499 over 229 for the four, 5255 over 282 for one at +12 V), and more, not fewer, with shunts on every node.

## CPU for two cores

The clean-clone `.ci/run` at b3a62ac took 14,052 core-seconds and the one at 82bd4f0 14,133, against 8,000. Run folders on this machine put most of it in five benches, and the cuts below keep every run, corner, temperature, common mode and sample. Each change was run at tt with `signoff sim signoff/needlerx.toml BENCH --corner tt` (comp_block from signoff/comp.toml, preamp_shift from signoff/preamp.toml), all seven blocks extracted, at 82bd4f0 and after; points are the records' rows summed over the tt runs.

| Bench | Change | Figures at tt, before | After | Points before | After |
|---|---|---|---|---|---|
| trip | largest step 100 to 200 ns | 0 V, 27 C: VIT+ -94.934, VIT- -125.30, hysteresis 30.369 mV; worst change over the nine points 0.33 mV (hysteresis, 27 C, -7 V) | -94.934, -125.25, 30.319 mV | 19,571 | 10,109 |
| switching | record from the operating point, data from 0.3 us in place of a 2 us supply ramp and data from 3 us; trtol 20 | 27 C, 0 V: tPLH 14.66, tPHL 15.51, skew 0.857 ns, 1.0864 mA; +-200 mV: 14.59, 27.24, distortion 12.70 ns | 14.73, 15.51, 0.877 ns, 1.0868 mA; 14.56, 27.08, 12.58 ns; worst change 0.19 ns (tPHL at +-200 mV, -40 C, +12 V, 27.07 to 26.88 ns) | 171,441 | 85,887 |
| switching_short | trtol 20 (sf, 125 C, -7 V, two samples) | tPHL 30.26 to 30.46, distortion 15.85 to 16.48 ns | 30.08 to 30.30, 15.72 to 16.37 ns | 4302 | 2820 |
| link | record from the operating point; trtol 20 | 0 bit errors of 149 at -7, 0 and +12 V | 0 of 149 | 63,511 | 37,283 |
| enable | from the operating point, RE_N's events 3.5 us earlier | tPHZ 4.180, tPLZ 4.371, tPZH 6.480, tPZL 7.075, filter 206.33 ns, short pulse 0 | 4.164, 4.354, 6.478, 7.074, 206.33 ns, 0 | 5257 | 2379 |
| wake | from the operating point in standby, RE_N falls at 0.2 us; trtol 20 | 27 C, -7 V: 0.77168 us; 125 C, +12 V: 0.92477 us; 0 edge errors | 0.77345, 0.92721 us; 0 | 15,754 | 7198 |
| powerup | trtol 20 | 0 edge errors | 0 | 2708 | 2395 |
| standby | the operating point (a two-point sweep of an unconnected source) in place of 5 us of transient | 27 C: 0.1151 uA, 0.000199 uA, 0.66527, -0.38808, 0.62956, -0.35042 mA; 125 C: 0.3140 uA, 0.01263 uA | 0.1041 uA, 0.000198 uA, 0.66542, -0.38817, 0.62970, -0.35130 mA; 0.3013 uA, 0.01263 uA | | |
| comp_block | largest step 20 to 100 ns | 27 C: hysteresis 17.405 mV, trips +8.7029 and -8.7022 mV, delay 8.633 ns; worst change 0.019 mV | 17.396 mV, +8.6987, -8.6974 mV, 8.633 ns | 188,831 | 39,724 |
| preamp_shift | DC sweep at 0.5 mV in place of 0.1 mV | cm 0.5, 27 C: shift -10.987 mV, width 1.5257 mV; worst change 0.001 mV | -10.987, 1.5257 mV | | |
| model | overdrive steps from the operating point at 0.5 ns (was a 5 us supply ramp at 0.2 ns); comparator steps at 0.5 ns (was 0.05 ns); preamplifier step at 0.1 ns (was 0.02 ns), which only checks the fitted pole's lag (3.2714 to 3.2720 ns); preamplifier sweeps at 10 and 0.5 mV (were 5 and 0.2 mV); gmin stepping first on the attenuator and preamplifier sweeps | trip error 0.280 mV, delay error 3.792 %, distortion error 0.364 ns, transistor tPLH at 20 mV 56.47 ns | 0.331 mV, 3.789 %, 0.248 ns, 56.52 ns; the fitted figures within 0.02 ns | | |

CPU of one tt model run fell from 337 to 112 s, of the tt switching runs from 309 to 181 s and of a standby run at 125 C from 294 to 73 s.

- Records that started with a supply ramp now start from the operating point with VCC up, as switching_short already did. Where the record tested the ramp itself (powerup, startup, bias_startup, trip's reference start, ren_thresholds) it stays.
- The standby figures are DC currents, so the bench solves the operating point. The supply current reads about 10 % lower (0.1151 to 0.1041 uA at 27 C), because 2.5 us after the supply ramp the nodes that only leakage sets were still moving. The pin currents agree within 0.2 %. Its worst point stays sf, 125 C: 0.9686 uA in the transient, 0.9570 uA at the operating point, against 1 uA.
- Solved with the twelve standby receivers, the four unpowered ones pulled the whole operating point into gmin stepping (fs, 125 C: 1690 Newton iterations, 23 s; without them 82 iterations, 1.9 s). They now have their own deck, benches/unpowered.sp, whose point takes about 2 s; the figures are the same to five digits. The standby receivers alone still fall back on gmin stepping at tt, 125 C and fs, -40 C (57 s against 7 s elsewhere); `rshunt` of 1e12 and 1e13 ohm did not stop it.
- The wake bench reads its enable time from the standby operating point, which is the state after any time in standby. With the old deck's standby held for 20 us in place of 2 us (tt, 125 C, +12 V) the enable time is 0.92746 us against 0.92721 us from the operating point, so the 2.4 ns between the old deck and the new one is the short hold, not the step.
- trtol 20 in place of 7 lets ngspice take larger steps after edges, where a bit with an edge took about 225 points against 50 to 100 in a bit without. At 12 it moved no switching figure more than 0.08 ns but saved only 30 % of the points; at 20 the worst move is 0.19 ns.
- Tried and not taken: KLU in place of Sparse 1.3 (eight tt switching runs, 114 against 117 s); trip at 400 ns (hysteresis moved 0.51 mV at tt) and at 300 ns (0.72 mV at ff, -40 C, +12 V, where 200 ns moves it 0.35 mV at most over ss and ff, -40 and 125 C, -7 and +12 V); iin as an operating point (the same currents, no faster: its point falls back on gmin stepping); switching at 5 ns (81,607 points against 85,887); reltol 2e-4 and 3e-4 on switching (skew moved 0.02 to 0.04 ns for a smaller saving than trtol); `noopiter` on the standby point (half the time at 125 C, four to five times as long at -40 and 27 C, where Newton converges at once).
- The clean-clone runs at 04ee4f7 and 70c73f9 stopped the model bench at ff: the preamplifier's small-signal fit missed by 32 %, while the same command alone passed. Its AC record there read a gain of 6.87 against 4.67, printed to 8 digits in place of the 10 that numdgt sets: that ngspice had run without the folder's .spiceinit, and so without ngbehavior=hsa. The fits run several ngspice at once in one folder, and each run rewrote .spiceinit in place; under the whole run's load one started while another's write had emptied it. model/spice.py now replaces the file whole, and only when it differs. The five-corner model run with the coarser sweeps (`signoff sim signoff/needlerx.toml model --corner tt,ss,ff,sf,fs`) passes, every figure within 0.02 of the run with the fine ones. This race may also be why CI failed at 82bd4f0; its log did not show which row.
- The unpowered deck never uses the corner's supply, which signoff flags; its two rows give the reason.
- The preamplifier's DC sweeps converge badly: preamp_shift at 0.1 mV needed 41,717 Newton iterations over 602 points, and 225 of the points fell back on gmin stepping, with the same answer; rshunt, itl2, vntol, abstol and pivtol did not change it. Coarser sweeps give the same crossings, so the sweeps were cut instead; the cause is not found.
