# Review findings and their state

The plan's review (doc/design_review.rst) found eleven faults, R1 to R11, and a second reading added
C1. The table below gives, for each, the test or run that shows it in the current design and its
state. Figures are from the schematic unless marked otherwise, and name the run that made them.
`signoff sim B --corner C` stands for `signoff sim signoff/sdm.toml B --corner C`.

| # | finding | shown by | state |
|---|---|---|---|
| R1 | x1 swings +/-0.55 V per side at -6 dBFS | `ota1_dc` at four corners (row ota1_gain_edge, 50 dB at +/-0.55 V per side); `make sim CORNER=ss VDD=1.62 TEMP=-40 VIN=0 AMP=0.4 FIN=10k` | open: 53.3 dB at ss_cold but 35.0 dB at ss_hot (doc/failures.md 14); make sim at ss, 1.62 V, -40 C printed an x1 peak of 1.21 V differential over 256 cycles |
| R2 | the ideal loop gives 84.5 dB by itself | `tests/test_loop.py` (ideal loop through the SNDR code, 84.5 +/- 1.5 dB) | closed for the ideal loop; the model's SNDR row waits for the model |
| R3 | a PMOS pair at VCM is off | `ota1_op` at four corners: VTP 0.44 to 0.59 V from the bias replica, tail margin at least 0.30 V (ss_cold) | closed |
| R4 | standard-threshold gates starve near VDD/2 | `tgate_ron` at four corners (rows switch_ron_*): sampling gate at most 860 Ohm, loop switches at most 280 Ohm (ss_cold, ss_hot) | closed |
| R5 | frozen loop benches float or step silently | `ota1_loop`, `ota2_loop`: switched-capacitor average paths, a 10 mV operating-point check that stops the run, DC gain from the OTA's own transfer; without the averaging paths the run printed an error and no figures (tt, once, outside CI) | closed, with one difference from the plan: the operating point may use gmin and source stepping (never a transient operating point), because Newton alone does not converge for the bias block from a zero start |
| R6 | the hold phase is an unmeasured loop | `ota1_loop`, `ota2_loop` in the P1 state (rows *_hold_*_pm, 45 degrees) | closed |
| R7 | a final value taken at the end of P2 passes a slow OTA | `int1_step` (final value after 1 us of P2, last exit from 0.6 mV, step within 0.6 V +/- 1%); `tests/test_settle.py` (18 ns exponential) | closed for the measurement; the planted slow OTA (a third of ota1's current) is not built yet |
| R8 | kick plus a step from the swing's edge rails ota1 | `int1_step` at four corners, steps of both signs from about +/-1.08 V differential | closed |
| R9 | the model cannot fail against int1 at a whole phase | the model bench (shortened windows) | not built yet (signoff/pending: model) |
| R10 | start-up can read 0 cycles for a stuck common mode | `startup` (256 cycles, final from the last 64, output and input common modes, VTP range, D toggling); `tests/test_measure.py` | closed for the bench; the planted start-up cases (IBIAS at zero, RP/RN never closing, ota1 tail halved) are not built yet |
| R11 | flicker of the folding sinks | `ota1_noise` at four corners (row ota1_flicker, 6.5 uV from 20 Hz to 20 kHz, estimate from .noise) | closed for ota1's budget; the model's SNDR at ss_hot waits for the model |
| C1 | the reference's source resistance distorts through the shared Cs | row ref_source_hd3 (bench refload, ideal loop with 20 Ohm and 100 nF per pin) | closed by a datasheet limit of 20 Ohm; the model's DAC with that resistance is not built yet (signoff/pending: model) |

## Crossings of the ranges

The short benches were run once outside CI at two crossings that the specification's ranges allow
but the locked corners do not hold. Every row they feed was met on the schematic.

| Crossing | Command | Worst figures |
|---|---|---|
| fast, hot, low supply (ff, 125 C, 1.62 V) | `signoff sim signoff/sdm.toml tgate_ron ota1_loop ota2_loop --corner ff_cold --at vdd=1.62 --at temp=125` | ota1 DM/CM margin 79.7/75.7 deg, hold 73.6/70.9 deg; ota2 hold CM 68.6 deg; ota1 gain 68.0 dB; sampling gate 355 Ohm |
| slow, cold, high supply (ss, -40 C, 1.98 V) | `signoff sim signoff/sdm.toml tgate_ron ota1_loop ota2_loop comp --corner ss_cold --at vdd=1.98` | ota2 DM margin 74.6 deg, hold CM 66.4 deg; comparator 0.75 ns; sampling gate 300 Ohm |

The comparator and the clock generator were also run in scratch decks at ff, 125 C, 1.62 V (0.95 ns
resolve, 1.58 ns gap) and ss, -40 C, 1.98 V (0.75 ns, 2.02 ns gap). The crossing of passives against
transistors (slow devices with low capacitors and resistors, fast devices with high ones) was not
run, because `signoff sim --at` sets only the supply, the temperature and parameters.
