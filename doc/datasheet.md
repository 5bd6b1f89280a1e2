# sdm2: second-order sigma-delta modulator on SKY130

## 1. Description

sdm2 is a second-order, single-bit, discrete-time sigma-delta modulator for the SKY130 process. It
is fully differential, built from switched capacitors in a cascade of integrators with distributed
feedback (CIFB), and clocked at 5.12 MHz with an oversampling ratio of 128 for a 20 kHz band. It is
the converter core of an audio and sensor-band ADC channel, and a sinc3 decimator by 128 turns its
bitstream into 22-bit words at 40 kHz.

The loop has two delaying integrators, each with one sampling capacitor shared between the input and
the feedback, so the bit density follows the input exactly:

    x1[n+1] = x1[n] + a1 (u[n] - v[n] Vref)      a1 = Cs1/Ci1 = 1.5 pF / 3 pF
    x2[n+1] = x2[n] + a2 (x1[n] - v[n] Vref)      a2 = Cs2/Ci2 = 0.5 pF / 1 pF
    v[n]    = sign(x2[n])                          mean bit = (1 + u/Vref) / 2

Each integrator has a folded-cascode OTA with switched-capacitor common-mode feedback, sized by the
gm/Id partial-slewing method of "gm/Id-based optimal slew rate and GBW of OTAs in DT sigma-delta
modulators" (sections II and III) in `sizing/`. The comparator is a StrongARM stage with an SR latch,
the clock generator gives two non-overlapping phases with delayed copies, and a bias block mirrors
every current from one 10 uA input. Both integrators (int1, int2) and the comparator are drawn and
extracted; the bias block, the clock generator and the DAC driver are schematics.

## 2. Changes from the published design

sdm2 carries the 1.8 V modulator of that paper (section IV: a 1 MHz clock, folded-cascode OTAs with
beta near 1.1 and the pair at gm/Id near 9) to SKY130 at five times its clock. The table lists what
changed and why.

| Item | Published | sdm2 | Reason |
|---|---|---|---|
| Process, supply | 180 nm, 1.8 V | SKY130, 1.62 to 1.98 V | the kit on hand |
| Clock, band | 1 MHz | 5.12 MHz, OSR 128, 20 kHz | an audio band from a second-order loop |
| Loop coefficients | a1 = 0.8, a2 = 0.5, c1 = c2 = b = 1 | both integrator gains 0.5, one Cs shared by input and feedback | the bit density follows the input exactly, and x1 stays within +/-0.55 V per side at -6 dBFS |
| Reference | Vref = VDD/2 = 0.9 V | 0.8 V differential, REFP/REFN = VCM +/- 0.4 V from outside | the shared Cs draws a signal-dependent charge each P2, so the reference's source resistance becomes a limit (section 4) |
| OTA input common mode | not stated | VTP, a designed top-plate voltage from a replica of pair and tail in the bias block | SKY130's pfet_01v8 has a threshold near 1.06 V (1.17 V at -40 C), so a PMOS pair at VCM = 0.81 V is off |
| Switches | not stated | low-threshold CMOS gates near VDD/2, PMOS to REFP, NMOS to REFN | standard-threshold gates have a dead zone around VDD/2 at 1.62 V, -40 C |
| Folding sinks | not stated | a 913/1 um device over a 913/7 um one per side | SKY130's NMOS flicker noise |
| Capacitors | not stated | cap_mim_m3_1 units of 0.5 pF, common centroid | the kit's MIM capacitor |

## 3. Pins

The modulator's top cell, `sdm` in `ip/sdm.spice`, has these pins.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential analog input, common mode VDD/2 |
| REFP, REFN | input | reference, VCM + 0.4 V and VCM - 0.4 V |
| VCM | input | common mode, VDD/2 |
| IBIAS | input | 10 uA sunk into the pin |
| CLK | input | 5.12 MHz clock, P1 (sampling) while high |
| D | output | bitstream, 1 for +Vref feedback, valid from 20 ns after CLK rises to the next rise |

The decimator, `sinc3` in `rtl/sinc3.sv`, has these ports.

| Port | Direction | Function |
|---|---|---|
| clk | input | the modulator's CLK; every register takes the falling edge |
| rst_n | input | synchronous reset, active low |
| bit_in | input | the modulator's D |
| word[21:0] | output | unsigned sinc3 output, 2^20 at zero input, 2^21 at full scale |
| word_valid | output | high for one clock cycle every 128, when word changes |

## 4. Operating conditions

The figures in section 5 hold under these conditions.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Clock frequency | | 5.12 | | MHz |
| VCM | | VDD/2 | | V |
| REFP - REFN | | 0.8 | | V |
| REFP, REFN source resistance, 20 Hz to 20 kHz | | | 20 | Ohm |
| REFP, REFN decoupling | 100 | | | nF |
| IBIAS | | 10 | | uA |
| Input, peak differential, full scale (0 dBFS) | | 0.8 | | V |

The shared sampling capacitor draws Cs1 (Vref/2 - v u/2) from each reference pin in every P2. Behind
20 Ohm with 100 nF the third harmonic stays at -99.6 dBc at -6 dBFS; 200 Ohm raises it to -79 dBc
(ideal loop, `python3 -m model.refload --ohm 200`).

## 5. Characteristics

The figures below are the worst over the corners that each row runs at, from `signoff run` on
`signoff/sdm.toml`, `int1.toml`, `int2.toml` and `comp.toml` in the final CI run (`.ci/run` on a
clean clone of commit 75f1c91 with an empty HOME), read from its run folders once every row had
run, 46 minutes after it started; its planted faults were still running when this was written. The corners are tt (1.8 V, 27 C),
ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), with resistors and
capacitors at their high values at the slow corners and low at the fast one. int1, int2 and the
comparator are simulated from their extractions (capacitance only) wherever a bench holds them,
with the other blocks as schematics.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| ota1_dc_gain | >= 55 dB | 68.2 dB | ff_cold | extracted int1, int2, comp |
| int1_settle | <= 90 ns | 58.6 ns for steps from the swing's edges toward zero | ss_hot | extracted int1, int2, comp |
| ota1_dm_pm, ota1_cm_pm | >= 60 deg | 72.2, 72.8 deg | ff_cold, ff_cold | extracted int1, int2, comp |
| ota2_dm_pm, ota2_cm_pm | >= 60 deg | 73.5, 78.1 deg | ff_cold, ff_cold | extracted int1, int2, comp |
| ota1_hold_dm_pm, ota1_hold_cm_pm | >= 45 deg | 66.2, 68.9 deg | ff_cold, ff_cold | extracted int1, int2, comp |
| ota2_hold_dm_pm, ota2_hold_cm_pm | >= 45 deg | 68.6, 69.8 deg | ff_cold, ss_cold | extracted int1, int2, comp |
| comp_resolve | <= 4 ns | 1.86 ns | ss_cold | extracted comp |
| bit_mean | 0.625 +/- 0.01 | 0.6250 | ff_cold | extracted int1, int2, comp |
| bit_mean_mismatch (5 seeds) | 0.625 +/- 0.01 | 0.6250 | tt | extracted int1, int2, comp, with mismatch |
| dc_transfer_neg, _zero, _pos | 0.25, 0.5, 0.75 +/- 0.01 | 0.2500, 0.5000, 0.7500 | tt | extracted int1, int2, comp |
| startup | <= 32 cycles | 24 cycles | ss_hot | extracted int1, int2, comp |
| power | <= 2.4 mW | 0.691 mW | tt | extracted int1, int2, comp |
| sizing_gbw, sizing_sr | <= 15 % | 11.0, 2.4 % | | calculation |
| model_sndr | >= 80 dB | 81.62 dB | tt | model with each corner's figures, extracted int1, int2, comp; estimate from .noise |
| model_sndr_stretch (prints, gates nothing) | >= 88 dB | 81.62 dB, missed | tt | model |
| model_int1, model_int1_icarus | <= 1 % | 3.26, 3.26 %, missed | ss_cold | model against extracted int1 |
| decim_failures, decim_words | 0, >= 64 | 0, 125 | | logic, Verilator |
| decim_reset | 0 | 0 | | logic, Icarus Verilog |
| decim_setup_slow, decim_hold_slow | >= 0 ns | 67.6, 0.73 ns | | flow, ss -40 C 1.60 V, 5% derate |
| decim_setup_fast, decim_hold_fast | >= 0 ns | 74.9, 0.16 ns | | flow, ff -40 C 1.95 V, 5% derate |
| decim_routed | 0 | 0 | | flow |

A step that ends at the swing's edge settles more slowly and is not covered by this figure.

The project adds rows of its own, from the plan's budgets, its reviews and the layouts, in the same
run.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| int1_area, int2_area, comp_area | <= 100000, 60000, 1000 um2 | 88128, 54020, 631 um2 | | layout |
| int1_cin_match, int2_cin_match | <= 0.1 % | 0.035, 0.067 % | ff_cold | extracted block alone, p/n input capacitance in P1 |
| comp_out_cmatch | <= 0.5 % | 0.057 % | ff_cold | extracted comp alone, o1 against o2 in reset |
| int1_step_size, int1_step_start | <= 1 %, <= 0.08 V | 0.43 %, 0.008 V | ff_cold, ff_cold | extracted int1, int2, comp |
| ota1_offset (5 seeds) | <= 8 mV | 1.46 mV | tt | extracted int1, int2, comp, with mismatch |
| ref_source_hd3 | <= -95 dBc | -99.6 dBc | | calculation, ideal loop with 20 Ohm per reference pin |
| switch_ron_sample | <= 1000 Ohm | 860 Ohm | ss_cold | schematic |
| switch_ron_top, _refp, _refn | <= 300 Ohm | 280, 276, 276 Ohm | ss_hot | schematic |
| ota1_gain_edge | >= 50 dB | 35.1 dB, missed | ss_hot | extracted int1, int2, comp |
| ota1_headroom | >= 0.05 V | 0.063 V | ss_cold | extracted int1, int2, comp |
| ota1_flicker | <= 6.5 uV | 6.41 uV | ss_hot | extracted int1, int2, comp, estimate from .noise |
| clock_gap12, clock_gap21 | >= 1 ns | 1.14, 1.15 ns | ff_cold | schematic |
| clock_p2_width | >= 92 ns | 93.2 ns | ss_cold | schematic |

The same run's mod_dc at tt draws 4.38 uA on average from REFP into the modulator and returns
4.07 uA through REFN, while VCM supplies 4 nA, beside 0.691 mW from the supply. ota1's
input-referred offset in the integrating phase, which Cs1 carries into x1 as the modulator's input
offset, reads 0.79 to 1.46 mV over five mismatch seeds at tt (row ota1_offset; the bit mean of 256
resolves only 6.25 mV). Switch charge injection under mismatch is not part of that figure.

The model bench characterises the blocks at each corner. Its figures at the four corners are
listed below, from the same run; they feed the model and are not rows.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ota1 gain at balance (dB) | 69.3 | 69.0 | 68.2 | 68.2 |
| ota1 clip level, differential (V) | 1.52 | 1.27 | 1.39 | 1.75 |
| int1 summing-node parasitic (pF) | 0.52 | 0.48 | 0.43 | 0.57 |
| int1 closed-loop time constant (ns) | 4.21 | 6.16 | 5.25 | 3.54 |
| int1 slew rate at balance, falling (V/us) | 48.9 | 44.5 | 44.1 | 53.7 |
| int1 kick stop knee, width (V) | 1.21, 1.10 | 0.98, 1.04 | 1.19, 0.64 | 1.50, 0.91 |
| int1 kicked slew rate at 1 V, falling (V/us) | 43.5 | 34.5 | 39.1 | 48.4 |
| int2 time constant (ns) | 4.92 | 6.82 | 4.74 | 2.84 |
| ota2 gain at balance (dB) | 69.2 | 69.0 | 68.2 | 68.2 |
| ota1 thermal density, input (nV/rtHz) | 17.0 | 20.7 | 13.3 | 13.9 |
| ota1 1/f noise, 20 Hz to 20 kHz (uV) | 6.26 | 6.41 | 5.84 | 6.00 |
| comparator delay at 1 mV (ns) | 1.09 | 1.64 | 1.86 | 0.72 |
| comparator regeneration (ps) | 81 | 116 | 237 | 47 |
| comparator offset, worst of 5 seeds; sigma (mV) | -2.83, 1.64 | -3.12, 1.93 | -3.59, 1.77 | -2.85, 1.85 |
| comparator hysteresis at that seed (mV) | 0.06 | -0.36 | -1.72 | -0.05 |
| x1 peak, -6 dBFS (V) | 1.096 | 1.088 | 1.093 | 1.088 |
| int1 error, worst window (%) | 2.56 | 3.07 | 3.26 | 1.90 |
| SNDR at 1, 5, 15 kHz (dB) | 82.2, 82.4, 81.6 | 82.1, 81.9, 81.7 | 83.5, 83.2, 83.8 | 82.5, 83.0, 82.2 |

With the summing node at the inverse of ota1's transfer, model_sndr is met at every corner. ota1's
gain falls to 35 dB at the swing's edge at ss_hot (row ota1_gain_edge), but the node sits at only a
few mV there, and the same model with the gain held at its 69 dB middle gives 81.26 dB against
81.47 dB with the curve (a rerun of `signoff sim model --corner ss_hot` parameters with int1
extracted, outside CI). The earlier 75.6 dB came from the model's slope reading of the transfer,
not from the circuit.

The model's int1 agrees with the extracted int1 within 0.3% over the whole integrating window at
every corner, but not in the windows cut to 20 and 40 ns, where it misses by 1.9 to 3.3% (row
model_int1, doc/failures.md 23).

## 6. Typical curves

The first two curves come from the model at tt, 1.8 V and 27 C (`make sndr CORNER=tt` on commit
d7d63b2, the blocks characterised on their own netlists with int1, int2 and the comparator
extracted); the other two from the final CI run's transistor benches. `make plots` writes every one
of them with `doc/plots/curves.py` from those runs' files, and the layouts with
`doc/plots/layout.py`.

![Spectrum at -6 dBFS](sndr_spectrum.png)

*Output spectrum, 1 kHz at -6 dBFS, 2^16 bits, periodic Hann window (model, tt; 82.30 dB SNDR in
20 kHz).*

![SNDR against input level](sndr_level.png)

*SNDR in 20 kHz against the level of a 1 kHz tone (model, tt). The peak is 83.1 dB at -3 and
-2 dBFS; the loop holds 82.8 dB at -1 dBFS and overloads at full scale (49.8 dB). SNDR reaches 0 dB
near -90 dBFS.*

![int1 step](int1_step.png)

*x1 after 0.6 V steps of both signs from the swing's edges, P2 held (int1, int2 and the comparator
extracted, int1_step at ss_hot, the slowest corner: 58.6 ns to 0.1% of the final value).*

![ota1 loop gain](ota1_loop.png)

*ota1's integrating-phase loop gain in int1, differential and common mode (int1, int2 and the
comparator extracted, ota1_loop at ff_cold, the corner of least phase margin: 72.2 and 72.8 deg).
Below about 10 kHz the differential loop falls because the bench replaces the switched capacitors
that set the DC levels by their average resistances.*

## 7. Behavioural model

The model in `model/` is SystemVerilog with real-valued ports, one module a block, and runs in
Verilator and Icarus Verilog. It is discrete in time, one evaluation a clock cycle, and its modules
are listed below.

| Module | What it holds |
|---|---|
| sdm_integrator | step a (u - fb); final value from charge conservation with the summing node at the inverse of the OTA's DC transfer (its secant gain against output level) and the node's parasitic; the redistribution kick up to a fitted stop, slewing at a rate against output level and direction that moves toward slower kicked rates by the share of the kick that the stop cut off, then linear settling with the closed-loop time constant (equations 1 to 3 of the partial-slewing paper), evaluated every 50 ps up to the end of the integrating window; clip on the final value |
| sdm_reference | REFP and REFN behind 20 Ohm with 100 nF, charged by both integrators' sampling capacitors each P2 |
| sdm_comparator | offset, hysteresis, regeneration delay against the input, a late decision keeping the last bit |
| sdm_noise | kT/C of Cs1 (4kT/Cs1 each cycle), ota1's thermal noise over the closed loop's noise bandwidth, and its 1/f noise as 13 seeded first-order processes |
| sdm_model, tb_sdm, tb_int1 | the loop, a coherent-sine testbench writing the bitstream, and int1 alone |

The `model` bench (`model/bench.py`, through `model/characterise.py`) characterises the blocks at each
corner on the corner's own netlist, with int1 extracted:

- ota1's secant gain against output level and its clip level, from its DC transfer
  (benches/ota1_dc.sp);
- int1's summing-node parasitic, from the outputs' and the references' transfer to the node at
  ota1_dc's operating point in P2 (benches/int1_node.sp);
- int1's redistribution kick, delay, time constant and slew rates against output level, fitted to
  the integrating phases of benches/model_steps.sp: two 0.6 V steps about the centre and four
  0.36 V steps at the swing's edges for the free rates, and 0.48 and 0.72 V steps from either edge
  for the kick's stop, the recovery and the kicked rates, none of them a compared step;
- int2's figures from its two largest steps in the same run, and ota2's gain at balance from its
  `.tf` (benches/ota2_loop.sp); int2's clip is not simulated and is taken 0.2 V from each rail,
  and its summing-node parasitic still comes from the fitted kick;
- ota1's input-referred thermal density and 1/f coefficient, from `.noise` (benches/ota1_noise.sp);
  every SNDR that uses them is an estimate from `.noise`;
- the comparator's delay at 1 mV and its regeneration time constant, from benches/comp.sp at 1 and
  10 mV, and its thresholds on a slow triangle (benches/comp_trip.sp, 0.1 mV a cycle) at five fixed
  mismatch seeds: the model takes the seed with the largest offset, with that seed's hysteresis.

The model then runs 2^16 bits at -6 dBFS at 1, 5 and 15 kHz, with a fixed seed for each, and the
SNDR of each comes from the Hann-windowed FFT in `model/sndr.py`. The same bench runs int1 alone
through model_steps.sp's cycles, from the transistors' own start value, and compares its
end-of-phase output with the extracted int1's on the two 0.6 V steps from the swing's edges (cycles
7 and 13), with the integrating window cut to 10, 20 and 40 ns and whole (int1_err_pct in
Verilator, int1_err_icarus_pct in Icarus). Both are timed from P2's rise. The model's phase is
cut short; the extracted int1's is not, and its value is read 10, 20 and 40 ns into the full phase
and where P2 falls, so the charge that opening switches inject enters only the whole window.

`make sndr CORNER=ff` runs the same characterisation and model at a process corner, 1.8 V and 27 C
unless VDD and TEMP are given, prints the SNDR of each tone and the worst, and writes the spectrum
and the SNDR-against-level sweep of the 1 kHz tone under build/sndr/.

## 8. Decimator

`rtl/sinc3.sv` is a sinc3 decimator by 128 in Hogenauer form: three integrators at the bit rate and
three combs at the word rate, every register modulo 2^22. Its word k is the convolution of the bits
sampled at falling edges k-384 to k-3 with the 382-tap sinc3 response (three 128-long boxcars).

Its testbench `rtl/sinc3_tb.sv` (Verilator) feeds it the model's bitstream at -6 dBFS (model/ideal.params,
2^14 bits, kT/C noise at 125 C), changing the bit 20 ns after each rising edge as the modulator
does, and checks every word against a direct convolution that the testbench computes from its own
copy of the bits. Registers that reset leaves alone start at random values. The first three words
are skipped because their windows reach back before the reset ends. `rtl/sinc3_reset_tb.sv` (Icarus
Verilog) starts from unknown state, applies the reset and counts every output bit that is unknown at
a falling edge afterwards.

`flow/` takes sinc3 through OpenROAD's stock flow for sky130hd on a 180 x 180 um die (core 47% used,
1363 standard cells after routing, 162 of them flip-flops), then times the routed design at the slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners one at a time, with its extracted
parasitics and a 5% derate on cell and net delays. The cold slow view is the slower one at 1.60 V.
The library has no plain falling-edge flip-flop, so synthesis puts an inverter on the clock of each
register (176 clock inverters).

The same CI run gave these figures for the decimator.

| Figure | Value |
|---|---|
| Words checked against the convolution, failures | 125, 0 |
| Unknown output bits after reset (Icarus Verilog) | 0 |
| Setup and hold slack, slow corner, 5% derate | 67.6 ns, 0.73 ns |
| Setup and hold slack, fast corner, 5% derate | 74.9 ns, 0.16 ns |
| Violations left by the detailed router | 0 |
| Flow run time | about 2 minutes on 2 cores |

## 9. Layout

Three blocks are drawn from the kit's device generators by Magic scripts that share the primitives
of `layout/draw.tcl`. Each passes DRC in KLayout and in Magic's full rules and matches in LVS in its
own configuration (`signoff run signoff/int1.toml`, `int2.toml`, `comp.toml`). The areas below are
signoff's figures from those runs.

| Block | Script | Size | Area |
|---|---|---|---|
| int1: ota1, CMFB, Cs1/Ci1 array (18 units of 0.5 pF), switches | layout/int1.tcl | 309.2 x 285.0 um | 88,128 um2 |
| int2: ota2, CMFB, Cs2/Ci2 array (6 units), switches | layout/int2.tcl | 215.2 x 251.0 um | 54,020 um2 |
| comp: StrongARM, buffers, SR latch | layout/comp.tcl | 19.0 x 33.2 um | 631 um2 |

Each array is common-centroid inside a ring of dummies, with quiet and moving plates routed in
opposite shielded channels. The comparator is mirror-symmetric about its vertical axis with its
input pair common-centroid. Their layouts follow, from `make plots` (doc/plots/layout.py).

![int1 layout](int1_layout.png)

![int2 layout](int2_layout.png)

![comparator layout](comp_layout.png)

## 10. Open items

These rows and faults are not met and stay listed in `signoff/pending` with their figures.

| Item | State |
|---|---|
| ota1_gain_edge | 35.1 dB at ss_hot against 50 dB: ota1's folding sink and top sources lack headroom at 125 C; three design attempts are recorded (doc/failures.md 14). The corrected model shows no measurable SNDR cost from it (section 5) |
| model_int1, model_int1_icarus | 1.9 to 3.3% in the 20 and 40 ns windows against 1% (final CI run), after the fourth attempt (doc/failures.md 23); the whole window agrees within 0.3% |
| fault int1_inputs_swapped, fault ota1_single_sink | schematic patches to int1 and ota1, which the simulated extraction no longer reads; ota1_loop stops with no value. The drawn counterpart of the first, a patch to layout/int1.tcl, is caught by int1_settle |

No transistor SNDR run stands beside the model's. `make tone` runs one (8192 bits at -6 dBFS), but
at ss_hot on one core it advanced 7.3 us of simulated time a minute at ngspice's default
tolerances, about 3.7 hours for the record, and a figure at the 80 dB level needs tighter
tolerances, so it was stopped. Antenna and density rules were not run on the drawn blocks. Magic
books about 22 fF between the plates of every MIM unit, which makes each extracted Cs and Ci about
4.5% larger than on silicon and leaves a1 and a2 alone. int2's summing-node parasitic in the model
still comes from the fitted kick.
