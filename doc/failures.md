# Design failures

Each entry gives what failed in simulation, its cause and the fix. Runs are schematic runs of the
first cut.

## cc_ota

- **Pair in triode at the 1.15 V crest, ss_cold.** A plain pfet_01v8 diode drops 1.09 to 1.33 V at
  ss_cold for any width tried (up to 160 µm, L from 0.35 to 0.8 µm), so tl and tr sat at 0.45 to
  0.48 V. The pair's Vds − Vdsat was −46 to −74 mV and THD in unity gain was −40.5 dBc. Fix: the
  gates of P3 to P6 sit one level shift below tl and tr (a 70 kΩ poly resistor carrying 5 µA,
  bypassed by a 0.4 pF MIM capacitor). tl rises to 0.78 V at ss_cold and THD is −78 dBc there.
- **Tail below 50 mV of Vds − Vdsat at the 0.65 V crest.** The LVT pair needs about 0.575 V of Vgs
  at ss_cold, which leaves the tail node at 76 mV. Attempts, each run with the headroom testbench at
  the four corners:
  1. Tail of eight units of w = 8, l = 1: −6.3 mV at ss_cold, 25 to 34 mV elsewhere (Vdsat 83 mV).
  2. Pair twice as wide: 12 mV more, but 6° less phase margin. Not kept.
  3. Tail unit four times wider (w = 32, l = 1): 23.4 mV at ss_cold, 64 to 69 mV elsewhere. Tail
     unit of the same area but shorter (w = 16, l = 0.5): 28.4 mV at ss_cold, 70 to 74 mV elsewhere.
     The shorter unit is kept.

  A saturated nfet_01v8 tail at 80 µA and −40 °C has at least about 33 mV of Vdsat however wide it
  is, so no tail reaches 50 mV at ss_cold. A pair four times wider (w = 320) gives 64.5 mV but 45° of
  phase margin at ss_cold. The row stays pending at 28.4 mV on the schematic and 28.7 mV on the
  extracted core.
- **DC gain 40.5 to 42.3 dB against the 44 dB planned.** Output resistance is 170 to 200 kΩ, and the
  5 µA of level-shift current in the output branches costs about 1 dB. Not fixed, because THD has
  more than 15 dB of margin.
- **Fatal model error for nfet_01v8 w = 4, l = 1, nf = 2** ("Dsub negative" on 2 µm fingers). Fix:
  single-finger level-shift sinks.

## cc_trimdac and cc_bias

- **Trim reach 12.7 mV at ss_cold with Iu = 0.20 µA.** gm1 came out near 850 µS at tt and 970 µS
  cold rather than the planned 600 µS. Fix: Iu of 0.27 µA, which costs 17.5 µA in the DAC against
  14 µA planned. The trim testbench then gave 19.5 mV of reach at ss_cold on the extracted core.
- **Fatal model check at w = 0.42, l = 20 on the ss models** ("Pclm negative"). Fix: unit width 0.5 µm.
- **DAC reference copy 18 % low at ss, −40 °C.** The quarter copy was narrower than the tail unit.
  Fix: four tail units in series.
- **Unit current spread of ±12 % over corners.** The pfet mirror at w = 8, l = 1 ran in weak
  inversion. Fix: w = 4, l = 4, spread now about ±7 %.
- **Starved unit stacks (0.28 V of headroom at tt)** with an LVT cascode gated at vbd. Fix: the
  cascode was dropped.

## cc_switches and cc_comparator

- **pfet_01v8_lvt would not load at l = 0.15.** The kit has no model below l = 0.35. Fix: l = 0.35.
- **About 2 mV of comparator hysteresis.** The NAND inputs loaded outn and outp by an amount that
  depended on the held q. Fix: two equal inverters ahead of each NAND input.
- **Comparator offset σ of 3.8 mV with a w = 4 or w = 8 pair**, too close to the 5 mV budget. Fix:
  pair w = 12, l = 0.5, latch devices at l = 0.5. σ is now 3.0 mV over 10 seeds at tt.
- **Comparator idle current over 100 nA at ff and 85 °C** (111.6 nA at 1.71 V and 144.4 nA at 1.89 V
  with high passives, `make crossings`). Four off pfet_01v8 at l = 0.15 in the output buffers and the
  NAND latch leaked about 32 nA each. Fix: the PMOS of the buffers and the latch are pfet_01v8_hvt, as
  in the kit's standard cells. Idle current is now 18.9 nA there, and resolve time at ss_cold rose from
  1.11 to 1.42 ns.

## System

- **Offset before trim still drifting 4 µs after the supply ramp.** vbd carries several picofarads of
  unit gates fed by about 2 µA, so the DAC current reaches 99 % only 5.8 µs after the ramp. First fix
  in the system testbench: enable at 9.05 µs, 8 µs after the ramp ends. With cal_en 50 ns after
  rst_n, seed 6 at ss_cold was then left at 3.17 mV after trim. Fix: the native DAC units put 1.3 pF
  on vbd, fed 5 µA, and the testbench enables 50 ns after reset.

## Trim held over temperature

Runs here are benches of `signoff/catcal_ota.toml` with cc_ota and cc_trimdac extracted and cc_bias
schematic, at tt unless a corner is named.

- **Held trim drifted with gm1 held.** With the tail following temperature, the error at code 32
  moved by −0.37 and +0.47 mV at −40 and 85 °C (schematic). N7's Vgs moved nd 80 mV against out, so
  P5 and P6, and N7 and N8, ran at different Vds. Fix: N7 and N8 at w = 7, l = 1.25 (gm/ID about
  7.5). nd now moves about 20 mV and the drift at code 32 is −0.05 and +0.06 mV.
- **First ΔVgs/R cell tracked too weakly.** With 2.5 µA, K = 6 and w = 40, l = 1 units the tail went
  only as T^0.5, and the LSB rose 4.0 % from 27 to 85 °C. The log term was too small and the 10 µA
  diode ran in moderate inversion. Fix: K = 8 with w = 80, l = 1 units at 1.25 µA (L = ln(K·iref/I)
  about 4.2), which gives +3.2 %.
- **Supply current 29.7 µA higher with an 80 µA tail.** The tail drawn by the first cut was 74 µA,
  and every extra microampere of tail is drawn again through the mirrors. Fix: the cell's resistor
  sets 74 µA at tt, and the supply current rises by 19.2 µA (cell, vbn branch and the larger DAC
  reference copy).
- **PMOS mirrors could not take a smaller share of the offset.** They carry about 70 % of the
  untrimmed offset's variance (1.6 mV σ each, against 1.23 mV for the pair). Longer mirrors lower
  their share as 1/L, but each 0.1 µm of PMOS length costs about 3° of phase margin at ff_cold,
  because the tl and tr poles fall faster. P3 to P6 at 24/1 gave 46.1° and 48.9° at ff_cold and
  ss_cold, 24/0.75 gave 51.7° and 53.6°, and 16/0.6 or 20/0.6 gave 53.9° and 54.7°, each against
  55°. Widths of 16 to 28 µm at l = 0.5 moved the margin by less than 1.3°. Not taken. The sinks'
  share fell from 0.65 to 0.26 mV σ with each sink made of two tail units in series.
- **No thin-oxide DAC unit met both the matching and the vbd budget.** At a fixed unit current the
  current σ of an nfet_01v8 unit falls only with L, while its gate capacitance grows with W·L, so
  1 % at w = 0.42 needs l ≈ 19 µm and puts about 3.3 pF on vbd. Units of w = 0.5, l = 12 gave
  2.5 pF with 1.30 % σ (RMS of 10 seeds), and w = 0.42, l = 16 to 17 gave 2.8 to 3.0 pF with 0.97 to
  1.19 %. nfet_g5v0d10v5 at l = 20 matched at 1.00 %, but vbd then sits at 1.41 V at ss_cold and
  leaves the PMOS copy 0.3 V. Fix: the native thick-oxide nfet_05v0_nvt at w = 0.42, l = 20
  (0.74 % σ from 150 units, 15.7 fF of gate), with vbd near 0.65 V at tt.
- **No model at l = 22 for the thick-oxide devices** ("could not find a valid modelname"). The
  models stop at 20 µm. Fix: l = 20.
- **li.5 and met1.5 on the first drawn DAC.** Local interconnect and metal1 did not overlap the long
  poly and tap contact strips enough along them. Fix: both are extended along each strip.
- **DAC reference copy short at ss_cold.** The nfet copy of the iref diode loses about 1.8 % per
  100 mV of its drain below the diode's gate, and pgate sits at 0.34 V at ss_cold against 0.62 V
  on the gate, so the full scale is 17.6 µA there against 18.6 µA at tt. Not fixed, because the
  reach keeps 23.4 mV at ss_cold.

## Repairs of the testbenches

- **ota_gain misses 40 dB at ss_hot once the DAC's current flows.** The gain testbench used to leave
  tl and tr without the DAC's common-mode current. With cc_trimdac at code 32 in the testbench,
  about 49 µA instead of 40 µA runs through the output mirrors and adds nothing to gm, so the gain
  fell from 41.2 to 39.5 dB at ss_hot with the first-cut cc_ota. Fix: N7 and N8 at w = 8.4,
  l = 1.5 (40.01 dB at ss_hot). l = 1.75 gave 40.21 dB but 53.0° of phase margin at the crossing
  ss_cold_lowrc, l = 2 gave 40.28 dB and 55.8° at ss_cold, and l = 1.5 leaves that crossing at
  54.3° (doc/crossings.md). Later N7 and N8 went back to 7/1.25 with P3 to P6 at l = 0.55
  (doc/attempts/ota_gain_1.md).
- **Headroom testbench singular at the split inn net.** Once catcal_ota wraps catcal_ota_core, the
  shared inn net belongs to the top level. Fix: the testbench probes `xdut.inn`.
- **DAC dummies read as two devices each by the centroid check.** Their middle node was tied to vss,
  so the pitch came out at 1.3 µm. Fix: the pitch is taken from the working units only.
- **No `sta::cmd_corner` in this OpenROAD.** Its timer uses scenes. Fix: the flow script asks for
  `sta::design_power [sta::cmd_scene]`.
- **The model testbench gave no value after the thd testbench was shortened.** It simulates
  benches/thd.sp itself and read its own window, 10 to 30 µs, from a record that now ends at 12 µs,
  so model_thd_agreement and model_residual failed in CI, and with them the bias fault, whose row
  then failed without the fault too. Fix: the model testbench reads the thd row's window, one period
  from 2 µs (0.72 dB against 0.72 dB before at tt). It first held a copy of that window; it now reads
  the window from the thd testbench's post command in signoff/catcal_ota.toml, so the two cannot
  drift apart (0.71 dB at tt in a model run after the change).

## Drawn core

Runs here are `signoff run signoff/cc_ota.toml`, `signoff run signoff/cc_trimdac.toml` and benches of
`signoff/catcal_ota.toml` with both blocks extracted.

- **High-ohm resistors read back as generic poly in LVS.** Magic 8.3.629 drops the RPM implant of
  res_high_po on a second GDS pass in one session, and the DRC check inside the script makes one. Fix:
  cc_ota.tcl writes the GDS before it runs DRC.
- **Tap-ring corners failed DRC** (licon.1 and mcon.2 at each corner). The contact strips of the ring
  crossed at the corners and left slivers. Fix: the contacts stop short of the corners.
- **tl coupled to tr and gl to gr** (17.4 and 21.0 fF) through adjacent channel lines. Fix: the channel
  order puts a supply or a same-side node between the two halves (1.2 and 4.1 fF).
- **Stale cells from an earlier run.** Magic's `load` reads cells left on disk. Fix: each script deletes
  its own cells before it draws.
- **A trim DAC layout could not match its schematic.** Each bit's unit stacks shared one middle net,
  while a drawn stack has its own, and LVS merges no series devices. Fix: one middle net a unit in
  cc_trimdac.py. The drawn array then gave a dac_carry of 0.031 LSB, worst of 10 seeds at tt.
- **Latch-up spacing (LU.2) in the DAC array.** The 20 µm units lay more than 15 µm from a p-tap with
  only a ring round the array. Fix: a tap under each vss column rail and a strip under the side vss line.
- **Metal1 below minimum area** on the unused gate contacts of the minimum switches and inverters. Fix:
  the pads are grown to 0.29 × 0.32 µm.
- **Layout drawn at twice its size.** `box values` takes lambda but reports internal units. Fix: boxes
  are set in microns.
- **Phase margin 54.0° at ss_cold into 1.6 pF on the first drawn cc_ota** (63.5° on the schematic).
  Wiring put about 90 fF on each of tl, tr, gl and gr and 63 fF on nd, with 17 fF from nd to out.
  Deleting those capacitors from the extracted netlist gave back 61.8°. Fix: tracks and channel lines
  that stop at their last joint, bands right-justified against the channel, gate straps that stop at
  the contact, like drains facing each other, and the MIM capacitors over the PMOS group whose gates
  they bypass. Wiring is now 55 to 59 fF on those nets and 25 fF on nd, and the margin is 58.2° at
  ss_cold (ac testbench, extracted). Each finger still has its own diffusion, so the drain junctions
  on tl and tr are twice the schematic's. That is the next step if more margin is needed.
- **Latch-up spacing (LU.2) in cc_ota** once the pair band sat at the bottom with 1.0 µm track pitch.
  Fix: drain and source tracks at 0.8 µm, gate tracks at 0.6 µm.
- **met3.6, capm.11 and met3.3d** at the resistor joins and the top-plate drops next to the MIM
  capacitors. Fix: 0.5 µm metal3 pads and a 2.5 µm gap between groups.
- **The drawn NMOS mirror gave half the schematic's gain step** (ota_gain at ss_hot 40.46 dB
  extracted against 40.92 dB on the schematic, doc/attempts/ota_gain_1.md). The schematic wrote N7
  and N8 as one finger of w = 7 µm, the layout draws two of 3.5 µm a side, and the models are binned
  by finger width, so the two read different output conductances at l = 1.25. Fix: N7 and N8 are
  written with nf = 2, and the schematic reads 40.47 dB.

## Model testbench

- **Transfer table of 2911 points took 14 minutes a corner.** Every point of the nested dc sweep of
  the whole buffer needed gmin stepping. Fix: 7 inputs from −6 to 6 mV and 15 output levels from
  0.55 to 1.25 V (105 points, under a minute). The polynomial fitted to the coarse table gives the
  same model THD within 0.3 dB at tt as the fit to the full one (both tables extracted), because the loop keeps the input within
  a few millivolts.
- **Transistor THD of −59.5 dBc at tt in the model testbench** against −76.8 dBc in the thd
  testbench, both with the core extracted. The controller's netlist names its d_cosim library under $ROOT, which the command
  testbench filled in only in its own deck, so the controller never loaded and ngspice ran on. Fix:
  included files are copied into the run folder with $ROOT filled in, and a run whose log says that
  a library or file could not be opened fails.

## Every block drawn, and the macro

- **Phase margin 54.3° into 1.6 pF at ss_cold_lowrc** (ac testbench, cc_ota and cc_trimdac
  extracted, 63.0° on the schematic). Deleting the wiring capacitors from the extracted netlist gave
  back 61.9°. The largest shares were tl and tr (2.5°), the DAC's bit lines (2.3°, mostly 20 fF
  between bit 4 and bit 5, which couples tl to tr at code 32) and gl and gr (1.8°). A wider bit-track
  pitch (0.6 to 1.0 µm) changed nothing, because the coupling sat in the drain straps that cross the
  tracks and in the exit lines. Fix: the level-shift bypass capacitors doubled to 0.8 pF (w = 14,
  l = 28), because the gates and wiring on gl and gr divided the coupling down, and the bit tracks
  ordered by unit count with bit 5's exit line beside the half unit's. The margin is 55.9° with those
  two blocks extracted and 56.1° with all five.
- **The macro read from the blocks' .mag files had 154 poly width errors, and LVS found the DAC's
  control gates open.** Magic saves the cells of the kit's generators at 10 nm and rounds their 5 nm
  edges. Fix: the macro reads each block from its GDS.
- **Top-level wiring of 28 to 44 fF on tl, tr, inp, inn and vbn** in the first macro, a single row
  with one channel, against estimates of 3 to 8 fF (`make wires`). cc_ota's lines face east, while the
  switches sat west of it and the DAC's tl and tr pins at its far side. Fix: two rows about the
  channel, the DAC turned left to right so that its steering faces cc_ota's lines, and cc_switches
  and cc_bias upside down over cc_ota with their pins facing the channel. tl and tr fell to 10 and
  11 fF.
- **Straps of inp and inn met** when cc_switches first sat over cc_ota's lines, because each line's
  strap rises past the tracks of the other row. The script's own check stopped it. Fix: cc_switches
  ends west of cc_ota's lines.
- **Ron(S1) rose from 1330 to 1513 Ω at ss_cold** when the w = 6 nfet and w = 12 pfet of each gate
  were drawn as two fingers, because the lvt models are binned by finger width. Fix: one finger at
  the schematic's width. The extracted Ron equals the schematic's.
- **The narrow-nfet fault broke the switches' layout build** instead of the row, because it narrowed
  S1 alone and the script refuses a slot that does not mirror its partner. Fix: the fault narrows
  the one width shared by the four gates, in the drawing and the schematic.
- **LU.2 at 63 places in cc_bias**: the fingers between the two rows of the ΔVgs/R cell lay more than
  15 µm from the substrate ring. Fix: a tap strip between the rows, joined to the ring.
- **LVS refused the bias resistor at l = 104.34 against 107**, drawn as six segments shortened to
  cancel their extra end contacts, because the length is compared within 1 %. The generator's own
  meander extracts 103.5 and 102.6 for six segments of 17.83 and 18.42, so it cannot reach 107 either.
  Fix: three segments of 35.67 that sum to 107. Their two extra end contacts (590 Ω each in the kit's
  model) leave the tail 1.4 % low at tt (bias_tail testbench, 9.44 against 9.59 µA a unit).
- **The bias fault's layout failed LVS**: with two reference units the array shrank under the
  resistor and the link, and the vbd run shorted onto the cell_source via. Fix: the strip keeps a
  height of at least 13.5 µm whatever the array's. The drawn 17-unit block is unchanged by this.
- **The comparator's trip point moved from −6.45 to −12.2 mV at tt** on its first extraction. The
  precharge and latch pfets shared one band, so the clk track ran beside the outp gate track alone
  (1.11 fF against 0.30 fF to outn). Fix: the precharge pfets in a band of their own with their gates
  facing away from the latch's, each mirrored track spanning its partner's image, and the supplies
  between the latch outputs and the q and clk lines. The trip point came back to −7.9 mV.
- **x1 and x2 of the comparator carried unequal capacitance**, first from the tail straps beside x2
  and then from the vss dummies beside x1 (on the schematic 1 fF on x1 moves the trip point by 9 mV).
  Fix: each A finger faces its B finger drain to drain, and the inner track level alternates between
  the halves from band to band. x1 and x2 both carry 11.87 fF.
- **The comparator's resolve time rose from 0.79 to 2.09 ns at tt**, because the buffer and latch nets
  ran out to lines in the side channels (9 to 13 fF against estimates of 2 fF). Fix: those nets rise
  over their own devices. The resolve time is 1.72 ns at tt (comparator testbench, extracted).

## catcal_fd, first cut

Runs are `signoff sim signoff/catcal_fd.toml` on the schematics of cc_fd_ota and cc_cmfb, with the
reused blocks extracted.

- **Both outputs at 0.04 V on the first operating point.** P5 and P6 at l = 0.75 with the width of
  P3's W/L carried 74 % of P3's current, and the fixed sink part (w = 192, l = 1) sank 106 µA at
  vbn where about 55 µA was meant, because nfet_01v8 at l = 1 has a lower threshold than the tail unit
  at l = 0.5. The CM loop ran out of range. Fix: P3 to P6 of one size, and the fixed part built of
  tail units.
- **DC loop gain 37.0 dB at tt** against 40 with plain sinks (fixed part at l = 1, cmfb part at
  l = 0.5). Their output conductance (4.4 and 3.8 µS) was larger than P5's (3.85 µS). P5 and P6 at
  l = 1 (w = 160) gave 39.7 dB and cut the phase margin into 1.6 pF to 54.5°, because their gates load
  tl and tr. Longer plain sinks (fixed part at l = 1.5) gave 37.8 dB. Fix: both parts of each sink
  under one cascode (vcas near 0.97 V from a long diode). The gain is 44.0 to 46.5 dB over the four
  corners (fd_ac).
- **THD −48.3 dBc at ss_cold** in the system testbench. The pfet_01v8 diode loads of the CM sense
  pairs dropped 1.18 V at ss_cold, so the sense drains sat at 0.53 V, below the source of the sense
  device whose gate was at the 1.15 V crest, and the CM loop let go at each crest. Fix: pfet_01v8_lvt
  loads. The drains sit near 1.04 V there and THD is −84.8 dBc.
- **CM phase margin 46 to 49° into 1.6 pF** once the cmfb part carried half of each sink. The sense
  devices (w = 16, l = 1) loaded the outputs, the tails and the sense node. Fix: sense devices of
  w = 4, l = 1 and loads of w = 2, which give 66.6° at tt against 46.3°.
- **Output CM 24 mV below the input CM** at tt with five tail units in the fixed part. Fix: four
  units. The output CM then lies within −4 to +6 mV of the input CM at the four corners (fd_trim's
  operating point at code 32).
- **fd_noise 100.4 µVrms at ss_hot** against 100. The cmfb parts of the sinks (w = 8, l = 0.5) gave
  42 % of the output noise power, 35 % as flicker noise (a printout of every device's share from the
  fd_noise deck at ss_hot). At l = 1 (w = 5) the figure fell to 84.6 µV, but the narrow devices left
  the sinks near triode at the 0.6 V trough (fd_input_cm_thd −50.9 dBc at ss_cold, vicm 0.85), and
  at w = 10 the CM phase margin fell to 41.2°. Not fixed: the row stays in
  signoff/pending with its figure (doc/attempts/fd_cm_error_3.md).
- **Output CM error from the sense chain's own ratios.** With cc_cmfb's pmos at l = 0.5, the copies
  xpm1 to xpm3 ran 1.07 to 1.22 times xpo's current at the nominal part over the corners, because
  their vds differs from the diode's. A ratio error ε moves the output CM by about ε·2n·kT/q.
  Fix: the pmos at l = 1, within 3.5 % at every corner; the cmfb diode resized so that the nominal
  parts sit within 4 mV. The spread over seeds stays (fd_cm_error in signoff/pending).
- **CM phase margin 41 to 48° into 1.6 pF** with the cmfb parts longer or wider. The CM loop's
  transconductance is the cmfb part's current over n·kT/q, so its crossover is set by that current,
  and the gate on cmfb and on the sense node brings their poles down to it. Fix: the cmfb parts kept
  at w = 8, l = 0.5 and the mirror at 1 µm² a device.

## Testbench time

Runs here are single runs of the testbenches at tt, alone on the machine, and the comparisons named
in each testbench's comment.

- **The tone of both system testbenches ran at reltol 1e-3, not 1e-4.** They stopped at 10.9 µs, set
  `option reltol=1e-4` and resumed, and their comments said the tone ran at 1e-4. ngspice takes the
  tolerance when the transient is set up, so the resumed run kept 1e-3: catcal_ota's system
  testbench at tt took the same 3588 time points with and without the line. Fix: the stop and the
  option are gone; both run at 1e-3 and a 10 ns step throughout, and their comments give the
  comparison with 1e-4 and 5 ns (offsets to 0.1 µV, THD to 0.02 dB).
- **CI took 32.1 minutes and 13,873 CPU-s** against 30 minutes and 12,000 s. The testbenches' 10 MHz
  pulse clock set four breakpoints a period, and ngspice restarts from a small step at each one, so
  the clock set most of the time points though only the controller sees it: 9877 time points in
  catcal_ota's system testbench at tt against 3577 with the clock below (32.5 against 20.5 s of CPU),
  and 4733 against 1295 in the thd testbench at reltol 1e-3. Fix: in the system, calibration and thd
  testbenches the clock is a sine that the kit inverter at the controller's input squares into
  1.7 ns edges, its phase set so that the controller takes the enable at the same edge as before
  (done 6.40 µs after enable at the four corners); the thd testbenches run at reltol 1e-3 and 10 ns,
  the same THD to 0.02 dB as at 1e-4 and 5 ns at every corner they run. The power testbenches keep
  the pulse, since they judge the digital supply's current, and so do the datasheet's calibration
  and thd_amplitude testbenches, which CI does not run and whose recorded runs were made with it.
- **CI took 29.9 minutes and 12,130 CPU-s on a slower machine**, against 30 minutes and 12,000 s,
  with the testbenches that had taken 13.0 minutes and 5,302 s on the machine before. One run of
  catcal_ota's system testbench at tt by ngspice alone took 39 to 67 s of CPU there against 20.5 s, and catcal_ota's
  fault runs, which keep two to four cores busy, ran nearly alone for the last four minutes, since
  both spec checks ended together. Fix: every configuration solves with KLU (`options = "klu"`
  under `[spice]`), the same 17,766 iterations in that run in about 13 % less CPU, and catcal_fd's
  sign-off runs at nice 5, so that catcal_ota's spec check ends first and its faults overlap
  catcal_fd's runs: 19.5 minutes and 8,240 s on the same machine.
