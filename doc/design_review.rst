Design review
=============

The plan of the channel was reviewed against the specification and the locked limits before the circuits were drawn up (R1 to R7), the first transistor-level cut was reviewed again through its netlist and records (F1 to F6), the drawn channel was run again as a new user would, with the driver at the specification's minimum of +-200 mV (G1 to G3), and the plan for the receiver enable and standby was reviewed before it was built (M1 to M4). The even edges were then reviewed on the extracted core with mismatch and fast common-mode steps (H1 to H5), and the plan for yield and capacitor stress by a reviewer who had no part in it (N1 to N5; N2 was closed by the drawn attenuator). Each finding names a failing case and the fix made for it. The last column gives the run that covers the fix and its result. "Full run" is ``signoff run signoff/needlerx.toml``; block benches were run with ``signoff sim signoff/needlerx.toml BENCH``. Results of R1 to R7 are from the all-schematic cut (estimated junction areas and wire loads) unless they say extracted; F1 to F6 are from runs with the preamplifier and comparator extracted from their layouts and the attenuator, bias and buffer as schematics, before the gain stage was added. G1 and G2 are from the full run at commit 91b7c3c, with the preamplifier and comparator extracted and the attenuator, bias, gain stage and buffer as schematics. G3 and M1 to M4 are from the full run at commit 0103ddb in a clean clone, with the preamplifier and comparator extracted (both redrawn with their standby switches) and the attenuator, bias, gain stage, buffer and enable block as schematics. H1 to H5 and N1, N3 to N5 are from the full run at commit d912833, with the preamplifier (redrawn with its well follower) and the comparator (redrawn with its longer loads) extracted and the other blocks as schematics. G4 and N2 are from the full run at commit f7d4b4d, with all seven blocks extracted. K1 to K5, S1, S4 and S5 are from the clean-clone run at commit 2a9cf90, with all seven blocks extracted; that run ended SIGNOFF FAIL on wake_no_false_start (doc/notes.md). K2 and S5 also give the clean-clone run at commit 9080942.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - Load mismatch spreads the hysteresis width by sqrt(2) (gm_p/gm_n) sigma(dVt,p)/(A k), 3.6 mV at the bus with 20 um2 loads at gm_p/gm_n = 0.67, against a worst width of about 19.6 mV at ss, -40 C, +12 V. A square-law comparator under constant-gm bias also reaches about 47 mV at ff, 125 C.
     - serious
     - Comparator loads at low gm/I (72 um2 diodes, 86 um2 cross-coupled devices, gm_p/gm_n about 0.15 to 0.2) and a pair in weak inversion, so the width scales with U_T.
     - Full run: hysteresis_mismatch 18.8 mV worst of 270 samples (ss, +12 V), met; hysteresis 21.5 to 41.4 mV over corners, temperature and common mode. The sample sigma of the width at the bus is 1.39 to 1.44 mV at ss and ff and 1.77 to 1.80 mV at tt, so the tt figure is over the plan's 1.5 mV line while the row holds. comp_block with 30 samples: width sigma 0.62 mV (tt) and 0.61 mV (ss) at the comparator input.
   * - R2
     - A PRBS7 from the all-ones seed ends on a 0, so the released bus holds -136 mV for about 40 ns and RO is still low at the first idle sample.
     - serious
     - The link record ends with two high stop bits before release, idle samples start 200 ns after release, and release after a low bit is its own recorded case.
     - Full run: receives_typical and receives, 0 errors in 149 samples at every corner and common mode, met. release_low (datasheet sweep, five corners at -40, 27 and 125 C, extracted preamp and comp): RO settles high 84.8 to 103.4 ns after the release reaches the pins; the datasheet gives it as fail-safe settling.
   * - R3
     - With the preamplifier pair in the substrate its slope factor falls from 1.40 to 1.23 across the bus range and moves the shift by 9 to 13 mV at the bus.
     - serious
     - Preamplifier pair and offset-generator pair in an isolated p-well over deep n-well, bodies tied to their sources; the comparator pair stays in the substrate.
     - preamp_block: the shift moves by at most 0.3 mV at the preamplifier input (3 mV at the bus) from 1.45 V to VCC - 0.6 V input common mode at every corner. Full run: the centre of the trip points moves by at most 1.7 mV at the bus from -7 V to +12 V at any corner and temperature, against the plan's +-8 mV line.
   * - R4
     - A plain ladder does not track the followers' Vgs, so VM sags to 2.25 V at ss, 4.5 V and 1.4 mA, and about 0.7 mA flows through both followers at ff, 5.5 V.
     - minor
     - Class-AB bias from diode-connected scaled copies of both followers, in the same wells, inside the ladder.
     - atten_block: VM 2.71 V (ss) to 3.40 V (ff), quiescent current 31 to 81 uA, droop at 1.4 mA at most 0.298 V (ss, 4.5 V, 125 C). Full run: iin_m7v -0.686 mA worst (ff, -40 C), icc 0.663 mA at tt, met. Crossings run: every channel row held (doc/notes.md).
   * - R5
     - The kit's sf section makes the 5 V NMOS fast and the PMOS slow, and fs the reverse, against the library header.
     - minor
     - Both corners stay, and figures are labelled by what each corner does to the devices.
     - Full run includes sf and fs for every row. doc/datasheet.md's corner table gives sf as fast NMOS (Vth -45 mV, u0 +5 %) and slow PMOS (|Vth| +80 mV, u0 -10 %), and fs as the reverse.
   * - R6
     - The supply budget omitted the 56 uA that the pins draw through VM at a 2.5 V bus and the offset generator's current.
     - minor
     - Budget lines added (0.95 mA in all) and the supply current given against common mode in the datasheet.
     - Full run: icc 0.663 mA at tt and 2.5 V common mode, met. doc/datasheet.md gives the supply current against common mode (icc_cm sweep) with the pins' current apart from the channel's own: 0.58 to 0.61 mA own at tt from -7 to +12 V.
   * - R7
     - The divider node's time constant reaches 5.0 to 5.6 ns at ss and 125 C, over its 5 ns line.
     - minor
     - Line raised to 6 ns from the channel's reserve.
     - atten_block: 5.69 ns at ss, 125 C with the real preamplifier as load, 4.49 ns at tt. Full run: tplh 30.0 ns and tphl 31.8 ns worst, skew 2.55 ns worst, met.
   * - F1
     - The beta multiplier is a positive-feedback loop, and nothing showed that its return ratio stays below one; at ff and 125 C the reference runs at twice its tt current.
     - serious
     - AC return-ratio bench ``bias_loop``: the loop is broken at the gate of mn2 with its operating point held through a large inductor, a copy of mn2 keeps the gate load on NBIAS, and the channel's consumers load NBIAS and PBIAS. A row of the project's own holds the peak at 0.8 or less.
     - Full run: bias_loop_gain 0.579 to 0.640 over every corner at -40, 27 and 125 C (worst ff, 125 C), met; the peak is the low-frequency value and the ratio falls from 10 MHz. Crossings run: 0.648 at ff_hot_4v5.
   * - F2
     - The crossings run reached the attenuator, comparator and buffer only; the preamplifier, the bias and the whole channel were never run off the five corners.
     - serious
     - ``make crossings``: every block bench, the bias loop, trip, iin, switching and the start-up benches at ss cold, ff hot at 4.5 V, and resistors high with ff and low with ss.
     - Crossings run (doc/notes.md): every channel row held; the blocks kept working; four budget lines of the plan are missed there and listed in the notes. No case needed a new row.
   * - F3
     - The trip bench read only the first fall and rise of RO, so chatter on the slow ramp would pass unseen.
     - minor
     - The trip bench records RO and a measurement counts its edges over the whole ramp; a row of the project's own holds the count to exactly two.
     - Full run: trip_edges 2 at every corner, temperature and common mode, met. Crossings run: 2 in every case.
   * - F4
     - comp_block measured again after alterparam and reset under the same names, so a failed second-pass measure kept the first pass's value.
     - minor
     - Each pass measures under its own names; a failed measure leaves its name undefined and voids the run.
     - A copy of comp_block with a measure that cannot succeed was run once: signoff reported that the measure found nothing and left the row unmeasured. ``signoff run signoff/comp.toml``: comp_hysteresis met, 10.52 to 18.76 mV at the comparator input.
   * - F5
     - Supply current follows the bus common mode (1.67 mA at -7 V, 0.66 mA at 2.5 V at tt).
     - minor
     - No circuit change; the supply current against common mode goes into the datasheet.
     - Full run: icc 0.663 mA at tt and 2.5 V, met. Datasheet (icc_cm sweep, tt, 27 C, extracted preamp and comp): 1.676 mA at -7 V, 0.912 mA at 0 V, 0.663 mA at 2.5 V and 0.582 mA at +12 V, of which the pins exchange -1.095, -0.327, -0.058 and +0.972 mA with the bus; the channel's own current stays at 0.58 to 0.61 mA. Highest at the corners: 2.002 mA at ff and -7 V.
   * - F6
     - The divider node time constant was 5.7 ns at ss and 125 C against a 6 ns line, mostly the pair's gate capacitance, and layout adds wiring on XP and XN.
     - minor
     - XP runs on metal 1 along the pair's rows and XN on one metal 2 bus over the middle tap strip; the extracted figures are reported beside the schematic ones.
     - Extracted wiring 57.6 fF on XP and 46.0 fF on XN. atten_block at ss, 125 C: 5.99 ns extracted, 5.76 ns schematic; 6.01 ns at the ff_res_high crossing. Full run: tplh 29.9 ns, tphl 31.7 ns at sf, -40 C (schematic 27.9 and 29.5 ns), met.
   * - G1
     - The model's delay against overdrive was 18 % short at 20 mV and 11 % short at 50 mV, because one pole fitted on a large step held the large step only, so its eye at +-200 mV read wider than the transistors allow.
     - serious
     - The attenuator gets two zeros and two poles from its complex AC response, the preamplifier a pole and its feedthrough zero from AC checked against a large step, and the gain stage and comparator a limit and a pole ahead of the charge law, fitted through the model's own decision on comparator steps from three starting levels. The model bench runs the transistor switching bench at +-200 mV beside its own record of the same bits. Rows of the project's own hold the worst delay error over the overdrive steps to 10 % and the distortion at +-200 mV to 3 ns of the transistors'.
     - Full run: model_delay_agreement 3.9 to 5.1 % (worst ss, the 20 mV rise, model late), met; model_pwd_200mv_agreement 0.41 to 0.87 ns (worst ff), met; model_trip_agreement 0.08 to 0.15 mV. The model's eye at +-200 mV is 0.85 to 0.88 UI wide, the transistors' distortion there is 11.6 to 17.3 ns (0.12 to 0.17 UI). The offset-divider fault still moves model_vit_rising out of its window (-5.7 to +2.3 mV).
   * - G2
     - At +-200 mV a fall passed VIT- by only 57 to 71 mV against about 300 mV past VIT+ for a rise, so tPHL was 52.7 to 73.3 ns against tPLH of 22.7 to 31.2 ns, and the pulse-width distortion reached 43.8 ns (sf, 125 C).
     - serious
     - Any pole ahead of the decision adds about 1.2 tau of distortion, because a fall must cover 77 % of its swing to reach the centre of the trip points and a rise 23 %; the comparator's first stage latched its off side to VCC and slewed it back with a few tens of uA. The divider is compensated with MIM capacitors across R1, the preamplifier runs at twice the current with half the load (gain 4.5 kept, pole from 9 to 5 ns), a gain stage of 2.7 sits ahead of the comparator, and the comparator's loads are 8/1 and 13.2/1 with a ratio of 1.65, which keeps the hysteresis at the bus. Supply current at tt and 2.5 V rises from 0.663 to 0.720 mA. Four attempts are recorded in doc/notes.md.
     - Full run: pwd_200mv 11.6 to 17.3 ns at every corner, -40, 27 and 125 C and -7, 0 and +12 V (worst sf, 125 C, -7 V), met; tPLH 11.8 to 17.2 ns and tPHL 25.1 to 32.2 ns there. Every locked row holds within 5 mV or 5 ns of its earlier margin: VIT- with mismatch -162.9 mV (was -159.1), hysteresis with mismatch 15.9 mV (was 19.8), hysteresis 19.1 mV (was 21.7), VIT+ with mismatch -76.8 mV (was -78.2); tPLH 17.7 ns and tPHL 18.5 ns at +-1.5 V (were 29.9 and 31.7), skew 1.29 ns.
   * - G3
     - During a supply ramp with the bus driven high, RO rose near VCC = 3 V and then fell for 4 to 70 ns before rising again, which a host with its own supply up reads as a false start bit.
     - minor
     - RO is in high impedance until the channel is valid: OE waits for the bias to run (a copy of the reference device against a long pull-up), for VCC / 3 to pass NBIAS (near 3.3 V), for a guard that holds both low below about twice |Vtp|, and then for a wake timer of about 0.5 us, and it stays set until standby.
     - Full run: powerup_no_false_start, 0 edges beyond one clean rise at every corner, -40, 27 and 125 C, -7 V, bus open and driven high, RO into 1 kohm to VCC and to GND (10 us ramp), met; at commit 411c4cf also at +12 V, 0. startup -2.06 to -0.64 us (worst fs, 125 C), met.
   * - G4
     - signoff labelled every row of the channel "met on the schematic", because the attenuator, the bias, the gain stage, the buffer and the enable block were schematics with estimated junctions and wire loads.
     - minor
     - All five drawn by klayout.db scripts on layout/draw.py's shared primitives, each with drc, lvs and one row in its own configuration, and listed with its layout in the channel's configuration; their schematics hold only kit devices, sized as drawn. Every configuration simulates Magic's extraction with identical parallel fingers folded (layout/fold.py).
     - ``signoff run`` of signoff/atten.toml (atten_ratio 0.1000 at every corner), gain.toml (gain_stage_gain 1.94 to 3.81), bias.toml (bias_iref 8.41 uA least), obuf.toml (obuf_delay 2.98 ns worst), enable.toml (enable_vih 1.882 V worst): SIGNOFF PASS each, drc 0 and lvs match. Full run at commit f7d4b4d: every row extracted, no row labelled "met on the schematic"; all rows met but pwd_200mv_mismatch and cm_step_margin (signoff/pending), and the model rows, which met at commit 27abde5 (``signoff sim signoff/needlerx.toml model``, five corners) once the attenuator's fit ran to 50 MHz.
   * - M1
     - In standby VM was not driven, so a pin at -7 V pulled VM below GND and turned mn1 on from VCC, and both pins at +12 V drove current into VCC through mn1's p-well.
     - serious
     - In standby the follower's NMOS gate is held at GND, its ladder is cut at VCC by a PMOS, and VM is tied to GND by a 40/0.5 um NMOS.
     - Full run: icc_standby 0.012 to 0.822 uA with the bus at 0 V, open, -7 V and +12 V (worst sf, 125 C), met; iin_12v_standby 0.552 to 0.802 mA and iin_m7v_standby -0.468 to -0.322 mA, met.
   * - M2
     - An OE that followed RE_N at once after standby would drive RO from a channel still waking; with a pull-up on RO that reads as a start bit.
     - serious
     - After standby OE waits for the same bias, supply and timer condition as at power-up; while the channel runs, OE follows RE_N at once.
     - Full run: enable_from_standby 0.47 to 0.98 us (worst ss, 125 C, -7 V), met; wake_no_false_start 0 at every corner, temperature and both common modes, bus open into 1 kohm to VCC and to GND and bus driven low into 1 kohm to VCC, met.
   * - M3
     - Holding NBIAS and PBIAS off left ST pulled up by the start-up chain, so the kick sat on between the clamps and drew 0.6 to 1.5 mA; holding ST low instead left the chain's 1 uA.
     - serious
     - ST is held at GND, the chain is opened by a series PMOS on SB, and NBIAS, PBIAS and ST are released together by the one SB edge.
     - Full run: icc_standby met as above; enable_from_standby met as above; bias_kick 7.35 to 18.0 uA, met.
   * - M4
     - A 3.3 V host holding RE_N in standby would see 1 uA through a pull-up under 2.2 megohm, and a plain input inverter would draw about 87 uA.
     - serious
     - The pull-up is a 100 um long PMOS diode; a 20 um one passed 0.67 uA into 3.3 V at ff, -40 C, so about 0.13 uA. The input stage is ratioed for TTL levels and runs on a weak path of a 60 um PMOS alone in standby; a path ten times stronger joins it once awake for the enable times.
     - Full run: icc_standby met with RE_N at VCC and at 3.3 V (above); ren_vih 1.64 to 1.88 V and ren_vil 1.20 to 1.47 V, met; tpzh, tpzl, tphz and tplz 2.0 to 6.7 ns, met.
   * - H1
     - At ss and -40 C the hysteresis with mismatch had a sample mean of 19.4 to 19.9 mV and a sigma of 2.1 to 2.2 mV, so the mean less three sigma was 12.9 to 13.2 mV while the worst sample passed. The 30-sample sigma of one design also moves by half between draws (2.1 to 3.1 mV at ss, +12 V on the schematic), so the worst sample is partly luck.
     - serious
     - The comparator's loads at L = 1.5 um (12 and 21 um) and a cross-coupled ratio of 1.75 in place of 8/1, 13.2/1 and 1.65; the layout redrawn. Three attempts at less sigma (longer loads alone, larger gain-stage and comparator pairs, a larger ratio) are in doc/notes.md. The spread over the corners is not reduced (23.3 to 61.2 mV nominal, 2.6 to 1).
     - Full run: hysteresis_3sigma 15.19 mV (ss, +12 V), met; hysteresis_mismatch 18.9 mV worst sample, met; hysteresis 23.3 mV, met. The wider window costs the locked rows more than 5 mV of margin in two places: vit_rising -78.8 mV (was -84.5) and vit_falling_mismatch -167.6 mV (was -161.3), both met; this is on signoff/pending.
   * - H2
     - With -200 mV held, the bus common mode falling 19 V in 19 ns made RO high for about 25 ns at tt, ss, sf and fs: the preamplifier's tail slewed its p-well's 337 fF, the main pair lost 34 of its 60 uA and the quarter pair's fixed current won.
     - serious
     - A well follower: a 5/1 um pair on XP and XN with its own 40 uA tail drives the main pair's p-well (SR) 0.1 to 0.2 V under S, so the well's 378 fF is slewed from that tail. Supply current at tt rises to 0.844 mA.
     - Full run: cm_step 0 RO edges at every corner, both signs, met. cm_step_margin is missed at ss: the least GP - GN is -25 to -40 mV in the 10 samples (-33.9 mV nominal), read from zero, while RO holds; the falling step takes XP from 1.57 to 0.76 V at ss, -40 C, S reaches GND and the main pair's tail collapses. It is on signoff/pending. ff: 45.0 to 82.1 mV, met.
   * - H3
     - At +-200 mV the distortion with mismatch reached 22.8 ns at sf, 125 C, -7 V (mean plus three sigma 24.6 ns).
     - minor
     - The graded divider (N1) takes 2.3 ns off the fall; the longer comparator loads add about 2 ns back. A preamplifier at twice the current with half the load was tried and not taken (doc/notes.md).
     - Full run: pwd_200mv_mismatch 22.89 ns at sf (mean 16.89, sigma 2.00) and 20.58 ns at ff, missed, on signoff/pending; pwd_200mv 16.25 ns nominal (was 17.0), met.
   * - H4
     - With VCC at 0 V and a pin at +12 V each of the two MIMs across R1 held 5.05 to 5.19 V, about 5.4 V in standby, over the 5.0 V of the kit's MiM models.
     - minor
     - Three MIMs in series across each R1 (N1).
     - Full run: mim_stress 3.60 V at worst (standby, a pin at +12 V), met. The planted fault that puts back two equal MIMs reads 6.13 to 6.38 V through the 5 ns common-mode step.
   * - H5
     - The schematic preamplifier omits its p-wells' junctions, so schematic runs miss H2.
     - minor
     - Not possible in ip/preamp.sp: lvs refuses an ideal capacitor and counts the kit's pw2dn diode as a device that the layout lacks. It stays on signoff/pending with a tool: reason; the common-mode rows run on the extracted cell, and the well follower makes the schematic and extracted runs agree on RO.
     - cm_step at tt, -200 mV: RO holds on the schematic (margin 81.4 mV) and on the extracted cell (15.0 mV); the extracted cell's extra loss is the common-mode undershoot of H2's row at ss.
   * - N1
     - Three equal MIMs across R1 would let the divider's fast gain sag 36 to 42 % under k, because each inner tap carries about 0.3 pF of strip capacitance.
     - serious
     - MIMs graded by the charge each tap passes on: 1.93, 1.24 and 0.85 pF from the pin (30.9, 24.7 and 20.4 um squares), with the strips' edge capacitance that the kit's model lacks in the netlist. Drawn, 2 % larger (31.5, 25.2 and 20.8 um), since neither the model nor the extraction holds the strips' edges.
     - Full run at d912833: atten_hf_gain 0.967 (ff) to 1.033 (ss) of k, met (0.830 to 0.848 with the two equal MIMs). Full run at f7d4b4d, attenuator extracted: 1.004 (ff) to 1.078 (ss), met.
   * - N2
     - Each leg carries up to 0.56 mA through R2 into VM, so 1 ohm more wiring in one leg's R2-to-VM path moves the centre by about 5 mV at the bus; capacitance-only extraction cannot see it.
     - serious
     - Both R2 legs return to one VM star point by mirrored straps, with XP and XN taken at the R1-R2 junctions; layout/atten.py prints each leg's strap resistance from its squares and the kit's sheet and contact resistances.
     - layout/atten.py: 4.6511 ohm each leg; tests/test_atten_straps.py holds the legs within 0.1 ohm and fails a strap with no via, a missing strip, an upside-down stub or a star 2 um off centre. Full run at commit f7d4b4d: vit_rising -78.3 mV, vit_falling -146.1 mV, met.
   * - N3
     - The planned distortion row with mismatch sampled the wrong corners and temperatures.
     - serious
     - pwd_200mv_mismatch: 30 samples at ff and sf, 125 C, -7 V, mean plus three sigma, on an 11-bit pattern with the switching pattern's runs of one and three bits, the supply up from the operating point (11 s a run).
     - As H3.
   * - N4
     - A common-mode step on nominal devices has the most overdrive, and XP carried 11.5 fF more than XN in the drawn preamplifier.
     - serious
     - cm_step_margin with 10 samples at ss and ff; XP and XN drawn as one shape turned half a turn.
     - Extracted preamplifier: XP and XN 58.18 and 58.19 fF. cm_step_margin as H2.
   * - N5
     - The new rows would push CI further past 30 minutes.
     - serious
     - The new rows run on short records (switching_short 11 s, cm_step 5 s, mim_stress 3 s a run); the +-1.5 V and 5 ns common-mode cases run from `make cm-steps` outside CI; the offset-divider fault moved to the preamplifier's configuration, where it fails failsafe_shift in place of the model bench.
     - CI wall time in the README; still over 30 minutes, on signoff/pending.

   * - K1
     - The hysteresis at the bus ran from 25.3 mV (ss, -40 C, +12 V) to 60.7 mV (sf, 125 C, -7 V), the comparator's weak-inversion width over the gains ahead of it. VIT- reached -146.1 mV (ff, 125 C, -7 V), so a fall at +-200 mV had 54 mV of overdrive and the distortion with mismatch reached 21.49 ns; the width that ss needs at three sigma cost VIT+ 6.2 mV of margin.
     - serious
     - The output state CO steers 0.25 x iref of the offset pair's 1.5 x iref tail between SA and VCC, so the hysteresis is a switched part of the fail-safe shift and tracks it; the comparator's loads from 21/1.5 to 15/1.5 um (ratio 1.25) leave it a small width of its own.
     - Clean-clone ``.ci/run`` at commit 2a9cf90, every block extracted: hysteresis_band 23.0 to 33.9 mV, met; vit_rising -87.5 mV, vit_falling -136.7 mV, met; hysteresis_3sigma 19.20 mV, vit_rising_3sigma -64.90 mV, vit_falling_3sigma -164.54 mV, met; trip_noise one fall and one rise at tt, ss and ff, met; switched_width of signoff/preamp.toml met and its steering fault caught. pwd_200mv_mismatch 21.14 ns, still missed (S4).
   * - K2
     - The channel's configuration simulated for about 12,900 core-seconds and CI for about 15,000: past what two cores finish in 120 minutes. ngspice's largest step was the printing step, and one standby run took 154 s at about 30 Newton iterations a point.
     - serious
     - Each bench steps as its signal needs and relaxes reltol to 1e-3 only where no figure moves (doc/notes.md, Time steps and tolerances, before and after at tt); the preamplifier's tail nodes, which floated in standby, are held at VCC; .ci/run prints its CPU time. Then records start from the operating point, standby and the unpowered pins are read as DC points in decks of their own, trtol is 20 where no figure moves more than 0.2 ns, and the model's fits step coarser (doc/notes.md, CPU for two cores).
     - That run took 32.5 minutes of wall time on 8 cores; by its run folders the channel's benches alone took about 10,400 core-seconds (switching 2903, trip 1778, standby 1271, link 980, wake 932), and .ci/run printed no CPU time, since make check failed before the line was reached (fixed at d642ffe). Clean-clone ``.ci/run`` at commit 9080942: 1008 s of wall time and 6,701 core-seconds on 8 cores here (by run folders switching 1254, trip 1020, model 563, wake 428, link 399, standby 373), exit 0; under 8,000 here, but the CI host ran 82bd4f0 about 1.4 to 1.5 times slower, so ci_time stays on signoff/pending.
   * - K3
     - doc/datasheet.md came from a run with five blocks as schematics, said only two blocks were drawn and named its run folders by absolute paths.
     - minor
     - The generator shows every drawn block and names folders relative to the project; the datasheet is generated again.
     - doc/datasheet.md from that run and `make datasheet-runs` at commit 2a9cf90.
   * - K4
     - The channel is seven drawn cells joined by estimated wire loads: no layout of the whole, no top-level lvs, no abstract.
     - serious
     - A placement script, matched pairs at the top and Magic's LEF (plan, section The assembled channel).
     - Not built yet: on signoff/pending as assembled_channel.
   * - K5
     - The kit notes gave a strip's capacitance as 70 fF held by the model and the preamplifier's well junction on S.
     - minor
     - The kit notes now give 58 fF and 378 fF on SR.
     - The pending row kit_notes is gone.
   * - S1
     - With the width moved out of the comparator, a shallow latch would turn on the charge of the falling 19 ns common-mode step at ss, which takes GP - GN 26 to 41 mV the wrong way; a width switched at the offset string's taps would arrive about 40 ns late and inject about 7 mV at the bus.
     - serious
     - The width is switched by steering tail current at low-impedance nodes (SW, 11 fF); the comparator keeps a ratio of 1.25, sized from cm_step at ss with its samples. Three attempts at the step's source are in doc/notes.md (a coupled quarter-tail gate from S or from SR, a cascode on XP and XN); none was drawn.
     - Clean-clone ``.ci/run`` at commit 2a9cf90, every block extracted: cm_step no RO edge at the five corners and in the 20 samples, met; cm_step_margin -37.6 mV at ss, sample 4, missed (signoff/pending).
   * - S4
     - The distortion with mismatch at 15 ns is out of reach: the linear chain alone costs about 10 ns and the centre's sigma (about 7.4 mV at the bus) is worth 3.5 to 4 ns at three sigma.
     - serious
     - The row stays at 20 ns.
     - Clean-clone ``.ci/run`` at commit 2a9cf90, every block extracted: 21.14 ns at sf, 125 C, -7 V (mean 15.46 ns), 19.83 ns at ff; missed, on signoff/pending.
   * - S5
     - The plan's cuts and new rows would bring CI to 9,000 to 11,000 core-seconds, against a ceiling of 8,000.
     - serious
     - The noise trip runs only within 10 mV of each trip point (3 runs, about 100 s each); a table of core-seconds by bench in the README.
     - That run took 32.5 minutes of wall time on 8 cores; by its run folders the channel's benches alone took about 10,400 core-seconds (switching 2903, trip 1778, standby 1271, link 980, wake 932), and .ci/run printed no CPU time, since make check failed before the line was reached (fixed at d642ffe); the README's table by bench. At 9080942: 6,701 core-seconds here, likely over 8,000 on the CI host; ci_time on signoff/pending.
   * - D1
     - The datasheet's largest MIM voltage named no block, and its standby current no supply.
     - minor
     - Both rows name what their benches read and state the cases beyond them.
     - Documents only, no run.
