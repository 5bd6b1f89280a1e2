# sdm2: second-order sigma-delta modulator on SKY130

sdm2 is a second-order, single-bit, discrete-time sigma-delta modulator for the SKY130 process. It
is fully differential and built from switched capacitors in a CIFB loop, clocked at 5.12 MHz with an
oversampling ratio of 128, for a 20 kHz band at 80 dB SNDR. It is the converter core of an audio and
sensor-band ADC channel on a mixed-signal chip, and runs from 1.62 to 1.98 V over -40 to 125 C. Its
OTAs are sized by the gm/Id partial-slewing method in `sizing/`.

## 1. Block diagram

The loop has two delaying integrators that each share one sampling capacitor between input and
feedback, so the bit density follows the input exactly.

```
            REFP REFN                 REFP REFN
              |   |                     |   |
 INP/INN --> [ int1: Cs1 1.5 pF ] --> [ int2: Cs2 0.5 pF ] --> [ comp ] --> SR latch --> D
              Ci1 3 pF, ota1    x1     Ci2 1 pF, ota2    x2      StrongARM     |
                 ^                        ^                                      |
                 +-------- RP/RN <--- [ dacdrv ] <-------------------------------+
 CLK --> [ clkgen ] --> P1 P1D P2 P2D STROBE        IBIAS --> [ bias ] --> VTP, VBCM, cascodes
```

## 2. Results

The tables give each row with its worst figure over the corners that it runs at. They come from
`.ci/run` on a clean clone of commit 75f1c91 with an empty HOME: pytest passed 227 tests, and
`signoff run` ended SIGNOFF PASS on `signoff/int1.toml`, `int2.toml` and `comp.toml`. The rows of
`signoff/sdm.toml` are that run's figures, read from its run folders once every row had run
(46 minutes after the run started); its planted faults were still running when these tables
were written, so sdm's verdict is not stated here. CI aims at 30 minutes and misses by more than
before: the previous design, with int1 alone drawn, took 49.3 minutes. Every transistor bench now
simulates three extracted blocks (mod_dc at tt took about 28% longer with int2 extracted), the
model bench measures the comparator at five mismatch seeds, and two drawn faults each rerun
int1_step at four corners.

int1, int2 and the comparator are drawn: every bench that holds one of them, directly or through
the whole modulator, simulates its extracted netlist (capacitance only) with the bias block, the
clock generator and the DAC driver as schematics, marked "extracted int1, int2, comp" below. signoff itself
labels such a mixed netlist as schematic, because those blocks are not drawn.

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

The project holds further rows of its own, from the plan's budgets, the reviews and the layouts.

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

Eight faults are planted as patches applied to a copy. In `signoff/sdm.toml` the low-threshold
switch drawn with standard-threshold devices is caught by switch_ron_sample, the decimator's last
comb fed from the wrong stage by decim_failures, and the wide VBP reference, which puts every bias
mirror at a third of its current, by int1_settle. Two faults patch int1's drawing: its sum nodes
wired to the wrong inputs of ota1, caught by int1_settle, and one Ci1 unit left open, caught by
int1_step_size. Two schematic faults in int1 and ota1 (inputs swapped, folding sinks as single
long devices) patch schematics that the simulated extraction no longer reads, stop ota1_loop with
no value and stay listed in `signoff/pending`. In the blocks' own configurations LVS catches int1's
channel slots counted one short, int2's open Cs top plate and the comparator's missing o2 via.

The datasheet, `doc/datasheet.md`, gives the design, its changes from the published design, the
pins, the operating conditions, every figure with its source and the main curves.

## 3. Layout

Three blocks are drawn, each by its own Magic script from the kit's device generators placed and
wired by coordinates, with the primitives of `layout/draw.tcl` (rectangles, vias, ports, MOS
placement, guard rings and taps) shared between them. Each has a configuration of its own,
`signoff/int1.toml`, `signoff/int2.toml` and `signoff/comp.toml`, of kind analog (DRC in KLayout and
Magic, LVS in Netgen, extraction in Magic), and every bench that holds a drawn block simulates its
extraction.

int1 (`layout/int1.tcl`, ota1 with its CMFB, the Cs1/Ci1 array and the switches, 309.2 x 285.0 um)
has its array in the west: 18 units of 0.5 pF (Cs 3 and Ci 6 per side) in a common-centroid
pattern, every group's centroid on the array's centre, inside a ring of dummies with a dummy row
across the centre. Top plates carry only the sum nodes and the Cs top plates, bottom plates only
the moving nets, and the two kinds leave each unit on opposite sides into channels shielded by VSS
tracks, so that no moving plate but its own Ci plate couples more than 1.0 fF into a sum node. ota1
sits in the east with its input pair common-centroid, its folding sinks, top sources and cascodes
interdigitated with dummies, and guard rings and taps around its NMOS and PMOS groups. The switches
and the ports are along the south edge.

![int1 layout](doc/int1_layout.png)

int2 (`layout/int2.tcl`, 215.2 x 251.0 um) follows the same plan with 6 units (Cs 1 and Ci 2 per
side) inside a ring of dummies and ota2 with its loop-break resistors drawn as ota1's. The
comparator (`layout/comp.tcl`, 19.0 x 33.2 um) is mirror-symmetric about its vertical axis, with the
input pair common-centroid in four groups, the latch pairs mirrored with dummies, the o1/o2
crossing shielded on the axis, and the buffers and SR latch below the StrongARM core.

![int2 layout](doc/int2_layout.png) ![comparator layout](doc/comp_layout.png)

The plots are written by `make plots` (`doc/plots/layout.py`). `signoff extract signoff/int1.toml`
gives each of int1's sum nodes 71 to 74 fF to the supplies and a1 of 0.5004 and 0.5003 on the two
sides; int2's a2 is 0.5005 and 0.5003. `doc/review.md` says what each extraction added.

## 4. Tools

The project needs ngspice, Magic, Netgen and KLayout, the sky130A kit under `PDK_ROOT`, Verilator
and Icarus Verilog for the model and the decimator's benches, Yosys and OpenROAD with the
OpenROAD-flow-scripts under `FLOW_HOME` for the decimator's flow, Python with numpy (and matplotlib
for the plots), and the sign-off command `signoff`, which judges every row of the specification at
its corners and checks the layouts of int1, int2 and the comparator (DRC in KLayout and Magic, LVS
in Netgen, extraction in Magic). Only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## 5. Use

The first command installs what the project uses and passes the tests. On commit 34d1388,
`time .ci/run` on a clean clone with an empty HOME took 72.4 minutes wall and 404.8 minutes of CPU
(401.8 user, 3.0 system) on an 8-core machine and exited 0: pytest passed 227 tests, int1, int2 and
comp ended SIGNOFF PASS, and sdm ended SIGNOFF OPEN on the rows and faults in `signoff/pending`
(spec stage 2526 s, faults stage 1613 s). That is more than half of CI's 120-minute limit, so it
keeps no margin of two for a machine twice as slow. Its slowest single runs, timed from the first
to the last file in their run folders, were model at tt (about 20.5 minutes, limit 45) and
startup at ff_cold (about 13.1 minutes, limit 30).

The second command runs the whole modulator on transistors at a chosen process, supply and
temperature, with int1, int2 and the comparator extracted, and prints the bit mean, the power and
the peak of the first integrator's output. On commit d7d63b2, at 0.2 V, it printed 0.625, 0.598 mW
and 1.068 V differential in 12.7 minutes on a busy machine.

```
.ci/run
make sim CORNER=ss VDD=1.62 TEMP=-40
```

The modulator expects VCM at VDD/2, REFP and REFN at VCM +/- 0.4 V and 10 uA sunk into IBIAS.
REFP and REFN must each be driven from at most 20 Ohm over the signal band: the shared sampling
capacitor draws a signal-dependent charge from them, and 200 Ohm would raise the third harmonic to
-79 dBc at -6 dBFS (ideal loop, `python3 -m model.refload --ohm 200`).

`make sndr CORNER=ff` characterises the blocks at a process corner (1.8 V and 27 C unless `VDD` and
`TEMP` are given, int1 extracted), runs the model in Verilator at 1, 5 and 15 kHz and prints the SNDR
of each and the worst. At ff (commit 11d2ab9) it printed 82.63, 82.52 and 81.93 dB, an x1 peak
of 1.097 V, int1_err_pct of 22.5 and `sndr_db = 81.93`, in 9.6 minutes. It also writes the
spectrum and an SNDR-against-level sweep under `build/sndr/`, which `make plots` turns into the
datasheet's curves.

`make sim` takes `VIN` (differential DC input, default 0.2 V), `AMP` and `FIN` (a differential sine)
as well. `make sim`, `make sndr` and `make tone` take the same model files as signoff's corners:
resistors and capacitors high at ss, low at ff and nominal at tt (`RC=high`, `low` or `nom`
overrides). `make tone CORNER=ss VDD=1.62 TEMP=125` runs a -6 dBFS tone on transistors for 8192
bits after the warm-up and prints its SNDR and third harmonic; it takes about 3.7 hours on one core
and has not been run to its end.

`make size FS=5.12e6 OSR=128 SQNDR=100` prints the sizing of both OTAs. `make layout` draws int1,
int2 and the comparator into `build/layout/` and runs each one's DRC, LVS and extraction through its
own configuration; `make extract` writes the extracted netlists that `make sim` uses.
