# Design failures

Each entry gives what failed, its cause and the fix, with the run that showed it. Runs named
`signoff sim` are schematic simulations of the bench at the corner given.

## 1. Clock bench stopped at ss_cold with "Timestep too small"

`signoff sim signoff/sdm.toml clkgen_phases` stopped at ss_cold on `vclk#branch` at 215.3 ns, with a
step of 2.5e-23 s. The clock was low for 97.35 ns with 0.3 ns edges, which is 4867.5 steps of 20 ps.
Accumulated rounding left the last time point 1.8e-20 s short of the next clock edge, and ngspice
forced a step of that size, in which nothing converged. The circuit was not involved, since the same
deck passes with 10, 15, 25 and 50 ps steps. The bench now uses 0.2 ns edges and a half-period high
time, which puts every flat part on a non-half-integer number of steps. The first cut of the
comparator bench stopped the same way (a 1.9125 ns gap at a 5 ps step), and its source edges now sit
on a 6.25 ps grid with a 6.25 ps step.

## 2. Comparator hysteresis of 0.25 to 0.5 mV

The first comparator showed a decision threshold that moved by up to 0.5 mV with the stored bit at
tt. The NAND latch loaded the StrongARM outputs by an amount that depended on its state. Two
inverters now buffer each StrongARM output, and the hysteresis is 0.02 mV.

## 3. Comparator offset too large in the first sizing

With an input pair of 10/0.9 um and latch devices at L = 0.15 um, 20 mismatch samples at tt gave a
sigma of 2.7 mV (3 sigma 8.1 mV, against an 8 mV target for the bit mean). The input pair is now
14/1 um and the latch L is 0.3 um, for a sigma of 2.03 mV over 30 samples.

## 4. Delayed phases closed too early at ff_cold

P1D and P2D fell only 0.42 and 0.40 ns after P1 and P2 at ff_cold, because the delay chains had weak
PMOS devices (wp = 1 um) and unequal edges. The chain devices are now 2/0.58 um, for 0.52 to
0.57 ns at ff_cold and up to 1.25 ns at ss_hot.

## 5. ota1 phase margin 59.5 degrees at tt

A single 713/8 um folding sink at 0.19 V carries about 3.4 pF of drain capacitance, which put a
40 MHz pole on the folding node (scratch Middlebrook injection at the probe resistors, tt). Each sink
is now a 913/1 um device stacked on a 913/7 um one. The flicker of an 8 um channel stays, the
folding node sees about 1 pF, and the margin is 78.6 degrees in the same run.

## 6. int1 ran unbiased for 15 cycles after power-up

About 75 pF of sink gates on VBN, charged from the 10 uA bench current, settled in about 4.5 us. The
bias block now has a start-up detector that charges the reference node and pulls VBP down, and VBN
has a 30 uA diode of its own. Every bias line is final 1.0 us (tt) to 1.4 us (ss_cold) after the
1 us ramp.

## 7. VBCM railed at start-up

The CMFB reference started at a rail and recovered on only 3 uA. VBCM is now clamped to VBP while
the start-up detector is active, the controlled part of the tail is half of it, and VBCM has no MIM
capacitor.

## 8. 35 mV output common-mode error

The VBCM replica's 2.4 um and 4.6 um devices fell in other model bins than the OTA's devices, so the
replica did not track. Every replica device now has the OTA's finger width (set with nf), and the
error is about 2 mV.

## 9. Output common mode 13 and 26 mV high at ss_cold

The CMFB switches injected charge into the control node, and at 0.43 V their PMOS half was off, so
nothing cancelled it. The CMFB switches are now 0.42/0.84 um lvt gates, and the error is at most
6.5 mV.

## 10. Loop switches too resistive at the slow corners

The top-plate switch reached 556 Ohm at ss_cold, and the reference switches passed 300 Ohm at
ss_hot (the limit inside the integrating loop). The top-plate switches are now nfet_01v8_lvt
10/0.15 um, and the REFP and REFN switches are wider, for at most 280 Ohm.

## 11. int2 hold-phase common-mode margin 54 degrees

ota2's light load in the hold phase made its common-mode loop too fast. A 0.1 pF capacitor from the
CMFB node to VDD now gives 60 to 62 degrees.

## 12. Model check stopped the start-up pull-up at ss, -40 C

`make sim CORNER=ss VDD=1.62 TEMP=-40` stopped in ngspice's parameter check, because the model bin of
the bias block's 0.42/20 um pfet has a negative Pclm at that corner. signoff's runs skip the model
check, so only `make sim` showed it. The pull-up is now two 0.42/10 um devices in series, which pass
the check at that corner with the same start-up (VTP 0.442 V, VBN 0.663 V at 4 us).

## 13. ota1_loop read the DC gain 10 dB low

The first cut of the loop bench averaged each CMFB refresh capacitor as a resistor of 1/(fs Cr) from
the control node to a source that followed its own output. That loaded each output with 1.95 MOhm
differentially and gave 57 to 58.6 dB where the OTA has 68 to 69 dB. A refresh capacitor draws no
lasting differential charge, because Ci holds the outputs. The bench now averages the two refresh
capacitors as one 977 kOhm resistor from the control node to a bench-only source at VBCM - VCM plus
the output common mode, and its DC gain agrees with ota1_dc's slope at balance within 0.01 dB at all
four corners.

## 14. ota1 loses its gain at the edge of the swing at ss_hot (open)

`signoff sim signoff/sdm.toml ota1_dc` gives 35.0 dB at +/-0.55 V per side at ss_hot (1.62 V,
125 C), against the plan's 50 dB, and 50 dB holds only to +/-0.91 V differential there. ss_cold
gives 53.3 dB. The upper folding sink and the top PMOS sources keep only 64 to 103 mV of Vds above
Vdsat at balance over the corners (ota1_op), and at 125 C each weak-inversion device needs about
0.12 V. Lowering the cascode bias voltages did not recover it in a scratch run. The fix is more
output headroom: lower Vdsat in the sinks and top sources (wider devices at the same current) or a
single sink device in place of the stack. Until then the row ota1_gain_edge stands in
signoff/pending, and the model must take ota1's gain curve at each corner.

Two attempts are recorded. The first lowered the cascode gate voltages in bias, in a scratch run,
and did not recover the gain. The second, in a copy of the tree, cut the output branches to 30 uA
(Id/Is 1.67), widened the input pair to 420/1 um and the lower sinks to two 961/3.5 um devices, and
ran the tail at a third of VBP's density. With `signoff sim` of ota1_dc, ota1_loop, ota1_noise and
int1_step at the four corners, it gave an edge gain of 53.8 dB at ss_hot (60.4, 63.6 and 64.2 dB at
ss_cold, tt and ff_cold) and 5.37 uV of flicker. It also slowed int1 to 86.1 ns at tt (limit 90)
and dropped ota1's DM margin to 63.0 degrees at ff_cold. It was not taken, because its current
ratio departs from the specification's beta near 1.1 and it leaves int1_settle no margin. A third
attempt, the same design with 35 uA output branches (Id/Is 1.43), gave 52.7 dB at ss_hot and 76 ns
settling, but cut ota1's DM margin to 64.8 degrees at ff_cold and its output devices' headroom to
0.036 V at ss_cold, below the ota1_headroom row's 0.05 V. It was not taken for the same beta reason,
and mod_dc at ss_cold and ff_cold, mod_sweep and the mismatch runs were not made on it.

## 15. Latch-up rule broken across ota1's folding sinks

The first DRC of ota1's layout (`signoff run` of a scratch configuration holding ota1 alone) gave
105 LU.2 markers. The folding-sink fingers are 57 um long, so most of their diffusion lay more than
15 um from a substrate tap. A p-tap strip about 1 um wide now runs between every pair of sink
stacks, and n-tap strips split the top sources and the PMOS blocks. The strips break the shared
VSS diffusion between stacks, which costs a little area.

## 16. Layout dummies counted as devices by LVS

Dummy transistors with source tied to drain but the gate on another net were compared as devices,
and LVS reported more devices in the layout than in the schematic. LVS drops a dummy only when all
its terminals are on one net. Every dummy now has gate, source and drain on one net (VSS, VDD, or
the pair's tail for the input pair's dummies, which sit on their own diffusion).

## 17. Capacitor array buses too near the bottom plates

The first DRC of the array gave 48 capm.2b_a markers in KLayout and 204 capm.11 markers in Magic.
The met3 channel buses were 0.5 um from the MIM bottom plates, where the rules ask 1.2 um from the
bottom plate and 1.34 um from the capacitor layer. The first bus is now 1.25 um from the plate and
the row pitch went from 21.0 to 22.2 um.

## 18. ota1's outline drawn at the wrong scale inside int1

ota1's boundary came out 100 x 125 um in int1 and 400 x 500 um in one standalone run, where it is
200 x 250 um. The procedure reads its box back from Magic, whose units depend on the caller's snap
setting. ota1 is now drawn at Magic's default snap, before int1 switches to internal units, and the
GDS bounding box was checked after the change.

## 19. Unequal coupling between the sampling plates of the two sides

The first extraction of int1 gave 91.9 fF between topp and botp and 95.4 fF between topn and botn,
because the p-side trunks were one row shorter than the n-side ones. Each p/n trunk pair now has the
same height, for 93.7 and 95.4 fF (`signoff extract signoff/int1.toml`).

## 20. ota1_dc took 9.5 minutes a corner on the extracted integrator

`signoff run signoff/int1.toml` spent 569 s on ota1_dc, because every point of its 401-point sweeps
ends in gmin stepping (803 notes in the run's log at tt). The schematic does the same, but with a
quarter of the devices it cost less than a minute. Newton failed from point to point with optran
off, itl2 at 500 and rshunt at 1e12 alike, in scratch runs of the tt deck. The sweeps now take
25 uV steps to 2 mV, where the gain is high, and 250 uV steps to 10 mV, where it is at most 35 dB.
At ff_cold the run takes 1 min 44 s and gives 68.18 dB at balance and 65.28 dB at the edge, as
before. At ss_hot the edge falls on the first coarse point (2.25 mV) and reads 35.05 dB, against
35.0 dB from the whole fine sweep on the schematic.

## 21. int1's gain a1 1.3% high on the extracted layout

`signoff sim signoff/sdm.toml int1_step --corner ss_cold` on the first extraction stopped on its own
step check: the down step was 0.6072 V against 0.6 V +/- 1%. Each unit's two met4 stubs crossed all
four met3 buses of its channel, and the trunks ran side by side, so each sum node coupled about
10 fF to its own side's Cs bottom plate (which adds to Cs) and 11 fF to the other side's output
(which subtracts from Ci). The extracted a1 was 0.5066 and 0.5071 on the two sides. The array now
sends top plates (quiet nets) and bottom plates (moving nets) into opposite channels, each stub
stops at its own track, VSS tracks and met4 lines shield quiet from moving wires, and the trunks
cross on met2. The same run then gave steps of -0.6019 and +0.6017 V (schematic -0.6029 and
+0.6028 V), and the extracted a1 is 0.5004 and 0.5003. About 22 fF between the plates of every unit
remains in the extraction: Magic counts the generator's met4 top plate, which lies wholly inside
capm, as met4 over met3 (a lone unit gives 22.3 fF, a bare met4 rectangle of that size 21.7 fF). It
is the same on every unit, so it leaves a1 alone, but it makes Cs and Ci about 4.5% larger in every
extracted simulation than on silicon.

## 22. The model's OTA noise referred through the wrong gain

The first run of the `model` bench at tt gave 74.9 dB SNDR. The model added ota1's sampled thermal
noise at the input scaled by (1 + a + r)/a, the noise gain that the output shows during P2, which
put 42 uV in the band. At the end of P2 the summing node carries the OTA's noise vn, so Cs leaves
with Cs vn of charge and Ci keeps a vn: the stored error is vn referred to the input, and the
(1 + a + r) vn of the output is not stored. With that factor gone, the same tt characterisation
gives 82.1, 82.4 and 81.9 dB at 1, 5 and 15 kHz (model, tests/test_model.py holds the variance).

## 23. The model's int1 misses the extraction in the cut windows (open)

`signoff sim` of the `model` bench at tt compares the model's int1 with the extracted int1 on
model_steps.sp's two 0.6 V steps from the swing's edges (cycles 7 and 13), with the integrating
window cut to 10, 20 and 40 ns and whole (the extracted int1's values read that far into a full
phase, and where P2 falls). Once the model starts from the transistors' own start
(x1 leaves the warm-up 6 mV from zero), the whole window agrees within 0.11% and 0.20%, and 40 ns
within 1.0% and 0.8%. The cut windows of 10 and 20 ns miss by up to 21%.

The extracted steps show why. After the redistribution kick the centre steps (cycles 1 and 2) slew at
about 50 V/us throughout, but a step from the edge kicks both outputs to within 0.1 V of their rails,
and then slews at 35 to 44 V/us for the next 20 ns while the folding nodes (1 pF each) recover.
The output level alone does not set that rate: at 1.3 V the 0.36 V edge step (cycle 5) slews at
44 V/us and the 0.6 V one (cycle 7) at 36 V/us. A model with one slew rate per output level and
direction, as equation (2) of the partial-slewing paper has it, cannot hold both. Three attempts,
each scored on the tt run's own waveforms:

1. Slew rate from the centre steps alone (constant), kick clipped at 1.6 V: 27.6% worst, at
   20 ns. A DC sweep of ota1's output current with its input
   overdriven by 0.3 V (a deck that was then dropped) gave 44.8 uA, flat within 0.5% to +/-1.0 V and
   within 7% to +/-1.5 V, so the slower edge slewing is not a static current limit.
2. Slew rate against output level and direction, the median slope of the fitted steps (cycles 1,
   2, 5, 6, 11, 12) at each 0.1 V level, kick clipped at the DC clip level: 21.4% at 10 ns. This
   is the model as built.
3. As 2, with the kick limited at 1.6 V (where the transient's own kick stops) in place of the DC
   clip: 9.2% at 10 ns; with no limit, 12.1% at 20 ns. No characterisation step reaches that level
   without being one of the compared steps, so the limit would be a fit to the compared data, and
   it was not kept.

Those three attempts left 36.6% at ss_hot in CI; only ff_cold, where the outputs stay off the
rails, met the row (0.73%). After the summing node was corrected (failure 40), a fourth attempt
models the kick's stop and the folding nodes' recovery as one state of int1, as the partial-slewing
model has no term for it:

4. The kick is taken whole up to a knee and then approaches knee + width exponentially; the part of
   the kick that the stop cuts off sets the share of a second, slower pair of slew curves (the
   kicked rates), 1 - exp(-cut/recovery). Knee, width and recovery come from cycles 5 and 11 and
   from twelve cycles added to model_steps.sp (0.48 and 0.72 V steps from either edge), never from
   the compared cycles 7 and 13; the ss_hot fit predicts the compared step's peak at 1.491 V
   against 1.492 V simulated. `signoff sim model` at each corner gave, down/up in %:

   | Corner | 10 ns | 20 ns | 40 ns | whole |
   |---|---|---|---|---|
   | ss_hot | 0.113 / 0.471 | 1.097 / 0.354 | 3.024 / 2.624 | 0.182 / 0.127 |
   | tt | 0.750 / 1.436 | 2.020 / 3.606 | 1.306 / 1.001 | 0.200 / 0.183 |
   | ss_cold | 0.097 / 0.030 | 0.659 / 0.737 | 3.232 / 2.943 | 0.188 / 0.165 |
   | ff_cold | 0.623 / 0.472 | 3.350 / 3.856 | 0.729 / 0.367 | 0.275 / 0.194 |

   The worst is now 3.0 to 3.9% at every corner (ff_cold went from 0.73 to 3.86%). The 40 ns misses
   at ss_hot and ss_cold come from the single-pole tail: after slewing the transistors settle
   faster than the fitted time constant gives. The 20 ns misses at tt and ff_cold are slew rates
   2 to 3 V/us off, where 1% of the step asks for 0.5 V/us. Two variants were tried on saved runs
   and not kept: free slew curves that include cycles 5 and 11 (2.98, 2.26, 3.24 and 2.89%), which
   are kicked at ss_hot, and a time constant fitted on the centre steps' tails only (2.06% at
   ss_hot, 3.18% at tt), which would also move the model's noise. Scaling the time constant by
   0.6 to 0.7 reached 1.1% at ss_hot, but only by tuning on the compared steps, so it was not kept.

model_int1 and model_int1_icarus stay pending with the CI's figures. On each corner's parameters the
planted model faults stand out except one: with the time constant doubled the comparison reads
13.4, 5.6 and 11.7% at ss_hot, tt and ss_cold but 2.69% at ff_cold, below the model as run there,
and an ideal integrator reads 121 to 133% everywhere (saved runs, outside CI).

## 24. The decimator's router slow to clear its last violations

In the first runs of `python3 -m flow.run`, with a 160 um die (61% used), the detailed router needed
slow extra passes to clear its last violations and took up to 160 s. A 180 um die with one site of
placement padding on each side of every cell routes in about 44 s with none left.

## 25. The decimator's clock period read as picoseconds in synthesis

The stock flow takes the synthesis clock target from the constraint file's `-period 195.3125` as
picoseconds, so abc worked toward a 195 ps clock. `flow/config.mk` sets
`ABC_CLOCK_PERIOD_IN_PS = 195312`.

## 26. Clock-tree dummy loads in the decimator's parasitics check

`flow/timing.tcl` fails a corner whose report has a loaded driver without parasitics. The clock
tree's dummy loads, whose outputs have no net, were counted and logged warnings; they are skipped.

## 27. model_steps with half its warm-up

To shorten the `model` bench, model_steps.sp was tried with 12 warm-up cycles in place of 24
(`signoff sim` of `model` at tt and ss_hot). The fitted time constant moved from 4.11 to 3.17 ns at
tt and from 6.09 to 5.39 ns at ss_hot, x1 left the warm-up about 0.9 mV nearer zero (-5.3 against
-6.2 mV at tt), and the SNDR moved by 0.6 and 1.3 dB. The fit on the centre steps is that sensitive
to what is still settling, so the warm-up stays at 24 cycles; the bench instead runs its short decks
beside model_steps, two ngspice runs at a time.

## 28. int1_step refused the steps it was meant to judge

Under the planted wide-reference fault, int1_step stopped at ss_hot on its own check of the step's
size (-0.6108 V against 0.6 V +/- 1%), so the fault printed no int1_settle there and counted as not
caught. Under the drawn int1 with swapped inputs it would have stopped at every corner. The
measurement now prints the step's size and start as figures, held by the rows int1_step_size and
int1_step_start, and a transfer that has not settled for good 20 ns before the record ends takes the
whole held phase as its settling time. On patched copies, `signoff sim int1_step` then printed
189.6 ns at ss_hot under the wide reference (step error 1.79%) and 649 ns at tt with the drawn
inputs swapped (step error 101%).

## 29. int1_settle's band taken from the step alone

The band was 0.6 mV, 0.1% of the 0.6 V step, where the row asks for 0.1% of the integrator's own
final value, about 0.48 V after a step from the swing's edge (0.48 mV). The band is now the
stricter of the two, which adds about tau ln(1.25), 1 to 2 ns, to every settling time.

## 30. Start-up counted from the clock, not the ramp

The start-up bench started the clock 1 us after the supply and bias ramp ended, so the bias block's
own settling went uncounted. The clock now starts as the ramp ends. `signoff sim startup --corner
ss_cold` gives 20 cycles on the extracted int1 (19 from the later clock before).

## 31. Leakage of the symmetric Hann window

np.hanning is the symmetric window, under which a coherent tone leaks at -111.5 dBc into every bin,
and three DC bins were dropped where two hold all of DC under the periodic window. The SNDR
measurement now takes the periodic Hann window and counts noise from bin 2 (117 Hz at 2^16 bits);
tests/test_sndr.py holds both.

## 32. make sim and make sndr at nominal passives

The kit's `.lib ss` and `.lib ff` sections leave resistors and MIM capacitors nominal, where the
locked slow corners take them high and the fast one low, so `make sim CORNER=ss` was not the run
that signoff calls ss_cold. Both targets now include the same model files as signoff's corners
(`RC` overrides: high, low or nom).

## 33. The kit staggers the gate contacts of multi-finger 0.15 um devices

The first `make gds` of the comparator stopped in draw_mos ("xm0: width 1.25, expected 1.17"). For
nf > 1 at l = 0.15 um the generator alternates the gate contacts between top and bottom and widens
the finger pitch. xm0, xm7 to xm10 and the NAND devices are now single fingers on separate
diffusions, joined by metal1.

## 34. LVS refused the wire estimates of int2, ota2 and comp

The first LVS of each block reported ideal elements: the estimated wire capacitors of the
schematics. They were removed, as int1's were, since the extraction now carries the wiring. The
comparator's extraction puts about 7.8 fF of wiring on each of o1 and o2 (18.5 fF against 10.7 fF
on the schematic), so its 3 fF estimate was 2.6 times low.

## 35. Comparator inputs and tail nodes unbalanced on the first extraction

`signoff extract signoff/comp.toml` gave n1 and n2 12% apart and INP and INN 10% apart. INP's line
ran beside STROBE and INN's did not, only the pair's south end had gate pads, beside the n2 band,
and n2's metal3 riser crossed the other bands alone. The lines now run VSS, INP, STROBE, INN, VSS,
with a VSS line above the pair at the same spacing, gate pads strapped at both ends, and every riser
spanning the same bands: n1 and n2 within 0.07%, INP and INN within 1.8% of wiring (under 0.2%
with the gates counted).

## 36. Comparator 54% slower on its first extraction (partly open)

`signoff sim comp --corner ss_cold` gave 2.017 ns on the first extraction against 1.307 ns on the
schematic. Removing the 2.0 fF between o1 and o2 from the extracted netlist alone gave 0.30 ns back,
and their 4 fF to the supplies 0.01 ns. The coupling came from metal3 crossings 0.5 um apart, gate
lines beside the drain lines and parallel lines to the buffers. The gate paths now run 1.2 um off
the drain lines, the crossings 1.7 um apart, with VSS and VDD shields on the axis: 1.10 fF and
1.857 ns. The rest, about 0.4 ns over the schematic, sits mostly in the cross-coupled devices' own
pads and gates and would need another floorplan. comp_resolve's limit is 4 ns.

## 37. capm.11 between ota2's two Cc capacitors

The first DRC of int2 (`signoff run signoff/int2.toml --only drc,lvs`) gave 72 capm.11 markers in
Magic: the two capacitors' boxes were 1.11 um apart, which leaves 1.31 um between their capm where
1.34 um is needed. xccn moved to a 1.17 um gap.

## 38. ota2's fold nets carried 228 fF of wiring

On int2's first extraction the fold nets coupled to VSS (58 fF), VBN (53 fF), mid (47 fF) and each
other (33 fF) through 8 um metal2 tracks over the sink rows, and `signoff sim ota2_loop --corner
ff_cold` gave a DM margin of 71.1 deg (73.9 on the schematic) and a hold DM margin of 65.7 deg
(69.0). With 2.5 um tracks the fold nets carry 141 fF and the same run gives 73.3 and 68.4 deg.

## 39. ota2's differential unity-gain frequency 18 to 25% low on the extraction (open)

ota2_loop on the extraction gives a DM unity-gain frequency of 31.9 MHz at ff_cold and 21.9 MHz at
ss_hot against 40.2 and 26.7 MHz on the schematic with its estimates. With the extraction's
capacitors removed group by group from the ff_cold deck, the output nets account for 3.5 MHz (OUTP
to VSS 37 fF, OUTP to OUTN 11 fF), the sum and top nets 3.6 MHz, drv and src 1.6 MHz and the fold
nets 0.7 MHz; all removed, 43.0 MHz. The margins meet their rows with 73 deg or more, and int2's
time constant at ss_hot is about 7.3 ns against a 92 ns phase, so nothing fails.

## 40. The model's summing node read from the slope of ota1's transfer

The model put int1's summing node at -x/A(x), with A the slope of ota1's DC transfer at the output
level x. Charge conservation needs the node's own voltage, the inverse of the transfer, vin(x) -
vin(0), which is x over the secant gain: at ss_hot the node sits at 1.03 mV for x = 1.0 V
differential, where the slope put 7.66 mV. The characterisation now gives the secant gain and the
integrator solves xf + (1 + a + r) e(xf) = x0 + (1 + r) e(x0) + a (u - v Vref). Replayed on the
CI run's ss_hot data, model_sndr went from 75.58 to 81.24 dB and the whole-window error of
model_int1 from 1.63 to 0.18%. With ota1's gain held at its 69 dB middle, the corrected model gives
81.26 dB at ss_hot against 81.47 dB with the real curve, so the edge gain (row ota1_gain_edge)
costs nothing measurable; the earlier 75.6 dB was the model's. tests/test_characterise.py and
tests/test_model.py hold a tanh transfer with an offset, whose fixed point the test solves, and
fail with the slope reading or a flipped node sign.

## 41. The summing node's parasitic taken from the kick

int1_cp came from the fitted redistribution drop through a formula that leaves out the output
load (about 0.99 pF at ss_hot). benches/int1_node.sp now measures it at ota1_dc's operating point in
P2, from the outputs' and the references' transfer to the node: 0.48, 0.52, 0.43 and 0.57 pF at
ss_hot, tt, ss_cold and ff_cold. int2_cp still comes from the formula.

## 42. comp_trip's record repeated a time point

The first CI run with the comparator's thresholds in the model stopped the model bench at ff_cold:
at seed 4 the record of benches/comp_trip.sp held the same time twice, where ngspice stopped on a
breakpoint, and the measurement refuses a time axis that does not increase. The deck now writes its
record on a 1 ns grid (linearize); the same seed then gives an offset of -2.85 mV.
