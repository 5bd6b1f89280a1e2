# Review findings and their state

The plan's review (doc/design_review.rst) found eleven faults, R1 to R11, and a second reading added
C1. The table below gives, for each, the test or run that shows it in the current design and its
state. Figures are from the schematic unless marked otherwise, and name the run that made them.
Since int1 is drawn, every bench that holds it simulates its extraction with the other blocks as
schematics; such figures are marked extracted.
`signoff sim B --corner C` stands for `signoff sim signoff/sdm.toml B --corner C`.

| # | finding | shown by | state |
|---|---|---|---|
| R1 | x1 swings +/-0.55 V per side at -6 dBFS | `ota1_dc` at four corners (row ota1_gain_edge, 50 dB at +/-0.55 V per side); `make sim CORNER=ss VDD=1.62 TEMP=-40`; the `model` bench, whose int1 takes ota1's secant gain against output and clip level from ota1_dc at each corner | open for ota1_gain_edge: 53.3 dB at ss_cold but 35.0 dB at ss_hot (doc/failures.md 14); the model's x1 peaks near 1.07 V at ss_hot, and with the summing node corrected (M1) the edge gain costs no measurable SNDR there (81.26 dB with the gain held at 69 dB against 81.47 dB with the curve, int1 extracted) |
| R2 | the ideal loop gives 84.5 dB by itself | `tests/test_loop.py` (ideal loop through the SNDR code, 84.5 +/- 1.5 dB); `tests/test_model.py` (the SystemVerilog model at model/ideal.params, 2^16 bits through the same code, and bit for bit against the ideal loop over 2^12 bits) | closed; the model with each corner's figures meets model_sndr at every corner (README, final CI run) |
| R3 | a PMOS pair at VCM is off | `ota1_op` at four corners: VTP 0.44 to 0.59 V from the bias replica, tail margin at least 0.30 V (ss_cold) | closed |
| R4 | standard-threshold gates starve near VDD/2 | `tgate_ron` at four corners (rows switch_ron_*): sampling gate at most 860 Ohm, loop switches at most 280 Ohm (ss_cold, ss_hot) | closed |
| R5 | frozen loop benches float or step silently | `ota1_loop`, `ota2_loop`: switched-capacitor average paths, a 10 mV operating-point check that stops the run, DC gain from the OTA's own transfer; without the averaging paths the run printed an error and no figures (tt, once, outside CI) | closed, with one difference from the plan: the operating point may use gmin and source stepping (never a transient operating point), because Newton alone does not converge for the bias block from a zero start |
| R6 | the hold phase is an unmeasured loop | `ota1_loop`, `ota2_loop` in the P1 state (rows *_hold_*_pm, 45 degrees) | closed |
| R7 | a final value taken at the end of P2 passes a slow OTA | `int1_step` (final value after 1 us of P2, last exit from 0.6 mV, step within 0.6 V +/- 1%); `tests/test_settle.py` (18 ns exponential); the planted fault tests/faults/bias_reference_wide.patch (VBP's reference diode as wide as ota1's top sources, every VBP mirror at a third of its current) | closed: int1_settle reads 158.8 ns at tt under the fault (`signoff sim int1_step --corner tt` on a patched copy); the same copy's model bench fits 13.9 V/us and a 34.2 ns time constant, against 48.8 V/us and 4.1 ns, and gives 42.7 dB SNDR against 82.0 dB; as a [[fault]] aimed at int1_settle it was a miss while int1_step's measurement refused its step at ss_hot (-0.6108 V); the measurement now prints the step's size as its own figure, and the same patched copy reads 189.6 ns at ss_hot (M3) |
| R8 | kick plus a step from the swing's edge rails ota1 | `int1_step` at four corners, steps of both signs from about +/-1.08 V differential, with the kick printed (kick_v) | closed: at ss_cold the kick takes x1 0.506 V differential past its start on the schematic and 0.462 V on the extraction (`signoff sim int1_step --corner ss_cold`, with and without `--schematic`) |
| R9 | the model cannot fail against int1 at a whole phase | the `model` bench: end-of-phase values of the model's int1 and the extracted int1 on two 0.6 V steps from the swing's edges, windows of 10, 20 and 40 ns and whole, in Verilator and Icarus | open: the cut windows miss by 3.0 to 3.9% after the fourth attempt (M2, doc/failures.md 23); on each corner's parameters an ideal integrator reads 121 to 133% and a doubled time constant 5.6 to 13.4%, except at ff_cold (2.69%, below the model as run there) |
| R10 | start-up can read 0 cycles for a stuck common mode | `startup` (256 cycles, final from the last 64, output and input common modes, VTP range, D toggling); `tests/test_measure.py` | closed for the bench; the planted start-up cases (IBIAS at zero, RP/RN never closing, ota1 tail halved) are not built yet |
| R11 | flicker of the folding sinks | `ota1_noise` at four corners (row ota1_flicker, 6.5 uV from 20 Hz to 20 kHz, estimate from .noise); the `model` bench carries ota1's thermal density and 1/f coefficient into the model | closed for ota1's budget; at ss_hot the corrected model gives 81.5 dB with ota1's noise and 83.0 dB without it (int1 extracted, saved run's parameters) |
| C1 | the reference's source resistance distorts through the shared Cs | row ref_source_hd3 (bench refload, ideal loop with 20 Ohm and 100 nF per pin); `model/sdm_reference.sv` with the same resistance in every model run, bit for bit against the ideal loop's reference in `tests/test_model.py` | closed by a datasheet limit of 20 Ohm |

The review of the built design (doc/design_review.rst, section 3) found M1 to M8, answered as
below. `signoff sim model --corner C` on commit b276867 ran with int1 extracted and int2 and the
comparator as schematics; the final CI run's figures, with all three drawn blocks extracted, are in
the README and the datasheet.

| # | finding | shown by | state |
|---|---|---|---|
| M1 | the model put the summing node at -x/A(x) with A the transfer's slope | `model/characterise.py` gives the secant gain, the inverse of ota1's transfer; tests/test_characterise.py and tests/test_model.py on a tanh transfer with an offset; `signoff sim model` at four corners | closed: model_sndr 81.47, 81.70, 82.70 and 81.79 dB at ss_hot, tt, ss_cold and ff_cold; with ota1's gain held at 69 dB the ss_hot parameters give 81.26 dB, so the edge gain is not the cause of the old 75.6 dB (doc/failures.md 40) |
| M2 | the cut windows miss after a kick from the swing's edge | the kick's stop and the folding nodes' recovery as one state, characterised on twelve added steps that are not compared; per-window figures of the `model` bench | open: 3.0 to 3.9% at every corner, recorded as the fourth attempt (doc/failures.md 23) |
| M3 | three planted faults printed no failing figure | int1_step prints its step's size and start as figures (rows int1_step_size, int1_step_start) and a transfer that does not settle takes the whole held phase; two drawn faults patch layout/int1.tcl and are aimed at int1_step | closed for bias_reference_wide (189.6 ns at ss_hot, `signoff sim int1_step` on a patched copy) and for the drawn faults (swapped inputs: 649 ns at tt; one Ci1 unit open: step error 10.4% at tt); the two schematic faults stay listed misses |
| M4 | int1_settle's band taken from the step | the band is the stricter of 0.1% of the step and of the final value; tests/test_settle.py in both directions | closed |
| M5 | start-up counted from a clock 1 us after the ramp | the clock starts as the ramp ends | closed: 20 cycles at ss_cold (`signoff sim startup --corner ss_cold`, int1 extracted) |
| M6 | the datasheet gave no input offset | `ota1_offset`: ota1 in int1 in P2 with a DC loop beside Ci, five mismatch seeds at tt (row ota1_offset, 8 mV) | closed: 0.79 to 1.46 mV, sigma 0.27 mV (`signoff sim ota1_offset --corner tt`) |
| M7 | the summing-node parasitic from a formula without the output load | benches/int1_node.sp measures Cp/Ci at ota1_dc's operating point in P2 | closed for int1 (0.43 to 0.57 pF against about 0.99 pF from the formula at ss_hot); int2_cp still uses the formula |
| M8 | the symmetric Hann window and three DC bins | the periodic Hann window, DC bins 0 and 1 excluded; tests/test_sndr.py | closed |

The comparison of the model with a transistor SNDR run that the model never saw was not made. `make
tone CORNER=ss VDD=1.62 TEMP=125` (benches/mod_tone.sp, 8192 bits after the warm-up, -6 dBFS at
bin 5 of 8192) was started on the extracted int1 and advanced 7.3 us of simulated time a minute on
one core, about 3.7 hours for the record, at ngspice's default tolerances. A figure at the 80 dB
level needs tighter tolerances than those, which makes it longer still, so the run was stopped and
no transistor SNDR is claimed.

## Crossings of the ranges

The short benches were run once outside CI at the crossings that the specification's ranges allow
but the locked corners do not hold. Every row they feed was met on the schematic.

| Crossing | Command | Worst figures |
|---|---|---|
| fast, hot, low supply (ff, 125 C, 1.62 V) | `signoff sim signoff/sdm.toml tgate_ron ota1_loop ota2_loop --corner ff_cold --at vdd=1.62 --at temp=125` | ota1 DM/CM margin 79.7/75.7 deg, hold 73.6/70.9 deg; ota2 hold CM 68.6 deg; ota1 gain 68.0 dB; sampling gate 355 Ohm |
| slow, cold, high supply (ss, -40 C, 1.98 V) | `signoff sim signoff/sdm.toml tgate_ron ota1_loop ota2_loop comp --corner ss_cold --at vdd=1.98` | ota2 DM margin 74.6 deg, hold CM 66.4 deg; comparator 0.75 ns; sampling gate 300 Ohm |
| slow devices, low R and C, cold (ss, 1.62 V, -40 C) | `signoff sim cross.toml B --corner ss_lowrc_cold` | ota1 DM/CM margin 74.9/73.6 deg, hold 68.8/67.9 deg; ota2 DM/CM 72.5/77.0 deg, hold 67.0/65.3 deg; ota1 gain 68.3 dB; comparator 1.31 ns; gaps 2.56/2.57 ns, P2 93.8 ns; sampling gate 860 Ohm |
| slow devices, low R and C, hot (ss, 1.62 V, 125 C) | `signoff sim cross.toml B --corner ss_lowrc_hot` | ota1 DM/CM margin 78.3/74.9 deg, hold 71.4/69.2 deg; ota2 hold CM 67.3 deg; ota1 gain 69.0 dB; comparator 1.29 ns; gaps 2.40/2.40 ns, P2 93.9 ns; top-plate switch 280 Ohm |
| fast devices, high R and C, cold (ff, 1.98 V, -40 C) | `signoff sim cross.toml B --corner ff_highrc_cold` | ota1 DM/CM margin 77.5/75.1 deg, hold 71.1/68.8 deg; ota2 hold CM 67.5 deg; ota1 gain 68.1 dB; comparator 0.56 ns; gaps 1.41/1.42 ns, P2 95.6 ns; sampling gate 200 Ohm |

The comparator and the clock generator were also run in scratch decks at ff, 125 C, 1.62 V (0.95 ns
resolve, 1.58 ns gap) and ss, -40 C, 1.98 V (0.75 ns, 2.02 ns gap).

The crossing of passives against transistors cannot be set by `signoff sim --at`, which reaches only
the supply, the temperature and parameters. It was run from a scratch configuration, cross.toml,
which is not kept in the project. It holds the `[spice]`, `[library]` and `[[bench]]` entries of
signoff/sdm.toml, no rows and three corners of its own, named in the table. B stands for each of
tgate_ron, ota1_loop, ota2_loop, comp and clkgen_phases, run one at a time. These are schematic
figures. ip/ota1.spice and ip/int1.spice were run as they stood while int1 was being drawn, without
their estimated wire loads, and ota1_loop still probed the schematic's own net names. With the wire
loads put back in a scratch copy, ota1_loop gave margins 0.3 to 1.3 deg higher at each crossing, so
ota1's figures above lean low.

The crossing gives ota2 its least margins of any corner run. At ss_lowrc_cold the differential loop
reads 72.5 deg and the hold common-mode loop 65.3 deg, against 73.9 deg (ff_cold) and 65.9 deg
(ss_cold) from `signoff sim ota2_loop --corner ff_cold` and `--corner ss_cold`. The lighter MIM load
lifts the unity-gain frequency from 35.5 to 41.1 MHz while the poles that the slow devices set
stay where they were. tgate_ron and comp hold no resistor or capacitor of the kit, so their figures
at each crossing equal those at the locked corner of the same devices, supply and temperature. The
clock generator's delay capacitors move its gaps and widths the safe way at both ends (1.41 ns at
ff_highrc_cold against 1.14 ns at ff_cold, P2 93.8 ns at ss_lowrc_cold against 93.2 ns at ss_cold).

## What the extraction of int1 added

`signoff extract signoff/int1.toml` gives each sum node about 65 fF to VSS and 9 fF to VDD (sump;
sumn has 0.8 fF to VDD), 25 fF to its own side's Cs top plate, which is the same node in P2, and
9.5 fF to the other sum node, mostly where ota1's two input lines run side by side. The schematic
had carried 15 fF per sum node as an estimate. Coupling from a sum node to any plate that moves in
P2, other than its own integrating capacitor's, is at most 1.0 fF, so the extracted a1 is 0.5004 and
0.5003 on the two sides. Each output carries about 88 fF to VSS against the 55 fF estimate, and
Magic books about 22 fF between the plates of every MIM unit (doc/failures.md 21).

The redistribution kick did not grow with it. At ss_cold, `signoff sim int1_step --corner ss_cold`
printed a kick of 0.506 V differential past x1's start on the schematic (`--schematic`, a peak of
1.588 V) and 0.462 V on the extraction. The extraction also loads the outputs more and makes every
plate about 4.5% larger, which likely outweighs the sum node's own parasitic; no run separated the
two. Settling there went from 46.3 ns to 52.0 ns.

## What the extractions of int2 and the comparator added

int2 (`signoff run signoff/int2.toml`, 54020 um2) gives an extracted a2 of 0.50049 on the p side
and 0.50034 on the n side, from Cs2 and Ci2 with the sum and top nodes' couplings to both sides'
bottom plates and outputs. Its largest change is to ota2's differential loop, whose unity-gain
frequency falls 18 to 25% (doc/failures.md 39). The margins move by less than 1.5 deg:
`signoff sim ota2_loop` gives a DM margin of 73.3 deg at ff_cold and 73.8 deg at ss_cold (73.9 and
74.8 deg on the schematic with its estimates), and the hold CM margin rises from 65.9 to 69.5 deg
at ss_cold. int1_step at ss_hot settles in 57.1 ns against 56.9 ns with int2 a schematic.

The comparator (`signoff run signoff/comp.toml`, 631 um2) loads o1 and o2 with 18.5 fF each,
0.055% apart, where the schematic had 10.7 fF. It resolves 1 mV in 1.857 ns at ss_cold against
1.179 ns as a schematic without its estimates (`signoff sim comp --corner ss_cold`, with and
without `--schematic`), 1.644 ns at ss_hot and 0.718 ns at ff_cold. The rest of the slowing is in
the cross-coupled devices' own pads and gates (doc/failures.md 36).

With int2 drawn, `signoff sim mod_dc --corner tt` took 547 s against 428 s with int2 a schematic
(int1 extracted and the comparator a schematic in both, on a busy machine), and gave 0.621 against
0.625: one
bit of 256, where the two bitstreams part at the ninth cycle of the start-up and hold the same 179
ones over all 288 cycles.
