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
every current from one 10 uA input. The first integrator (int1) is drawn and extracted; the other
blocks are schematics.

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

FIGURES

## 6. Typical curves

CURVES

## 7. Behavioural model

The model in `model/` is SystemVerilog with real-valued ports, one module a block, and runs in
Verilator and Icarus Verilog. It is discrete in time, one evaluation a clock cycle.

| Module | What it holds |
|---|---|
| sdm_integrator | step a (u - fb); final value from charge conservation with the OTA's gain against output level and the summing node's parasitic; the redistribution kick, slewing at a rate against output level and direction, then linear settling with the closed-loop time constant (equations 1 to 3 of the partial-slewing paper), evaluated every 50 ps up to the end of the integrating window; clip |
| sdm_reference | REFP and REFN behind 20 Ohm with 100 nF, charged by both integrators' sampling capacitors each P2 |
| sdm_comparator | offset, hysteresis, regeneration delay against the input, a late decision keeping the last bit |
| sdm_noise | kT/C of Cs1 (4kT/Cs1 each cycle), ota1's thermal noise over the closed loop's noise bandwidth, and its 1/f noise as 13 seeded first-order processes |
| sdm_model, tb_sdm, tb_int1 | the loop, a coherent-sine testbench writing the bitstream, and int1 alone |

The `model` bench (`model/bench.py`, through `model/characterise.py`) characterises the blocks at each
corner on the corner's own netlist, with int1 extracted:

- ota1's gain against output level and its clip level, from its DC transfer (benches/ota1_dc.sp);
- int1's redistribution kick, delay, time constant and slew rate against output level, fitted to
  the integrating phases of benches/model_steps.sp: two 0.6 V steps about the centre and four
  0.36 V steps at the swing's edges;
- int2's figures from its two largest steps in the same run, and ota2's gain at balance from its
  `.tf` (benches/ota2_loop.sp); int2's clip is not simulated and is taken 0.2 V from each rail;
- ota1's input-referred thermal density and 1/f coefficient, from `.noise` (benches/ota1_noise.sp);
  every SNDR that uses them is an estimate from `.noise`;
- the comparator's delay at 1 mV and its regeneration time constant, from benches/comp.sp at 1 and
  10 mV; its offset and hysteresis are not measured and are set to 0.5 mV and 1 mV, the widest
  pair with which comp.sp's bench still resolves +/-1 mV after a decision of the other sign.

The model then runs 2^16 bits at -6 dBFS at 1, 5 and 15 kHz, with a fixed seed for each, and the
SNDR of each comes from the Hann-windowed FFT in `model/sndr.py`. The same bench runs int1 alone
through model_steps.sp's cycles, from the transistors' own start value, and compares its
end-of-phase output with the extracted int1's on the two 0.6 V steps from the swing's edges (cycles
7 and 13), with the integrating window cut to 10, 20 and 40 ns and whole (int1_err_pct in
Verilator, int1_err_icarus_pct in Icarus).

`make sndr CORNER=ff` runs the same characterisation and model at a process corner, 1.8 V and 27 C
unless VDD and TEMP are given, prints the SNDR of each tone and the worst, and writes the spectrum
and the SNDR-against-level sweep of the 1 kHz tone under build/sndr/.

## 8. Decimator

`rtl/sinc3.sv` is a sinc3 decimator by 128 in Hogenauer form: three integrators at the bit rate and
three combs at the word rate, every register modulo 2^22. Its word k is the convolution of the bits
sampled at falling edges k-384 to k-3 with the 382-tap sinc3 response (three 128-long boxcars).

DECIMATOR

## 9. Layout

int1 (ota1 with its CMFB, the Cs1/Ci1 array and the switches) measures 309.2 x 285.0 um
(88,128 um2), drawn by `layout/int1.tcl` from the kit's device generators. The array holds 18 MIM
units of 0.5 pF (Cs 3 and Ci 6 per side) in common centroid inside a ring of dummies, with quiet and
moving plates routed in opposite shielded channels. DRC is clean in KLayout and in Magic's full
rules, and LVS matches (66 devices, 27 ports) in `signoff run signoff/int1.toml`.

![int1 layout](int1_layout.png)

*int1's layout, from `make plots` (doc/plots/layout.py) on build/layout/int1.gds.*

## 10. Open items

OPEN
