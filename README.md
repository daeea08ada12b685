# needlerx

needlerx is the receive channel of a 5 V RS-485 transceiver on SKY130. It is a true fail-safe receiver: it takes the bus pair A and B from 4 m of cat5e, resolves 200 mV differential over -7 V to +12 V common mode at 10 Mbps, and drives a CMOS level RO into a microcontroller's UART pin. Its thresholds are shifted negative inside the preamplifier by an offset current that tracks the input pair's gm, so an open, shorted or idle bus reads high without external bias resistors. It runs from 4.5 V to 5.5 V and -40 C to 125 C, and every device is a g5v0d10v5 transistor or a res_high_po resistor.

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
| preamp | ip/preamp.sp | XP XN OP ON NBIAS PBIAS VCC GND | NMOS pair in an isolated p-well with res_high_po loads, gain about 4.5; a quarter-scale pair at the same density, its gates 0.92 % of VCC apart, sets the -11.5 mV fail-safe shift |
| comp | ip/comp.sp | OP ON CO NBIAS PBIAS VCC GND | weak-inversion NMOS pair with diode and cross-coupled PMOS loads for hysteresis, then a gain stage |
| obuf | ip/obuf.sp | CO RO VCC GND | four-stage tapered inverter chain into 15 pF |

RO is high when A - B is above VIT+.

## Results

All figures are from `signoff run signoff/needlerx.toml` on the schematic (estimated junction areas and wire loads, no layout extracted), over the five corners of the locked limits (tt 5.0 V 27 C; ss 4.5 V -40 C high R and C; ff 5.5 V 125 C low R and C; sf and fs 5.0 V 27 C), with the temperatures and common modes each row names and fixed-seed mismatch where the row asks for it. The worst figure is the one nearest its limit.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| vit_rising | -200 to -30 mV | -86.1 mV | ss, 125 C, +12 V | met, schematic |
| vit_falling | -200 to -30 mV | -145.8 mV | ff, 125 C, -7 V | met, schematic |
| hysteresis | at least 15 mV | 21.5 mV | ss, -40 C, +12 V | met, schematic |
| vit_rising_mismatch | -200 to -30 mV | -65.4 mV | ss, +12 V, sample 22 of 30 | met, schematic |
| vit_falling_mismatch | -200 to -30 mV | -159.5 mV | ff, -7 V, sample 9 of 30 | met, schematic |
| hysteresis_mismatch | at least 15 mV | 18.8 mV | ss, +12 V, sample 7 of 30 | met, schematic |
| iin_12v | at most 1.0 mA | 0.573 mA | ff, -40 C | met, schematic |
| iin_m7v | at least -0.8 mA | -0.686 mA | ff, -40 C | met, schematic |
| tplh | at most 50 ns | 30.0 ns | sf, -40 C, +12 V | met, schematic |
| tphl | at most 50 ns | 31.8 ns | sf, -40 C, +12 V | met, schematic |
| skew | at most 10 ns | 2.55 ns | fs, 125 C, +12 V | met, schematic |
| skew_mismatch | at most 10 ns | 2.35 ns | tt, 0 V, sample 9 of 10 | met, schematic |
| icc | at most 1.5 mA | 0.660 mA | tt, 2.5 V | met, schematic |
| startup | at most 10 us | -4.12 us | ff, -40 C | met, schematic |
| startup_mismatch | at most 10 us | -4.70 us | ss, sample 10 of 10 | met, schematic |
| bias_startup | at most 5 us | 0.76 us | ff, -40 C | met, schematic |
| receives_typical | 0 errors | 0 of 149 | tt, -7, 0 and +12 V | met, schematic |
| receives | 0 errors | 0 of 149 | every corner, -7, 0 and +12 V | met, schematic |
| model_trip_agreement | at most 5 mV | not measured | | pending: the model is not built |
| tplh_20mbps (stretch) | at most 50 ns | 29.2 ns | ss, +12 V | met, schematic |
| tphl_20mbps (stretch) | at most 50 ns | 31.2 ns | ss, +12 V | met, schematic |
| skew_20mbps (stretch) | at most 10 ns | 2.41 ns | ff, +12 V | met, schematic |

The start-up times run from the instant VCC crosses 4.5 V, so a negative figure means RO was already high and stayed high before then. When the driver releases the bus after a low bit, RO settles high 84 ns (ff) to 99 ns (sf) after the release reaches the pins (`signoff sim signoff/needlerx.toml release_low`, schematic, 0 V common mode); this case is recorded, not a row.

What is not built yet, and every row not met, is listed in signoff/pending, which `signoff run` prints.

## Use

Two commands do everything on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | the link bench at tt: a 127-bit PRBS at 10 Mbps through the cable, two stop bits, then the idle bus |
| `make check` | the Python tests, then `signoff run` on each configuration in signoff/ (what CI runs, through `.ci/run`) |

`make block BENCH=comp_block CORNER=ss` runs one bench at one corner without mismatch. `make patterns` rewrites the generated driver patterns (benches/*_pattern.inc) from benches/pattern.py.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; it supplies the kit's models and corners, runs every bench and holds each figure to the locked limits. Only a last line of SIGNOFF PASS is signed off. While rows or parts stay in signoff/pending, the last line is SIGNOFF OPEN. |
| ngspice | every simulation, started by signoff |
| SKY130 kit ($PDK_ROOT/sky130A) | g5v0d10v5 transistors and res_high_po resistors |
| Python 3 with pytest | the link and delay measurements and their tests |

The whole of `.ci/run` took 295 s to 356 s of wall time in three runs on 8 cores in a fresh clone, nearly all of it in `signoff run`. `make check` prints signoff/pending before the sign-off run.

## Repository

| Path | Contents |
|---|---|
| ip/ | one subcircuit a file |
| benches/ | the locked benches (trip, iin, switching, startup, bias_startup, link), each block's own bench, the cable ladder, the driver, the pattern generator and the Python measurements |
| signoff/ | the locked limits, needlerx.toml and the pending list |
| tests/ | pytest for the measurements and patterns, with their test inputs in tests/cases/ |
| doc/ | design review table and design notes |

The cable is a ladder of 20 sections for 4 m of cat5e (100 ohm, 52 pF/m, 0.52 uH/m, 0.19 ohm/m loop) after An RS-485 Transceiver in a Silicon Carbide CMOS Process, Sec. 3.3.3, terminated in 120 ohm at the receiver. The driver has 5 ns edges and 27 ohm per side, and gives +-1.5 V at the pins.
