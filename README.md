# catcal_ota

catcal_ota is a unity-gain buffer for the sampling and switched-capacitor stages of a mixed-signal chip
on SKY130. It drives 2 pF ±20 % from a 1.71 to 1.89 V supply over −40 to 85 °C. At power-up it
measures its own input offset with a comparator and trims it through a 6-bit current DAC, then
buffers a 0.5 Vpp signal centred at 0.9 V. The amplifier is a current-mirror OTA: an nfet_01v8_lvt
pair steers its drain currents through three simple mirrors of ratio K = 1 into the output, which is
the only high-impedance node, so the load capacitor compensates the loop.

```
             vdd ──┬────────────────┬────────────────────┬──────────────┐
                   P3 ═══ 1:1 ═══ P5                     P4 ═══ 1:1 ═══ P6
           tl ─────┤ (gates 0.3 V   │               tr ──┤ (gates 0.3 V  │
                   │  below tl)     N7 ═══ 1:1 ═══ N8    │  below tr)    │
                   │                               └─────┼───── out ─────┴──► out ── CL
                   M1 (inn)                              M2 (inp)
                   └───────────── tail M9 (vbn) ─────────┘
   cc_trimdac ──► tl, tr (6 bits and a half unit)    cc_comparator: out against vcm ──► cmp
   cc_switches: S1 vin→inp  S2 vcm→inp (in_vcm)  S3 out→inn  S4 vcm→inn (fb_open)
   catcal_ctrl (SystemVerilog, 10 MHz) ──► c0..c5, half, in_vcm, fb_open, cmp_clk, done
```

The gates of the PMOS mirrors sit one poly-resistor level shift below tl and tr, because a plain
pfet_01v8 diode leaves the pair in triode at the 1.15 V crest at ss_cold (see doc/failures.md).

## Blocks

| Block | File | Ports |
|---|---|---|
| cc_bias | spice/cc_bias.spice | vdd vss iref vbn vbd |
| cc_ota | spice/cc_ota.spice | vdd vss inp inn out vbn tl tr |
| cc_trimdac | spice/cc_trimdac.spice (typed out by spice/cc_trimdac.py) | vdd vss vbd c0 c1 c2 c3 c4 c5 half tl tr |
| cc_switches | spice/cc_switches.spice | vdd vss vin vcm out inp inn in_vcm fb_open |
| cc_comparator | spice/cc_comparator.spice | vdd vss inp inn clk q |
| catcal_ota | spice/catcal_ota.spice | vdd vss vin vcm out iref c0 … c5 half in_vcm fb_open cmp_clk cmp |
| catcal_ctrl | rtl/catcal_ctrl.sv | clk rst_n cal_en cmp → code[5:0] half in_vcm fb_open cmp_clk done |

The bias takes a 10 µA reference into iref. The controller's outputs reach the analog pins through
sky130_fd_sc_hd__buf_2 cells.

## Calibration

After reset the controller holds normal mode with code 32 and done low. A rising cal_en clears done,
ties both inputs to vcm and adds the half-LSB unit on tr. Each bit, MSB first, takes one cycle with
the loop closed (the trial bit set), eight cycles with the loop open while the output integrates its
residual, and one cycle in which the comparator is clocked. A bit is kept when out is above vcm.
After bit 0 the controller closes the loop, drops the half unit and raises done, 64 cycles after
cal_en rises (6.4 µs at 10 MHz). A falling cal_en or a low rst_n during the search restores code 32
with done low. After done, the code and done are held until reset or the next rising cal_en.
Enable must wait 8 µs after the supply settles, because the DAC bias takes about 6 µs to settle.

## Results

cc_ota and cc_trimdac are drawn, and every testbench of signoff/catcal_ota.toml simulates them from
their Magic extraction (capacitance only). cc_bias, cc_switches, cc_comparator and the standard cells
stay schematic, with estimated wire loads. The figures below come from `make test` through `.ci/run`
on a fresh clone, read from build/signoff/catcal_ota/spec/values.csv. The DC loop gain and the LSB,
which no row judges, are read from the same run's ac and trim logs. The model's figures are its own
(view: model), from parameters that its testbench simulates on the same views. Offsets are nominal except where seeds are named. signoff's table marks every row of
this configuration "on the schematic", because three blocks stay schematic. The drawn blocks are
extracted in these runs, and the thd and ac testbenches fail when they are not (catcal/extracted.py).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| offset after trim (mV) | ≤ 1.0 | 0.290 | 0.217 | 0.056 | 0.095 | system |
| offset after trim, worst of 10 seeds (mV) | ≤ 1.0 | 0.401 | 0.276 | 0.394 | 0.296 | system |
| offset before trim, worst of 10 seeds (mV) | | 6.22 | 6.31 | 6.73 | 5.97 | system |
| done after enable (µs) | ≤ 8 | 6.40 | 6.40 | 6.40 | 6.40 | system |
| THD after calibration, 2.4 pF (dBc) | ≤ −60 | −78.5 | −80.8 | −75.5 | −78.8 | system |
| THD, 2.4 pF (dBc) | ≤ −60 | −76.8 | −82.6 | −74.3 | −78.8 | thd |
| UGB, 2.4 pF (MHz) | ≥ 25 | 41.3 | 44.7 | 39.2 | 43.7 | ac |
| phase margin, 1.6 pF (°) | ≥ 55 | 63.3 | 58.2 | 63.0 | 58.6 | ac |
| DC loop gain (dB) | | 40.7 | 41.5 | 39.5 | 41.6 | ac |
| noise, 1 kHz to 10 MHz (µVrms) | ≤ 100 | 58.7 | 55.1 | 65.1 | 52.9 | noise |
| trim reach (mV) | ≥ 15 | 22.2 | 19.5 | 25.3 | 19.3 | trim |
| LSB (mV) | | 0.714 | 0.627 | 0.815 | 0.620 | trim |
| supply power (mW) | ≤ 0.5 | 0.408 | | | | power |
| pair Vds − Vdsat (mV) | ≥ 50 | 381 | 252 | 383 | 373 | headroom |
| tail Vds − Vdsat (mV), out of reach | ≥ 50 | 74.5 | 28.7 | 72.8 | 70.1 | headroom |
| Ron of S1 and S3 (Ω) | ≤ 2000 | 632 | 1330 | 918 | 418 | switch_ron |
| comparator, 1 mV resolved (ns) | ≤ 10 | 0.95 | 1.42 | 1.26 | 0.64 | comparator |
| comparator idle current (nA) | ≤ 100 | 16.8 | 14.1 | 22.8 | 12.3 | comparator |
| comparator offset σ, 10 seeds (mV) | ≤ 5 | 3.05 | 2.91 | | | comparator |
| DAC carry 31→32, worst of 10 seeds at tt (LSB) | ≤ 0.25 | 0.031 | | | | dac |
| model THD against transistors (dB) | ≤ 3 | 0.64 | | | | model |
| model residual after the search (mV) | ≤ 1.0 | 0.438 | 0.370 | 0.495 | 0.389 | model |
| dynamic range, model (dB), stretch | ≥ 66 | 69.4 | 70.0 | 68.5 | 70.4 | model |
| routing violations of catcal_ctrl | 0 | 0 | | | | flow |
| setup slack, slow and fast, 5 % derate (ns) | ≥ 0 | 77.8 | | | | flow |
| hold slack, slow and fast, 5 % derate (ns) | ≥ 0 | 0.171 | | | | flow |

The tail headroom row is missed at ss_cold. Three attempts and the analysis that puts it out of
reach are recorded in doc/attempts/, and the row stays in signoff/pending, printed with its figure.
THD at the 0.65 V crest, which the row guards, holds at ss_cold (−82.6 dBc). The controller passes
its own testbench (`logic`: 0 failures) and the Icarus reset test (0 unknown outputs). The four
planted faults are caught. The model, the flow's slow and fast corners (the flow times both in one
run, so its rows stand in the tt column) and the datasheet's figures are described in
doc/datasheet.md, which names the run of each figure. The crossings of the corners are in doc/crossings.md, where every row
is met except tail headroom (27.8 mV at ss devices with low resistors and capacitors at −40 °C).
The phase margin there is 56.4°.

The last run of `.ci/run` on a fresh clone took 31 minutes on 8 cores, of which the catcal_ota rows
took 25 and the planted faults 5, so it misses the 30-minute aim by a minute. The run before it, on
the same circuits and testbenches, took 28 minutes.

## The drawn core

layout/cc_ota.tcl and layout/cc_trimdac.tcl place the kit's device generators with Magic and wire
them by hand. Each script keeps its placement as data at its top (a finger order, a unit map), and
`make centroid` (catcal/centroid.py) reads it back and prints each pair's and each bit's centroid
error in unit pitches.

| Block | Matching | Area (µm²) | Own row, extracted |
|---|---|---|---|
| cc_ota | input pair ABBA over 16 fingers a side with a dummy at each end, each mirror interdigitated ABBA with dummies, the tail's 16 fingers beside the pair, tap rings, the MIM capacitors over the PMOS mirrors | 4396.9 | open-loop gain into 2 pF 41.2 to 43.0 dB (≥ 40) |
| cc_trimdac | 64 unit stacks and the half unit in one array inside a ring of dummy units tied to vss, bit 5 on a checkerboard, the small bits at the centre | 24565 | full-scale current 18.3 to 19.0 µA (15.8 to 20.0) |

Both blocks are DRC clean and LVS matched in signoff/cc_ota.toml and signoff/cc_trimdac.toml. The
pair and mirror centroids coincide (0.000 pitch, against 0.1), and each DAC bit's centroid lies
within 0.5 pitch of the array centre (bit 0 and the half unit at 0.5, the others at 0).

## Use

```
make                     # builds the controller's d_cosim library with Verilator (ngspice vlnggen)
make layout              # draws cc_ota and cc_trimdac with Magic into build/layout/ (GDS and .mag)
make sim                 # runs the whole IP at tt and prints its figures
make centroid            # reads the placement of the drawn cells and prints each centroid error
make test                # pytest, the centroid check, signoff run on every configuration, the pending list
make crossings           # each block's shortest testbench at three crossings, writes doc/crossings.md (7 min, not in CI)
make noise-contributors  # the largest noise sources at ss_hot, named on the schematic
make layout-png          # doc/cc_ota.png and doc/cc_trimdac.png from the drawn GDS, through KLayout
make flow                # catcal_ctrl through the stock OpenROAD flow on sky130hd into build/flow/
make yield               # spreads over 10 seeds at each corner and the model's calibration yield (27 min, not in CI)
make datasheet-figures   # gain error, slew, CMRR, PSRR and the datasheet's plots (11 min, not in CI)
```

`signoff` is a tool this project needs: it runs the benches at the corners and holds each figure to
the specification's locked limits. Its last line decides. Only SIGNOFF PASS is signed off, and
SIGNOFF OPEN means that everything that failed is in signoff/pending, the list of what is not met or
not built yet. The other tools are ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic (which draws the core
and extracts it for signoff), OpenROAD-flow-scripts under $FLOW_HOME with OpenROAD and Yosys, KLayout
for the pictures, matplotlib for the plots (installed by their make target), Python 3 with NumPy and pytest, and the sky130A
PDK under $PDK_ROOT.

## Layout of the project

| Path | Holds |
|---|---|
| spice/ | one subcircuit a file, and catcal_ota.spice |
| rtl/, tb/ | catcal_ctrl.sv, its d_cosim wrapper, its bench and reset test |
| benches/ | ngspice testbenches, one a bench, noise_contributors.sp (schematic only), model/ (the model's own decks) |
| flow/ | config.mk, constraint.sdc and run.sh, catcal_ctrl through OpenROAD-flow-scripts |
| datasheet/ | figures.py and plots.py (doc/datasheet_figures.md and the plots), yield_record.py (doc/yield.md) |
| layout/ | cc_ota.tcl and cc_trimdac.tcl (Magic Tcl, placement kept as data), snapshot.py (pictures) |
| catcal/ | Python: harmonics.py (THD), offset.py (offset readout), extracted.py (tells an extraction from a schematic), centroid.py (placement check), model.py (the behavioural model), model_bench.py (its block simulations), runs.py |
| crossings/ | crossings.toml (the crossings added to the sign-off corners) and report.py, the generator of doc/crossings.md |
| design/ | schematic.toml (noise contributors on the schematic) and datasheet.toml (the datasheet's testbenches) |
| tests/ | pytest, with cases/ and faults/ (the planted faults, deliberate test bugs applied to a copy) |
| signoff/ | catcal_ota.toml, cc_ota.toml, cc_trimdac.toml, the locked limits, pending |
| doc/ | datasheet.md, design_review.rst, failures.md, attempts/ (records of attempts at a missed row), crossings.md, datasheet_figures.md and yield.md (generated), the plots |
