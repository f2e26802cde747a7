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
temperature (62.3, 73.6 and 82.6 µA at −40, 27 and 85 °C at tt, bias_startup testbench, extracted)
and gm1 holds. The DAC reference stays a mirror of iref.

## Blocks

| Block | Netlist | Layout | Ports |
|---|---|---|---|
| cc_bias | spice/cc_bias.spice | layout/cc_bias.tcl | vdd vss iref vbn vbd |
| cc_ota | spice/cc_ota.spice | layout/cc_ota.tcl | vdd vss inp inn out vbn tl tr |
| cc_trimdac | spice/cc_trimdac.spice (typed out by spice/cc_trimdac.py) | layout/cc_trimdac.tcl | vdd vss vbd c0 c1 c2 c3 c4 c5 half tl tr |
| cc_switches | spice/cc_switches.spice | layout/cc_switches.tcl | vdd vss vin vcm out inp inn in_vcm fb_open |
| cc_comparator | spice/cc_comparator.spice | layout/cc_comparator.tcl | vdd vss inp inn clk q |
| catcal_ota | spice/catcal_ota.spice | layout/catcal_ota.tcl (the macro) | vdd vss vin vcm out iref c0 … c5 half in_vcm fb_open cmp_clk cmp |
| catcal_ota_core | spice/catcal_ota.spice | | the ports of catcal_ota, then inn_sw and inn |
| catcal_ctrl | rtl/catcal_ctrl.sv | through the OpenROAD flow | clk rst_n cal_en cmp → code[5:0] half in_vcm fb_open cmp_clk done |

The bias takes a 10 µA reference into iref. The controller's outputs reach the analog pins through
sky130_fd_sc_hd__buf_2 cells. catcal_ota is catcal_ota_core with inn_sw (the feedback switches' side
of the inverting input) tied to inn (the OTA's side). The loop testbenches instantiate the core and
place their probe between the two, so every testbench uses the one top-level netlist.

## Calibration

After reset the controller holds normal mode with code 32 and done low. A rising cal_en clears done,
ties both inputs to vcm and adds the half-LSB unit on tr. Each bit, MSB first, takes one cycle with
the loop closed (the trial bit set), eight cycles with the loop open while the output integrates its
residual, and one cycle in which the comparator is clocked. A bit is kept when out is above vcm,
so the load on out must be held still from cal_en rising to done rising.
After bit 0 the controller closes the loop, drops the half unit and raises done, 64 cycles after
cal_en rises (6.4 µs at 10 MHz). A falling cal_en or a low rst_n during the search restores code 32
with done low. After done, the code and done are held until reset or the next rising cal_en.

At power-up the supply and iref must be settled before rst_n is released, and cal_en may then rise
at once. The system testbench ramps vdd and iref over 1 µs, releases rst_n at 2 µs and raises
cal_en 50 ns later, so the first comparison falls at 3.35 µs and done rises at 8.45 µs. It reads the
offset before trim from 1.5 to 2 µs and after trim from 9.5 to 10.5 µs, starts the 100 kHz tone at
11 µs, and reads the THD over the one period from 12 to 22 µs, where the run ends. The DAC's
reference node vbd carries 1.3 pF fed by 5 µA, and the DAC current is within 0.003 % of its final
value at the first comparison at every corner (dac_ready).

## Results

Every analog block is drawn, and every testbench of signoff/catcal_ota.toml simulates the five
blocks from their Magic extraction (capacitance only), with the top level's wire estimates between
them and the testbenches' standard cells extracted from the kit's layout too. signoff's own table
therefore labels every row by that view ("met" or "missed", never "on the schematic"). The macro
catcal_ota, flattened and extracted whole, has a configuration of its own (see Layout). The figures
below come from `make signoff` (`signoff run` on every configuration) on the tree of the last CI run,
read from build/signoff/catcal_ota/spec/values.csv and from the logs of the same run for the DC loop
gain and the LSB, which no row judges. The model's figures are its own (view: model), from parameters
that its testbench simulates on the same views. Offsets are nominal except where seeds are named.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| offset after trim (mV) | ≤ 1.0 | 0.097 | 0.051 | 0.025 | 0.197 | system |
| offset after trim, worst of 10 seeds (mV) | ≤ 1.0 | 0.231 | 0.310 | 0.410 | 0.235 | system |
| offset before trim, worst of 10 seeds (mV) | | 4.80 | 5.33 | 4.85 | 4.95 | system |
| done after enable (µs) | ≤ 8 | 6.40 | 6.40 | 6.40 | 6.40 | system |
| THD after calibration, 2.4 pF (dBc) | ≤ −60 | −78.4 | −79.7 | −78.6 | −77.3 | system |
| THD after calibration, worst of 10 seeds (dBc) | ≤ −60 | −74.0 | −72.7 | −75.6 | −72.2 | system |
| THD, 2.4 pF (dBc) | ≤ −60 | −80.2 | −81.1 | −79.7 | −79.2 | thd |
| UGB, 2.4 pF (MHz) | ≥ 25 | 44.3 | 39.6 | 40.3 | 48.6 | ac |
| phase margin, 1.6 pF (°) | ≥ 55 | 62.6 | 59.6 | 61.8 | 63.4 | ac |
| DC loop gain (dB) | | 41.5 | 41.7 | 40.4 | 42.2 | ac |
| noise, 1 kHz to 10 MHz (µVrms) | ≤ 100 | 56.2 | 57.2 | 62.9 | 50.5 | noise |
| trim reach (mV) | ≥ 15 | 22.5 | 23.8 | 24.6 | 20.5 | trim |
| LSB (mV) | | 0.721 | 0.764 | 0.791 | 0.659 | trim |
| offset with the code held at −40 and 85 °C, worst of 10 seeds (mV) | ≤ 1.0 | 0.619 | | | | held_offset |
| supply power, vdd and vdig (mW) | ≤ 0.5 | 0.437 | | | | power |
| DAC current at the first comparison against final (%) | ≤ 1 | 0.0006 | 0.0007 | 0.0001 | 0.0034 | dac_ready |
| tail reference after a 1 µs supply ramp against its operating point (%) | ≤ 1 | 0.00002 | 0.00004 | 0.00005 | 0.00009 | bias_startup |
| pair Vds − Vdsat (mV) | ≥ 50 | 344 | 173 | 354 | 330 | headroom |
| tail Vds − Vdsat (mV), out of reach | ≥ 50 | 74.8 | 37.8 | 71.3 | 72.4 | headroom |
| Ron of S1 and S3 (Ω) | ≤ 2000 | 632 | 1330 | 918 | 418 | switch_ron |
| comparator, 1 mV resolved (ns) | ≤ 10 | 1.72 | 2.66 | 2.35 | 1.26 | comparator |
| comparator idle current (nA) | ≤ 100 | 18.1 | 15.5 | 23.8 | 13.8 | comparator |
| comparator offset σ, 10 seeds (mV) | ≤ 5 | 1.79 | 1.73 | | | comparator |
| DAC carry 31→32, worst of 10 seeds at tt (LSB) | ≤ 0.25 | 0.091 | | | | dac |
| model THD against transistors (dB) | ≤ 3 | 0.73 | | | | model |
| model residual after the search (mV) | ≤ 1.0 | 0.426 | 0.446 | 0.480 | 0.398 | model |
| dynamic range, model (dB), stretch | ≥ 66 | 69.8 | | | | model |
| routing violations of catcal_ctrl | 0 | 0 | | | | flow |
| setup slack, slow and fast, 5 % derate (ns) | ≥ 0 | 77.8 | | | | flow |
| hold slack, slow and fast, 5 % derate (ns) | ≥ 0 | 0.171 | | | | flow |

The tail headroom row is missed at ss_cold. Three attempts and the analysis that puts it out of
reach are recorded in doc/attempts/, and the row stays in signoff/pending, printed with its figure.
THD at the 0.65 V crest, which the row guards, holds at ss_cold (−81.1 dBc). The controller passes
its own testbench (`logic`: 0 failures) and the Icarus reset test (0 unknown outputs). The five
planted faults are caught; the two that change a block's circuit (the switches' narrow nfet and the
bias's two-unit reference) patch its layout script and its schematic alike, because the testbenches
simulate the extraction. The model, the flow's slow and fast corners (the flow times both in one run,
so its rows stand in the tt column) and the datasheet's figures are described in doc/datasheet.md,
which names the run of each figure. The crossings of the corners are in doc/crossings.md.

The phase margin into 1.6 pF at ss_cold is 59.6° with every block extracted, S3 included, against
66.3° on the schematic (`signoff sim signoff/catcal_ota.toml ac --corner ss_cold`, with and without
`--schematic`; the schematic keeps the top level's wire estimates). At the crossing ss_cold_lowrc
(ss devices, low resistors and capacitors, −40 °C, 1.71 V) it is 56.1° since P3 to P6 went to
l = 0.55 (doc/attempts/ota_gain_1.md; doc/crossings.md, made before that change, gives 56.0°). It
was 54.3° there before the level-shift bypass capacitors were doubled and the DAC's bit tracks
reordered (doc/failures.md).

### The trim over temperature

The held_offset testbench trims each of the 10 seeded parts at tt and 27 °C with the closed loop
(a successive approximation on the sign of out − vin by alter and op, then the better neighbour),
holds the code and reads |out − vin| at −40 and 85 °C in the same run, so that the part keeps its
mismatch draw. The worst part reads 0.619 mV at −40 °C, and 0.344 mV is the worst at 85 °C. The
trimmed residual at 27 °C is at most 0.320 mV. Before the tail reference was changed, a part
trimmed for +6 mV read +1.09 mV at 85 °C and −0.80 mV at −40 °C.

The untrimmed offset is mostly the PMOS mirrors' (about 70 % of its variance, against 1.23 mV σ for
the pair). Longer mirrors, the direct cure, cost the phase margin at ff_cold, so only the level-shift
sinks were changed (two tail units in series, 0.26 mV σ against 0.65 mV). Over the 10 seeds of the
held_offset testbench at tt, the untrimmed offset is 0.42 to 4.27 mV. Seeds do not name the same
part across a change of the device count (every drawn block changed it), or across testbenches, so
these are spreads, not parts. The system testbench's 10 seeds spread 3.1 to 3.4 mV σ at the four
corners (doc/yield.md), and the per-device sensitivities on the schematic at tt give 2.7 mV σ in
all.

At a fixed process and resistor corner the LSB moves by −0.66 to −0.60 % at −40 °C and by +2.97 to +3.15 % at 85 °C
against 27 °C (doc/crossings.md, `make crossings`), within the ±4 % planned. The reach scales about
as iref^0.8, because the tail no longer follows iref while the DAC units do. At ff_cold, where it
is smallest, the trim testbench (`--at iref_ua=7,8,10,12`) gives 15.5, 17.2, 20.5 and 23.8 mV, so
iref must stay above 7 µA (30 % low). At 12 µA the LSB reaches 0.914 mV at ss_hot.

A run of `.ci/run` on a fresh clone with an empty HOME, at fabd0a5, took 19.2 minutes on 8
cores and printed a CPU time of 8,061 s (user and system, children included), with `make sim` beside
`make test` and the eight configurations side by side, within the 30 minutes and 12,000 s set for
CI; its spec checks of catcal_ota and catcal_fd took 699 and 1,052 s, side by side. The four runs
before it, of the same testbenches and configurations, took 18.0 to 22.4 minutes and 7,664 to
9,371 s (doc/design_review.rst, G3).
Every configuration solves with KLU, and catcal_fd's sign-off runs at a lower priority
(nice 5), so that catcal_ota's spec check ends first and the fault runs that follow it, which keep
few cores busy, overlap catcal_fd's runs. The run before these two changes, on this machine, took
29.9 minutes and 12,130 s, and its catcal_ota fault runs held the last four minutes nearly alone; an
earlier tree with the same testbenches took 13.0 minutes and 5,302 s on the machine before this one.
Single runs give the part that each change plays, since the machine's own speed spreads: KLU takes
the same iterations in about 13 % less CPU (three runs of each, side by side), while one deck,
catcal_ota's system testbench at tt run by ngspice alone, took 39 to 67 s of CPU here from one run
to the next, and 20.5 s on the machine before (doc/failures.md, Testbench time). The system,
calibration and thd testbenches take the controller's clock as a sine that the kit inverter at its
input squares, since a pulse source's four breakpoints a period set most of their time points, and
the thd testbenches run at reltol 1e-3; the run before that change took 32.1 minutes and 13,873 s on
a machine whose speed was not measured. The run ends in SIGNOFF OPEN for catcal_ota, whose one open
row is the tail headroom, SIGNOFF OPEN for catcal_fd, whose open rows are the three in
signoff/pending, and SIGNOFF PASS for the five blocks and the macro.

## Layout

Every analog block is drawn by a short Magic Tcl script in layout/ from the kit's device generators,
with its placement kept as data at the top of the script (a finger order, a unit map) and the gate,
drain and source nets of each symbol. The wiring runs on named tracks and channel lines, and every
port is a metal3 pin. `make centroid` (catcal/centroid.py) flattens and extracts each drawn cell in
Magic, classifies every device by its nets, and prints each matched group's centroid error in unit
pitches (0 failures).

| Block | Matching | Area (µm²) | Own row, extracted, over the four corners |
|---|---|---|---|
| cc_bias | ΔVgs/R cell as 80 fingers of 10 µm in two mirrored rows (the iref diode, its copy beside it and the eight wide devices interleaved), PMOS 1:8 and 4:2 mirrors as common-centroid rows with dummies, the source resistor as three segments with a dummy on each side, the 17 DAC reference units in two columns between dummy rows | 8598.5 | tail unit current at 85 °C over −40 °C, 1.319 to 1.322 (1.15 to 1.5) |
| cc_ota | input pair ABBA over 8 fingers a side with a dummy at each end, each mirror interdigitated ABBA with dummies, the level-shift sink stacks common-centroid, the tail's 16 fingers beside the pair, tap rings, the 0.8 pF MIM capacitors over the PMOS mirrors | 5560.9 | open-loop gain into 2 pF with the DAC at code 32, 40.45 to 42.23 dB (≥ 40) |
| cc_trimdac | 63 units and the half unit, one native nfet_05v0_nvt (w = 0.42, l = 20) a slot, in two columns of 34 rows with a dummy row at each end, bit 5 alternating between the columns, the other bits in pairs of rows mirrored about the centre, bit tracks ordered by unit count | 4226.6 (goal ≤ 6000) | full-scale current 17.6 to 18.6 µA (15.8 to 20.0) |
| cc_switches | each transmission gate over its own break-before-make logic, S1 beside S2 and S4 beside S3, the inn side the mirror image of the inp side, one finger a gate device | 1512.2 | Ron of S1 and S3, 417.6 to 1330.4 Ω (≤ 2000) |
| cc_comparator | input pair D A B B A D with A and B drain to drain, the latch, precharge and logic mirrored about the pair's axis, the clocked devices and the logic away from the pair, three tap rings | 1742.0 | 1 mV resolved, clock to q, 1.26 to 2.67 ns (≤ 10) |

Each block is DRC clean (KLayout and Magic's full rules) and LVS matched in its own configuration,
signoff/NAME.toml, which holds the row named above at the four corners. The pair, mirror, sink and
bias-mirror centroids coincide (0.000 pitch, against 0.1), and each DAC bit's centroid lies within
0.5 pitch of the array centre. The native thick-oxide DAC unit holds 0.61 % of current σ (RMS of
the dac testbench's estimate over 10 seeds), so vbd carries 1.34 to 1.42 pF in all (dac_ready).

### The macro

layout/catcal_ota.tcl places the five blocks in two rows about a channel of named metal3 tracks and
writes build/layout/catcal_ota.gds and its LEF, build/layout/catcal_ota.lef (CLASS BLOCK). cc_ota
and cc_trimdac form the south row, cc_trimdac turned so that its steering faces cc_ota's channel
lines. cc_comparator, cc_switches and cc_bias form the north row, the last two upside down with their
pins facing the channel. Every block port reaches its track by a metal4 strap. vdd and vss run as
1.5 µm rails, vss between the input's tracks (inp, vin, vcm) and those of the output and the feedback
node, and tl and tr lie apart. The clocked and digital nets leave their blocks straight to the nearer
edge and never enter the channel. The macro measures 186.75 × 165.61 µm (30 928 µm²).

| Pin | Layer | Side | Centre from the lower-left corner (µm) |
|---|---|---|---|
| vdd (1.5 µm wide), vss (1.5 µm wide) | met3 | west | y = 77.33, 85.63 |
| out, vin, vcm | met3 | west | y = 83.28, 87.98, 88.88 |
| iref | met3 | east | y = 82.38 |
| half, c5, c4, c3, c2, c1, c0 | met4 | south | x = 89.25, 94.25, 99.25, 104.25, 109.25, 114.25, 119.25 |
| cmp, cmp_clk, in_vcm, fb_open | met4 | north | x = 2.50, 27.50, 35.18, 59.68 |

signoff/catcal_ota_macro.toml lists the macro alone, with its layout and LEF. It passes DRC, LVS and
the LEF check, and its one row runs the system testbench at tt on the whole macro, flattened and
extracted: the offset after the macro's own calibration is 0.097 mV (≤ 1.0). Its LVS netlist is
written by make from spice/ without the top level's wire estimates, which only the simulations of
the blocks' configuration carry. `make wires` extracts the macro and the blocks and holds the
macro's top-level wiring on each inner net under its estimate in spice/catcal_ota.spice.

| Net | Drawn top-level wiring (fF) | Estimate (fF) |
|---|---|---|
| inp | 21.2 | 25 |
| inn | 18.0 | 22 |
| out | 23.2 | 28 |
| tl | 9.6 | 12 |
| tr | 11.2 | 14 |
| vbn | 20.6 | 25 |
| vbd | 7.3 | 10 |

![catcal_ota](doc/catcal_ota.png)

## catcal_fd, the fully differential buffer

catcal_fd is the fully differential form of catcal_ota, beyond the specification and built on
first-cut transistors. It takes 1.0 Vppd (0.5 Vpp a side, in antiphase) about an input common mode
near vcm = 0.9 V on vinp and vinn and drives outp and outn, 2 pF ±20 % a side. It trims its own
differential offset at power-up with catcal_ota's bias, DAC, comparator, switches (twice) and
controller, reused unchanged. The amplifier is a differential difference amplifier: pair A compares
inp with fbp (outp in normal mode) and pair B inn with fbn (outn), so each pair sees only its own
small error, and the two share the mirror nodes tl and tr. Common-mode feedback holds the output
common mode at the input common mode, so the pairs stay balanced at any input common mode in range
and a trim made with every gate at vcm holds there too.

```
        vdd ──┬───────────────┬────────────────────┬───────────────┐
              P3 ══ 1:1 ══ P5                      P4 ══ 1:1 ══ P6
          tl ─┤ (gates 0.3 V  ├──► outn        tr ─┤ (gates 0.3 V  ├──► outp
              │  below tl)    cascode (vcas)       │  below tr)    cascode (vcas)
              │               fixed part (vbn) ║ cmfb part (cmfb)  fixed part (vbn) ║ cmfb part (cmfb)
   pair A: M1A (inp) → tr, M2A (fbp) → tl, tail M9A (8 units on vbn)
   pair B: M1B (inn) → tl, M2B (fbn) → tr, tail M9B (8 units on vbn)
   cc_cmfb: (outp against inp) + (outn against inn) ──► pmos mirror 1:3 ──► diode ──► cmfb
   cc_switches, one a side: vinp or vcm → inp, outp or vcm → fbp; vinn or vcm → inn, outn or vcm → fbn
   cc_trimdac ──► tl, tr      cc_comparator: outp against outn ──► cmp      catcal_ctrl, unchanged
```

| Block | Netlist | Ports |
|---|---|---|
| cc_fd_ota | spice/cc_fd_ota.spice | vdd vss inp inn fbp fbn outp outn vbn cmfb tl tr |
| cc_cmfb | spice/cc_cmfb.spice | vdd vss outp outn inp inn vbn cmfb |
| catcal_fd | spice/catcal_fd.spice | vdd vss vinp vinn vcm outp outn iref c0 … c5 half in_vcm fb_open cmp_clk cmp |
| catcal_fd_core | spice/catcal_fd.spice | the ports of catcal_fd, then fbp_sw fbp fbn_sw fbn cmfb_sense cmfb |

catcal_fd_core keeps the switches' side of fbp and fbn apart from the amplifier's, and cc_cmfb's
output apart from the sinks' gate, so that fd_ac breaks the differential loop with a Tian probe in
each feedback path, driven in antiphase, and the CM loop with a probe at cmfb. Each output sink is a
fixed part on vbn and a cmfb part on cmfb under one cascode, which holds the DC loop gain above
40 dB. cc_cmfb draws about 17 µA at tt.

The rows are the project's own, named fd_ and not locked, in signoff/catcal_fd.toml. cc_fd_ota and
cc_cmfb are simulated on the schematic with wire estimates (they are not drawn yet); the reused
blocks and the testbenches' standard cells from their extraction. The figures below come from
`signoff run signoff/catcal_fd.toml` in `make test` of the last CI run, read from
build/signoff/catcal_fd/spec/values.csv; their view is the schematic of cc_fd_ota and cc_cmfb with
the other blocks extracted. Offset is
(outp − outn) − (vinp − vinn) with both inputs at 0.9 V.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| fd_main_tt: offset after the IP's own trim (mV) | ≤ 1.0 | 0.352 | | | | fd_system |
| fd_main_thd_tt: THD after the IP's own trim, 1.0 Vppd, 2.4 pF a side (dBc) | ≤ −60 | −88.9 | | | | fd_system |
| fd_offset_trimmed, worst of 10 seeds (mV), missed | ≤ 1.0 | 0.338 | 0.804 | 0.439 | 1.063 | fd_calibration |
| fd_offset_untrimmed, worst of 10 seeds (mV) | | 7.51 | 7.94 | 7.53 | 7.70 | fd_calibration |
| fd_cal_done (µs) | ≤ 8 | 6.40 | 6.40 | 6.40 | 6.40 | fd_calibration |
| fd_thd, 2.4 pF a side, vicm 0.9 V (dBc) | ≤ −60 | −88.9 | −79.5 | −88.3 | −91.2 | fd_thd |
| fd_input_cm_thd, vicm 0.85 and 0.95 V, the worse (dBc) | ≤ −60 | | −61.0 | −76.7 | | fd_thd |
| fd_ugb, 2.4 pF a side (MHz) | ≥ 25 | 44.8 | 40.8 | 41.2 | 48.4 | fd_ac |
| fd_phase_margin, 1.6 pF a side (°) | ≥ 55 | 65.4 | 61.8 | 64.2 | 66.3 | fd_ac |
| fd_cm_phase_margin, 1.6 and 2.4 pF, the smaller (°) | ≥ 55 | 56.7 | 57.0 | 56.0 | 57.7 | fd_ac |
| fd_gain, DC loop gain at code 32 (dB) | ≥ 40 | 45.4 | 45.7 | 44.0 | 46.5 | fd_ac |
| fd_noise, 1 kHz to 10 MHz, differential (µVrms), missed at ss_hot | ≤ 100 | 91.1 | 90.1 | 100.4 | 83.6 | fd_noise |
| fd_trim_range, the smaller sign (mV) | ≥ 15 | 22.1 | 22.9 | 24.0 | 20.5 | fd_trim |
| fd_held_offset, code held at −40 and 85 °C, worst of 10 seeds (mV) | ≤ 1.0 | 0.803 | | | | fd_held_offset |
| fd_cm_error, worst of 10 seeds (mV), missed | ≤ 20 | 18.8 | 21.8 | 17.3 | 21.1 | fd_cm |
| fd_input_cm_offset, vicm 0.85 and 0.95 V, worst of 10 seeds (mV) | ≤ 1.0 | | 0.433 | 0.323 | | fd_input_cm |
| fd_cm_startup, output CM against input CM 1 µs after the supply ramp (mV) | ≤ 20 | 2.07 | 2.42 | 0.79 | 3.64 | fd_cm_startup |
| fd_power, calibration idle, vdd and vdig (mW) | ≤ 0.8 | 0.755 | | | | fd_power |

Three rows are missed and stand in signoff/pending with their figures. The output CM error over
the seeds comes from the ratio errors of cc_cmfb's mirror chain, about 2n·kT/q for each unit of
ratio error, since the sense pairs work in weak inversion. Larger mirrors lower the poles of the CM
loop, whose crossover is set by the cmfb part's current; three attempts are recorded in
doc/attempts/fd_cm_error_1.md to _3.md. The trimmed offset follows it: the trim is found with fbp
and fbn at vcm, and in normal mode they sit the CM error away from inp and inn, which unbalances
pairs A and B. The noise misses at ss_hot by 0.4 %; its largest source is the flicker noise of the
sinks' cmfb parts, which longer devices cut at the cost of the THD at the 0.6 V trough. The planted
fault (cc_cmfb's sense drains joined crosswise, tests/faults/cmfb_crossed_drains.patch) is caught by
fd_cm_startup. Design failures met on the way are in doc/failures.md, and the review findings F1 to
F3 in doc/design_review.rst.

`make sim` runs fd_system at tt beside catcal_ota's system testbench: power-up, calibration by the
controller, then the tone through the IP's switches, printing the trimmed offset and the THD.

## Use

```
make                     # builds the controller's d_cosim library with Verilator (ngspice vlnggen)
make layout              # draws the five blocks and the macro with Magic into build/layout/ (GDS, .mag, the macro's LEF)
make sim                 # draws the core and runs the whole of catcal_ota and of catcal_fd at tt, printing their figures
make centroid            # extracts the drawn cells and prints each centroid error
make wires               # the macro's top-level wiring against the wire estimates
make test                # pytest, the centroid and wiring checks, signoff run on the eight configurations side by side, the pending list
make crossings           # each block's shortest testbench at three crossings and the LSB against temperature, writes doc/crossings.md (13 min beside other runs, not in CI)
make noise-contributors  # the largest noise sources at ss_hot, named on the schematic
make layout-png          # doc/NAME.png of each block and the macro from the drawn GDS, through KLayout
make flow                # catcal_ctrl through the stock OpenROAD flow on sky130hd into build/flow/
make yield               # spreads over 10 seeds at each corner and the model's calibration yield (30 min beside other runs, not in CI)
make datasheet-figures   # gain error, slew, CMRR, PSRR and the datasheet's plots (16 min beside other runs, not in CI)
```

`signoff` is a tool this project needs: it runs the benches at the corners and holds each figure to
the specification's locked limits. Its last line decides. Only SIGNOFF PASS is signed off, and
SIGNOFF OPEN means that everything that failed is in signoff/pending, the list of what is not met or
not built yet. The other tools are ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic (which draws the blocks
and the macro and extracts them for signoff), OpenROAD-flow-scripts under $FLOW_HOME with OpenROAD and Yosys, KLayout
for the pictures, matplotlib for the plots (installed by their make target), Python 3 with NumPy and pytest, and the sky130A
PDK under $PDK_ROOT.

## Layout of the project

| Path | Holds |
|---|---|
| spice/ | one subcircuit a file, catcal_ota.spice, and catcal_fd.spice with cc_fd_ota.spice and cc_cmfb.spice |
| rtl/, tb/ | catcal_ctrl.sv, its d_cosim wrapper, its bench and reset test |
| benches/ | ngspice testbenches, one a bench (catcal_fd's are named fd_*), noise_contributors.sp (schematic only), model/ (the model's own decks) |
| flow/ | config.mk, constraint.sdc and run.sh, catcal_ctrl through OpenROAD-flow-scripts |
| datasheet/ | figures.py and plots.py (doc/datasheet_figures.md and the plots), yield_record.py (doc/yield.md) |
| layout/ | one Magic Tcl script a block (placement kept as data), catcal_ota.tcl (the macro), common/shapes.tcl (boxes, cuts and pins in microns), snapshot.py (pictures) |
| catcal/ | Python: harmonics.py (THD), offset.py (offset readout), centroid.py (placement check on the drawn cells), wires.py (the macro's top-level wiring against the estimates), model.py (the behavioural model), model_bench.py (its block simulations), runs.py (figure reader) |
| crossings/ | crossings.toml (the crossings added to the sign-off corners) and report.py, the generator of doc/crossings.md |
| design/ | schematic.toml (noise contributors on the schematic) and datasheet.toml (the datasheet's testbenches) |
| tests/ | pytest, with cases/ and faults/ (the planted faults, deliberate test bugs applied to a copy) |
| signoff/ | catcal_ota.toml (every row of the specification), one configuration a block, catcal_ota_macro.toml (the macro), catcal_fd.toml (the fully differential version's fd_ rows), the locked limits, pending |
| doc/ | datasheet.md, design_review.rst, failures.md, attempts/ (records of attempts at a missed row), crossings.md, datasheet_figures.md and yield.md (generated), the plots and the layout pictures |
