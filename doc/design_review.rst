Design review
=============

The plan was reviewed before design work by working concrete cases through it with hand
calculations, without simulation. A second reading of the plan and the specification added N1 to N4. The first cut changed the plan in one
place, the level-shifted PMOS mirror of cc_ota, and that change was reviewed the same way with short
runs (L1). The review of the first cut and of the plans for the drawn core and the model added D1 to D8.
The review of the drawn core and the model, and of the plan for a trim that holds over temperature,
added E1 to E10 and P1 to P3. The review of the held trim and the all-drawn macro added G1 to G4, and
the review of the plan for the fully differential version, catcal_fd, added F1 to F3. The review
of the documents for the buffer's use on the chip added U1. Each finding
below gives the failing case,
its severity, the fix taken and the test or run that covers it. A run named here is listed in the
README with its result, or in ``signoff/pending`` while it is not met or not built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A half-LSB unit present during and after the search shifts every DAC level alike, so the
       sign-only search still ends up to one LSB on one side (1.1 mV at ss_hot).
     - serious
     - The half unit has its own control (``half``), raised only while the search runs.
     - ``logic`` bench (offsets at ±(k + ½) LSB); ``offset_trimmed`` over 10 seeds
   * - R2
     - A kit MIM load moves with the capacitor corner (2.69 pF at cap high, 1.41 pF at cap low), so
       UGB and phase margin would be judged at the wrong load.
     - serious
     - The bench load is a plain capacitor of ``{cload}``. The IP's own capacitors stay kit devices.
     - ``ugb`` at 2.4 pF and ``phase_margin`` at 1.6 pF
   * - R3
     - With K = 2 the PMOS diode node pole falls to 125–180 MHz against 60 MHz UGB at ff_cold, and
       pfet_01v8 at ss_cold leaves the pair no Vds at 1.15 V input.
     - serious
     - K = 1 with ID1 = 40 µA. P3 and P4 are sized first for tl, tr ≥ 0.75 V at ss_cold.
     - ``pair_headroom`` and ``tail_headroom`` rows at every corner; ``phase_margin``
   * - R4
     - Flicker noise of a small NMOS mirror and 5 kΩ switches bring the noise to 85–96 µV at ss_hot.
     - serious
     - N7 and N8 in strong inversion at L ≈ 1.5 µm, pair W·L ≥ 40 µm², Ron(S1, S3) ≤ 2 kΩ.
     - ``noise`` at every corner, with its largest contributors printed
   * - R5
     - A transmission gate of nfet_01v8 and pfet_01v8 at 0.9 V is nearly off at ss_cold (Ron about
       100 kΩ), which puts a 32 MHz pole in the loop.
     - serious
     - Switches of nfet_01v8_lvt and pfet_01v8_lvt, sized from a DC Ron sweep.
     - ``switch_ron`` row at every corner
   * - R6
     - ``done`` tied to normal mode read high after reset and after an aborted search.
     - serious
     - ``done`` is a status bit, cleared by reset and by a rising ``cal_en`` and set when bit 0
       resolves. An abort restores code 32 with ``done`` low.
     - ``logic`` bench (abort at every cycle, reset at every cycle); ``system`` reads ``done`` low
       at enable
   * - R7
     - The open-loop output never settles within a bit (τ = CL·rout ≈ 0.7–1.4 µs).
     - minor
     - Each decision is an integration of Gm·Vres/CL for eight cycles, Gm·T/CL ≥ 100 at ss_hot.
     - ``offset_trimmed`` at ss_hot; the ``logic`` bench model integrates
   * - N1
     - ``thd``, ``ugb`` and ``phase_margin`` require the extracted core, but a configuration of kind
       models simulates the schematic and would pass them on it.
     - serious
     - The thd and ac benches run ``catcal.extracted``, which fails the run unless cc_ota and
       cc_trimdac were simulated from their extracted layout. The rows stay pending until then.
     - ``thd``, ``ugb``, ``phase_margin`` in ``signoff/pending``
   * - N2
     - A half unit steered to tl during the search lowers the searched residual, so the final
       residual lies between +0.5 and +1.5 LSB.
     - serious
     - The half unit goes to tr while ``half`` is high. A bit is kept when out is above vcm.
     - ``logic`` bench; ``main_tt``; ``offset_trimmed``
   * - N3
     - It was undefined whether a trim survives ``cal_en`` falling after ``done``.
     - moderate
     - A falling ``cal_en`` aborts only a running search. After ``done`` the code and ``done`` are
       held until reset or the next rising ``cal_en``.
     - ``logic`` bench (``cal_en`` falls after done)
   * - N4
     - The mid-code carry exchanges 31 units for 32 others. With a unit σ of 3 % its error reaches
       0.53 mV at 3σ and the residual budget 1.23 mV.
     - serious
     - DAC units sized for σ ≤ 1 % (carry error 0.18 mV at 3σ, residual budget 0.88 mV).
     - ``dac_carry`` row over 10 seeds; ``offset_trimmed`` over 10 seeds
   * - L1
     - The level shift follows the resistor corner. With ss devices and low passives at −40 °C and
       1.71 V it falls from 0.345 to 0.258 V, and tl drops to 0.717 V against the 0.75 V planned. The
       pair margin there is 166 mV. Stability (the RC bypass gives a zero and pole 2 % apart near
       5.7 MHz), start-up over a 1 µs ramp, recovery from the rails in the track cycle, headroom at
       five corners, offset drift, noise and power held.
     - minor
     - None needed. At that crossing (ss_cold_lowrc) the pair keeps 167 mV of margin and the loop
       56.4° of phase margin against 55°, with both blocks extracted.
     - ``make crossings`` (doc/crossings.md); ``pair_headroom``
   * - D1
     - Every deck included the kit's standard-cell SPICE by an absolute path, so no bench ran on a
       machine whose kit lies under another ``PDK_ROOT``.
     - serious
     - The configuration includes it once, as ``$PDK_ROOT/...`` in ``[spice] include``. No deck
       names a kit path.
     - every bench in CI on a fresh clone
   * - D2
     - ``catcal.extracted`` knew a schematic by its ``cw_`` wire loads. A drawn block's schematic has
       none, so thd, ugb and phase_margin could pass on schematics.
     - serious
     - The guard asks for what only an extraction has: the run's note that Magic extracted the cell
       above its ``.subckt``, and every element renumbered (``X0``, ``Cw0``).
     - ``tests/test_extracted.py`` (a schematic without wire loads fails); the thd and ac benches
   * - D3
     - ``tail_headroom`` is 28.7 mV at ss_cold on the extracted core (28.4 mV on the schematic)
       against the project's 50 mV, with three recorded
       attempts and an analysis of the tail's Vdsat floor at −40 °C.
     - minor
     - The row's ``out_of_reach`` names three attempt records, doc/attempts/tail_headroom_1.md to
       _3.md, and the row stays pending. The first landing typed the attempts into ``out_of_reach``
       as text, which the sign-off run of ``.ci/run`` read as missing files and printed as an error.
       The row guards THD at the 0.65 V crest, which holds on the extracted core.
     - ``thd`` at ss_cold, extracted; ``tail_headroom`` printed as unmet and recorded as out of reach
       (``signoff run --only spec`` on a configuration holding only the headroom testbench)
   * - D4
     - The noise and headroom decks read devices of cc_ota by name. Extraction renumbers them, so
       both rows would fail once cc_ota is drawn.
     - serious
     - The noise deck prints only the total, and ``make noise-contributors`` names the sources on
       the schematic. The headroom deck reads Vds − Vdsat from bench replicas of the pair and the
       tail held at the drawn devices' node voltages.
     - ``noise``, ``pair_headroom`` and ``tail_headroom`` on the extracted core at every corner
   * - D5
     - cc_trimdac joined each bit's unit stacks at one middle net. Drawn stacks each have their own,
       and LVS merges no series devices, so the layout could not match.
     - serious
     - One middle net a unit in ``cc_trimdac.py``. Dummy units are tied wholly to vss.
     - cc_trimdac LVS in ``signoff/cc_trimdac.toml``; ``dac_carry`` over 10 seeds
   * - D6
     - A finger-order slip in the pair (ABBA typed AABB) or a slip in the DAC's unit map passes DRC
       and LVS, and ngspice's mismatch has no gradient, so nothing would fail on a broken centroid.
     - serious
     - Each layout script keeps its placement as data and draws from it. ``catcal/centroid.py``
       reads the data back and fails a pair whose centroids differ by more than 0.1 pitch, or a DAC
       bit more than half a pitch off the array centre.
     - ``make centroid`` in ``make test``; its tests; the planted layout fault
   * - D7
     - ``catcal_ota.toml`` simulates a drawn block only from its extraction, so a circuit fault
       planted in a drawn block's schematic changes nothing there.
     - serious
     - The circuit fault goes into an undrawn block (cc_switches), aimed at the short switch_ron
       bench. ``model_thd_agreement`` compares two views of one netlist, so no slip can move it, and
       the model's residual after the search gets a project row of 1.0 mV at every corner, which a
       slip in cc_bias crosses.
     - the ``switch_narrow_nfet`` fault; the ``bias_two_diode_units`` fault against
       ``model_residual`` (1.91 mV at ss_hot with the fault applied to a copy)
   * - D8
     - A model testbench without samples gets no mismatch, and a deck cannot seed itself, so a yield
       or spread computed in CI would be zero or typed in.
     - serious
     - The model testbench takes nominal parameters only. ``make yield`` runs the comparator, dac
       and system testbenches over 10 seeds at each corner, records the spreads in doc/yield.md,
       and draws the model's yield from them.
     - ``make yield``; doc/yield.md
   * - E1
     - A power-up trim at 27 °C did not hold. With the code held, a +6 mV part read +1.09 mV at
       85 °C and −0.80 mV at −40 °C, and a −15 mV part +1.55 and −2.20 mV (tt, extracted core),
       because the tail followed iref while gm1 of the pair fell with temperature.
     - serious
     - cc_bias derives the tail from a ΔVgs/R cell fed by iref (eight w = 80, l = 1 devices on a
       res_high_po source resistor beside the iref diode, 1.25 µA, ln(K·iref/I) about 4.2), so
       the tail follows temperature and gm1 holds. N7 and N8 moved to gm/ID near 7.5, where nd
       hardly moves with temperature, and the level-shift sinks are two tail units in series.
       The PMOS mirrors keep their share, because every longer mirror tried cost the phase margin
       (doc/failures.md).
     - ``held_offset`` over 10 seeds at tt; ``make crossings`` (LSB against temperature);
       ``bias_startup`` at every corner
   * - E2
     - vbd carried about 12 pF fed by 2.4 µA and settled 5.8 µs after the supply ramp. With cal_en
       50 ns after rst_n the system testbench at ss_cold left seed 6 at 3.17 mV after trim.
     - serious
     - The DAC unit is one native thick-oxide nfet_05v0_nvt (w = 0.42, l = 20), which puts 1.3 pF
       on vbd, and its reference is fed 5 µA from a 2:1 copy of iref. The system testbench raises
       cal_en 50 ns after rst_n and reads the offset before trim in reset.
     - ``dac_ready`` at every corner; ``offset_trimmed``, ``cal_done`` and the main rows over the
       early-enable sequence
   * - E3
     - cc_trimdac was 24565 µm², 85 % of the drawn core, while its carry was 0.031 LSB against 0.25.
     - serious
     - One unit device a slot in two columns of 34 rows, with one dummy row at the top and at the
       bottom, and the gate poly run through each column.
     - the ``cc_trimdac.area_um2`` goal (at most 6000 µm²); ``dac_carry`` over 10 seeds
   * - E4
     - The power row read only vdd, and the controller's kit cells run from vdig.
     - moderate
     - power.sp adds vdig. The flow script prints the controller's own power at 10 MHz from the
       flow's power report (``ctrl_power_uw``, no row).
     - ``power``; ``flow``
   * - E5
     - ac.sp, loop_gain.sp and rejection.sp repeated the top level, dac_fullscale.sp kept its own
       copy of the bias reference, and ota_gain.sp left tl and tr without the DAC's current.
     - serious
     - catcal_ota.spice holds the five blocks in ``catcal_ota_core``, whose last two ports are the
       switches' and the OTA's side of inn. ``catcal_ota`` ties them, and the loop testbenches put
       the Tian probe between them. dac_fullscale includes cc_bias, and ota_gain includes cc_bias
       and cc_trimdac at code 32. With the DAC's current the gain at ss_hot fell to 39.5 dB, and
       N7 and N8 were lengthened to 1.5 µm to hold 40 dB.
     - ``ugb``, ``phase_margin``, ``dac_fullscale``, ``ota_gain`` (same figures at tt before and
       after the change of the testbenches)
   * - E6
     - catcal/centroid.py read only the Tcl placement data, so a slip in the drawing procedures
       passed it.
     - moderate
     - The check flattens and extracts the drawn cell in Magic, takes each device's position and
       its gate, drain and source nets, and classifies it by the script's ``terminals`` table. A
       second planted fault swaps two pair units in the drawing procedure while the data still
       read ABBA.
     - ``make centroid``; tests/test_centroid.py; the ``pair_typed_aabb`` and
       ``pair_slots_swapped`` faults in signoff/cc_ota.toml
   * - E7
     - crossings/report.py applied the row limits itself and exited 0 when runs failed,
       catcal/runs.py dropped an unparsed figure line, and the model testbench's worst-of-two pick
       and LSB and carry arithmetic had no known-answer tests.
     - moderate
     - The report quotes each row from signoff's own spec/table.md and exits 1 on a failed run. The
       figure reader fails on an empty or non-numeric value. The model's pick, LSB and carry are
       functions with tests in both orders and on garbled input.
     - tests/test_crossings.py, tests/test_runs.py, tests/test_model.py
   * - E8
     - THD after calibration over the 10 seeds was printed but not judged (−69.9 dBc at ss_cold,
       seed 6).
     - minor
     - A project row on THD after calibration over the 10 seeds at every corner.
     - ``thd_seeded``
   * - E9
     - Stale or false text: the carry "as before", 28.4 against 28.7 mV, a reach of 17.6 against
       19.5 mV, "16 fingers a side" against 8, the controller fault's comment, slew "within 1 %"
       at tt only, "by hand", and a trial in L1 that is recorded nowhere.
     - minor
     - Each text corrected from the run that made its figure. The unrecorded trial was removed.
     - reading of README.md, doc/ and tests/faults/
   * - E10
     - ``make sim`` failed on a fresh clone, because its configuration simulates the drawn blocks and
       the target did not draw them.
     - serious
     - Every make target builds what it uses. .ci/run runs ``make sim`` on its fresh clone before
       ``make test``.
     - .ci/run
   * - P1
     - A held-offset row with a source in series with one input tests only the pair's share of the
       offset, and that source would stand between cc_switches and cc_ota.
     - serious
     - The held-offset row uses the 10 mismatch seeds of the whole buffer.
     - ``held_offset``
   * - P2
     - A ±5 % tracking budget over all four corners cannot close, because the resistor corner moves
       gm1 by ±15 to 19 %, and a ΔVgs/R cell fed by a fixed iref goes as T^0.68.
     - serious
     - Tracking is budgeted at a fixed process and resistor corner (±4 %), with ln(K·iref/I) ≥ 3 in
       the cell.
     - ``make crossings`` (LSB against temperature at tt, ss with high R, ff with low R)
   * - P3
     - With vbd at 3 pF the reference still needs about 1.8 µs at ss_cold, and the nominal system
       testbench passes even with a 6 µs settling, so an early-enable row on it cannot fail.
     - serious
     - Early enable is judged over the 10 seeds, and the DAC current at the first compare by its
       own testbench.
     - ``offset_trimmed`` over 10 seeds; ``dac_ready``
   * - G1
     - The Makefile's comments on the crossings and datasheet targets still said "by hand".
     - minor
     - Each comment says what the target writes and that CI does not run it.
     - reading of the Makefile
   * - G2
     - ``ota_gain`` read 40.01 dB at ss_hot against 40 dB, and the crossing ss_cold_lowrc kept
       56.0° against 55°, so a change to cc_ota or to a wire estimate could fail CI with no design
       fault.
     - moderate
     - One recorded attempt (doc/attempts/ota_gain_1.md): P3 to P6 at l = 0.55 and N7, N8 back at
       7/1.25, drawn. The gain at ss_hot is 40.46 dB and the crossing keeps 56.1°, both extracted.
     - ``ota_gain`` in signoff/cc_ota.toml; ``make crossings``
   * - G3
     - CI's simulation time was about 8,100 CPU-seconds, 7,400 of them in the catcal_ota system
       testbench (44 runs of 41 µs). catcal_fd's seeded runs at that length, with twice the devices,
       would take CI past 30 minutes on 8 cores and past CI's limit on 2 cores.
     - serious
     - The catcal_ota system testbench ends at 22 µs and reads its THD over the one period from
       12 µs. catcal_fd's seeded parts calibrate and read the offset without the tone
       (``fd_calibration``, 10 µs), and only the nominal part plays the tone (``fd_system``). Both
       system testbenches run at reltol 1e-3 and a 10 ns step (a resume at 1e-4 for the tone had
       not taken effect), and both THD testbenches at reltol 1e-3 and 10 ns read one period from
       2 µs of a 12 µs run. The system, calibration and THD testbenches take the controller's clock
       as a sine squared by the kit inverter, whose phase keeps the edge that takes the enable: a
       pulse source's breakpoints set most of their time points (doc/failures.md, Testbench time).
       Each change read the same figures on the runs named in the testbench's comment. .ci/run
       prints its own CPU time: 13,873 s and 32.1 minutes before the clock and THD changes, on a
       machine whose speed was not measured; 5,302 s and 13.0 minutes after them on the next
       machine; 12,130 s and 29.9 minutes for the same testbenches on a slower machine, where
       catcal_ota's fault runs held the last four minutes nearly alone. Every configuration then
       took KLU (the same iterations in about 13 % less CPU), and catcal_fd's sign-off a lower
       priority, so that those fault runs overlap its runs: 8,240 s and 19.5 minutes on that
       machine, and 8,224 s and 19.4 minutes, then 7,664 s and 18.0 minutes, then 9,371 s and 22.4
       minutes, then 8,061 s and 19.2 minutes at fabd0a5, in the four runs after it (README,
       Results).
     - the CPU time and the wall time of .ci/run's fresh-clone run at fabd0a5, 8,061 s and 19.2
       minutes
   * - G4
     - cc_bias takes 8,599 µm², 40 % of the blocks' area, and the macro is 1.43 times its blocks.
       catcal_fd reuses both.
     - moderate
     - Left for the drawing of catcal_fd. Neither the bias nor the macro was changed.
     - not covered yet
   * - F1
     - CM loop of catcal_fd at ff_cold into 1.6 pF: a resistor averager puts a pole near 2 MHz below
       any bridge capacitor's zero, and full sinks on cmfb add 125 fF there, for a CM phase margin
       near 25°.
     - serious
     - No resistor averager. cc_cmfb senses outp against inp and outn against inn with two small
       pairs. The cmfb part of each output sink is short (l = 0.5) and sits with the fixed part
       under one cascode, so cmfb carries 9 µm² of gate. It carries about 60 % of the sink, more than
       the third planned, because the cascode keeps its output resistance and the CM loop keeps
       its phase margin.
     - ``fd_cm_phase_margin`` at 1.6 and 2.4 pF, every corner
   * - F2
     - DC loop gain of catcal_fd at ss_hot, code 32: P6 at l = 0.5 carries about 88 µA, so the gain
       is 34.6 to 35.6 dB against 40 dB.
     - serious
     - P3 to P6 at l = 0.75, alike so that the mirrors copy exactly, and a cascode over each output
       sink. Longer P5 and P6 alone (l = 1) gave 39.7 dB at tt and cost the phase margin
       (doc/failures.md).
     - ``fd_gain``, every corner
   * - F3
     - Input CM at vcm ± 50 mV after a calibration at vcm: with the output CM held at vcm both pairs
       run 50 mV off balance and the trim over-cancels the pairs' share of the offset, about 1.5 mV
       worst of 10 seeds.
     - serious
     - The CMFB holds the output CM at the input CM, so pairs A and B stay balanced at any input CM
       in range.
     - ``fd_input_cm_offset`` over 10 seeds at ss_cold and ss_hot
   * - U1
     - A switched-capacitor stage clocked on out during the search charges the open-loop output,
       which the comparator reads as offset; the trim misses 1.0 mV.
     - serious
     - The datasheet and README require the load held still until done rises.
     - not covered
