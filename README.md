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

The trim's input-referred step is the DAC unit current over the pair's gm. Both the DAC units and
the tail would follow iref, while gm of a pair near weak inversion falls as the die warms, so a
code found at power-up would drift with temperature. cc_bias therefore sets the tail from a ΔVgs/R
cell fed by iref: the iref diode and eight like devices on one gate, the eight over a res_high_po
source resistor, whose current settles where I·R = n·(kT/q)·ln(8·iref/I). The tail follows
temperature (63.5, 74.8 and 83.8 µA at −40, 27 and 85 °C at tt, bias_startup testbench) and gm1
holds. The DAC reference stays a mirror of iref.

## Blocks

| Block | File | Ports |
|---|---|---|
| cc_bias | spice/cc_bias.spice | vdd vss iref vbn vbd |
| cc_ota | spice/cc_ota.spice | vdd vss inp inn out vbn tl tr |
| cc_trimdac | spice/cc_trimdac.spice (typed out by spice/cc_trimdac.py) | vdd vss vbd c0 c1 c2 c3 c4 c5 half tl tr |
| cc_switches | spice/cc_switches.spice | vdd vss vin vcm out inp inn in_vcm fb_open |
| cc_comparator | spice/cc_comparator.spice | vdd vss inp inn clk q |
| catcal_ota | spice/catcal_ota.spice | vdd vss vin vcm out iref c0 … c5 half in_vcm fb_open cmp_clk cmp |
| catcal_ota_core | spice/catcal_ota.spice | the ports of catcal_ota, then inn_sw and inn |
| catcal_ctrl | rtl/catcal_ctrl.sv | clk rst_n cal_en cmp → code[5:0] half in_vcm fb_open cmp_clk done |

The bias takes a 10 µA reference into iref. The controller's outputs reach the analog pins through
sky130_fd_sc_hd__buf_2 cells. catcal_ota is catcal_ota_core with inn_sw (the feedback switches' side
of the inverting input) tied to inn (the OTA's side). The loop testbenches instantiate the core and
place their probe between the two, so every testbench uses the one top-level netlist.

## Calibration

After reset the controller holds normal mode with code 32 and done low. A rising cal_en clears done,
ties both inputs to vcm and adds the half-LSB unit on tr. Each bit, MSB first, takes one cycle with
the loop closed (the trial bit set), eight cycles with the loop open while the output integrates its
residual, and one cycle in which the comparator is clocked. A bit is kept when out is above vcm.
After bit 0 the controller closes the loop, drops the half unit and raises done, 64 cycles after
cal_en rises (6.4 µs at 10 MHz). A falling cal_en or a low rst_n during the search restores code 32
with done low. After done, the code and done are held until reset or the next rising cal_en.

At power-up the supply and iref must be settled before rst_n is released, and cal_en may then rise
at once. The system testbench ramps vdd and iref over 1 µs, releases rst_n at 2 µs and raises
cal_en 50 ns later, so the first comparison falls at 3.35 µs and done rises at 8.45 µs. The DAC's
reference node vbd carries 1.3 pF fed by 5 µA, and the DAC current is within 0.003 % of its final
value at the first comparison at every corner (dac_ready).

## Results

cc_ota and cc_trimdac are drawn, and every testbench of signoff/catcal_ota.toml simulates them from
their Magic extraction (capacitance only). cc_bias, cc_switches, cc_comparator and the standard cells
stay schematic, with estimated wire loads. The figures below come from `signoff run
signoff/catcal_ota.toml` in `make test`, read from build/signoff/catcal_ota/spec/values.csv and from
the logs of the same run for the DC loop gain and the LSB, which no row judges. The model's figures
are its own (view: model), from parameters that its testbench simulates on the same views. Offsets
are nominal except where seeds are named. signoff's table marks every row of this configuration "on
the schematic", because three blocks stay schematic. The drawn blocks are extracted in these runs,
and the thd and ac testbenches fail when they are not (catcal/extracted.py).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| offset after trim (mV) | ≤ 1.0 | 0.190 | 0.154 | 0.088 | 0.279 | system |
| offset after trim, worst of 10 seeds (mV) | ≤ 1.0 | 0.311 | 0.299 | 0.379 | 0.296 | system |
| offset before trim, worst of 10 seeds (mV) | | 7.41 | 8.08 | 7.41 | 7.59 | system |
| done after enable (µs) | ≤ 8 | 6.40 | 6.40 | 6.40 | 6.40 | system |
| THD after calibration, 2.4 pF (dBc) | ≤ −60 | −81.9 | −80.5 | −79.5 | −81.2 | system |
| THD after calibration, worst of 10 seeds (dBc) | ≤ −60 | −74.1 | −70.1 | −75.9 | −72.8 | system |
| THD, 2.4 pF (dBc) | ≤ −60 | −82.8 | −79.9 | −78.9 | −83.3 | thd |
| UGB, 2.4 pF (MHz) | ≥ 25 | 45.5 | 40.4 | 41.2 | 50.3 | ac |
| phase margin, 1.6 pF (°) | ≥ 55 | 61.0 | 58.2 | 60.8 | 60.9 | ac |
| DC loop gain (dB) | | 40.9 | 41.0 | 40.0 | 41.4 | ac |
| noise, 1 kHz to 10 MHz (µVrms) | ≤ 100 | 54.0 | 54.5 | 61.3 | 47.6 | noise |
| trim reach (mV) | ≥ 15 | 22.1 | 23.4 | 24.5 | 19.9 | trim |
| LSB (mV) | | 0.710 | 0.750 | 0.785 | 0.639 | trim |
| offset with the code held at −40 and 85 °C, worst of 10 seeds (mV) | ≤ 1.0 | 0.629 | | | | held_offset |
| supply power, vdd and vdig (mW) | ≤ 0.5 | 0.443 | | | | power |
| DAC current at the first comparison against final (%) | ≤ 1 | 0.0009 | 0.0004 | 0.0001 | 0.0026 | dac_ready |
| tail reference after a 1 µs supply ramp against its operating point (%) | ≤ 1 | 0.00005 | 0.0001 | 0.00002 | 0.00005 | bias_startup |
| pair Vds − Vdsat (mV) | ≥ 50 | 366 | 188 | 375 | 351 | headroom |
| tail Vds − Vdsat (mV), out of reach | ≥ 50 | 74.2 | 37.5 | 71.0 | 71.3 | headroom |
| Ron of S1 and S3 (Ω) | ≤ 2000 | 632 | 1330 | 918 | 418 | switch_ron |
| comparator, 1 mV resolved (ns) | ≤ 10 | 0.95 | 1.42 | 1.26 | 0.64 | comparator |
| comparator idle current (nA) | ≤ 100 | 16.8 | 14.1 | 22.8 | 12.3 | comparator |
| comparator offset σ, 10 seeds (mV) | ≤ 5 | 3.05 | 2.91 | | | comparator |
| DAC carry 31→32, worst of 10 seeds at tt (LSB) | ≤ 0.25 | 0.142 | | | | dac |
| model THD against transistors (dB) | ≤ 3 | 1.18 | | | | model |
| model residual after the search (mV) | ≤ 1.0 | 0.435 | 0.448 | 0.491 | 0.402 | model |
| dynamic range, model (dB), stretch | ≥ 66 | 70.1 | 70.1 | 69.0 | 71.3 | model |
| routing violations of catcal_ctrl | 0 | 0 | | | | flow |
| setup slack, slow and fast, 5 % derate (ns) | ≥ 0 | 77.8 | | | | flow |
| hold slack, slow and fast, 5 % derate (ns) | ≥ 0 | 0.171 | | | | flow |

The tail headroom row is missed at ss_cold. Three attempts and the analysis that puts it out of
reach are recorded in doc/attempts/, and the row stays in signoff/pending, printed with its figure.
The tail reference that now follows temperature raised it from 28.7 to 37.5 mV at ss_cold, because
the tail is 59 µA there. THD at the 0.65 V crest, which the row guards, holds at ss_cold (−79.9 dBc).
The controller passes its own testbench (`logic`: 0 failures) and the Icarus reset test (0 unknown
outputs). The five planted faults are caught. The model, the flow's slow and fast corners (the flow
times both in one run, so its rows stand in the tt column) and the datasheet's figures are described
in doc/datasheet.md, which names the run of each figure. The crossings of the corners are in
doc/crossings.md. Two rows are missed there, both at ss devices with low resistors and capacitors at
−40 °C and 1.71 V (ss_cold_lowrc): tail headroom (27.3 mV) and the phase margin into 1.6 pF
(54.3° against 55°, 56.4° before N7 and N8 were lengthened to hold the open-loop gain).

### The trim over temperature

The held_offset testbench trims each of the 10 seeded parts at tt and 27 °C with the closed loop
(a successive approximation on the sign of out − vin by alter and op, then the better neighbour),
holds the code and reads |out − vin| at −40 and 85 °C in the same run, so that the part keeps its
mismatch draw. The worst part reads 0.629 mV at −40 °C, and 0.370 mV is the worst at 85 °C. The
trimmed residual at 27 °C is at most 0.355 mV. Before the tail reference was changed, a part
trimmed for +6 mV read +1.09 mV at 85 °C and −0.80 mV at −40 °C.

The untrimmed offset is mostly the PMOS mirrors' (about 70 % of its variance, against 1.23 mV σ for
the pair). Longer mirrors, the direct cure, cost the phase margin at ff_cold, so only the level-shift
sinks were changed (two tail units in series, 0.26 mV σ against 0.65 mV). Over the 10 seeds of the
held_offset testbench at tt, the untrimmed offset is 0.18 to 3.81 mV (σ 1.31 mV). With the first
cut's cc_ota and the new bias, in a run of the same testbench during the change, it was up to
5.63 mV (σ 1.83 mV). Seeds do not name the same part across a change of the device count, or
across testbenches, so these are spreads, not parts. The system testbench's 10 seeds spread 3.1 mV σ
(doc/yield.md), and the per-device sensitivities on the schematic at tt give 2.7 mV σ in all.

At a fixed process and resistor corner the LSB moves by −1.5 to −1.3 % at −40 °C and by +3.3 to
+3.6 % at 85 °C against 27 °C (doc/crossings.md, `make crossings`), within the ±4 % planned. The reach scales about as iref^0.8, because the tail no
longer follows iref while the DAC units do. At ff_cold, where it is smallest, the trim testbench
(`--at iref_ua=7,8,10,12`) gives 15.1, 16.7, 19.9 and 23.0 mV, so iref must stay above 7 µA (30 %
low). At 12 µA the LSB reaches 0.906 mV at ss_hot.

The last run of `.ci/run` on a fresh clone (commit c4801a7) took 15 minutes on 8 cores, of which
the catcal_ota rows took 11 and its planted faults 1.5. It ends in SIGNOFF OPEN for catcal_ota and
SIGNOFF PASS for cc_ota and cc_trimdac.

## The drawn core

layout/cc_ota.tcl and layout/cc_trimdac.tcl place the kit's device generators with Magic and wire
them with straps on named tracks. Each script keeps its placement as data at its top (a finger
order, a unit map) with the gate, drain and source nets of each symbol. `make centroid`
(catcal/centroid.py) flattens and extracts the drawn cell in Magic, classifies every device by its
nets, and prints each pair's and each bit's centroid error in unit pitches.

| Block | Matching | Area (µm²) | Own row, extracted |
|---|---|---|---|
| cc_ota | input pair ABBA over 8 fingers a side with a dummy at each end, each mirror interdigitated ABBA with dummies, the level-shift sink stacks common-centroid, the tail's 16 fingers beside the pair, tap rings, the MIM capacitors over the PMOS mirrors | 4637.4 | open-loop gain into 2 pF with the DAC at code 32, 40.01 to 41.41 dB (≥ 40) |
| cc_trimdac | 63 units and the half unit, one native nfet_05v0_nvt (w = 0.42, l = 20) a slot, in two columns of 34 rows with a dummy row at the top and the bottom, bit 5 alternating between the columns, the other bits in pairs of rows mirrored about the centre | 4053 (goal ≤ 6000) | full-scale current 17.6 to 18.6 µA (15.8 to 20.0) |

Both blocks are DRC clean and LVS matched in signoff/cc_ota.toml and signoff/cc_trimdac.toml. The
pair, mirror and sink centroids coincide (0.000 pitch, against 0.1), and each DAC bit's centroid
lies within 0.5 pitch of the array centre (bit 0 and the half unit at 0.5, the others at 0). The
native thick-oxide unit holds 0.69 % of current σ (RMS of the dac testbench's estimate over 10
seeds) at a third of the gate capacitance of a thin-oxide unit of like matching, so vbd carries
1.3 pF in all (dac_ready).

## Use

```
make                     # builds the controller's d_cosim library with Verilator (ngspice vlnggen)
make layout              # draws cc_ota and cc_trimdac with Magic into build/layout/ (GDS and .mag)
make sim                 # draws the core and runs the whole IP at tt, printing its figures
make centroid            # extracts the drawn cells and prints each centroid error
make test                # pytest, the centroid check, signoff run on every configuration, the pending list
make crossings           # each block's shortest testbench at three crossings and the LSB against temperature, writes doc/crossings.md (not in CI)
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
| catcal/ | Python: harmonics.py (THD), offset.py (offset readout), extracted.py (tells an extraction from a schematic), centroid.py (placement check on the drawn cells), model.py (the behavioural model), model_bench.py (its block simulations), runs.py (figure reader) |
| crossings/ | crossings.toml (the crossings added to the sign-off corners) and report.py, the generator of doc/crossings.md |
| design/ | schematic.toml (noise contributors on the schematic) and datasheet.toml (the datasheet's testbenches) |
| tests/ | pytest, with cases/ and faults/ (the planted faults, deliberate test bugs applied to a copy) |
| signoff/ | catcal_ota.toml, cc_ota.toml, cc_trimdac.toml, the locked limits, pending |
| doc/ | datasheet.md, design_review.rst, failures.md, attempts/ (records of attempts at a missed row), crossings.md, datasheet_figures.md and yield.md (generated), the plots |
