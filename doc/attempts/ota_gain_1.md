# ota_gain, attempt 1: longer PMOS mirrors, the NMOS mirror back at 7/1.25

The row ota_gain (signoff/cc_ota.toml, ≥ 40 dB) read 40.01 dB at ss_hot, and the crossing
ss_cold_lowrc kept 56.0° of phase margin into 1.6 pF (≥ 55°). P3 to P6 were lengthened from 0.5 to
0.55 µm (w = 24 µm unchanged), which lowers the output conductance of P6, the larger share of the
output node's. N7 and N8 went back from w = 8.4, l = 1.5 to w = 7, l = 1.25 (same W/L, so gm/ID
stays near 7.5), which gives back the margin that the longer mirrors cost. The bypass capacitors
xcl and xcr were kept at 0.8 pF: scaling them with the gate area gained 0.1° on the schematic.

First a sweep on the schematic, in a copy of the tree, with N7 and N8 written as one finger each
(ota_gain at ss_hot, phase margin at ss_cold_lowrc into 1.6 pF, `--schematic`; before: 40.05 dB,
63.2°).

| P3 to P6 | N7, N8 | Other | ota_gain (dB) | phase margin (°) |
|---|---|---|---|---|
| 24/0.55 | 8.4/1.5 | | 41.00 | 62.2 |
| 24/0.6 | 8.4/1.5 | | 41.76 | 61.2 |
| 24/0.6 | 8.4/1.5 | xcl, xcr 14 × 34 | 41.76 | 61.3 |
| 20/0.6, 18/0.6 | 8.4/1.5 | | 41.80, 41.75 | 61.6, 61.7 |
| 18/0.7 | 8.4/1.5 | | 42.84 | 59.9 |
| 24/0.75 | 8.4/1.5 | xcl, xcr 14 × 42 | 43.25 | 58.6 |
| 24/0.5 | 8.4/1.5 | ideal 4 µA, 8 µA bleed into tl and tr | 40.65, 41.30 | 62.6, 61.9 |
| 24/0.55 | 8.4/1.25 | | 40.87 | 63.2 |
| 24/0.6 | 8.4/1.25, 8.4/1.0 | | 41.62, 41.44 | 62.2, 63.1 |
| 24/0.65, 24/0.7 | 8.4/1.25, 8.4/1.0 | | 42.21, 42.49 | 61.2, 61.2 |
| 24/0.6, 24/0.58 | 7/1.25 | | 41.68, 41.40 | 62.5, 62.9 |
| 24/0.55 | 7/1.25 | | 40.92 | 63.5 |

The last line was drawn: in layout/cc_ota.tcl the mirror units became pfet 6/0.55 and nfet
3.5/1.25 (two fingers a side, as before). The cell keeps its area (5560.9 µm²), `signoff run
signoff/cc_ota.toml` passes (DRC, LVS), `make centroid` has 0 failures, the macro passes DRC, LVS and
its LEF check, and `make wires` stays under every estimate.

| Figure | Before | After |
|---|---|---|
| ota_gain at ss_hot, schematic (dB) | 40.05 | 40.47 |
| ota_gain at ss_hot, extracted (dB) | 40.01 | 40.46 |
| ota_gain over the four corners, extracted (dB) | 40.01 to 41.41 | 40.46 to 42.24 |
| phase margin at ss_cold_lowrc, 1.6 pF, schematic (°) | 63.2 | 63.5 |
| phase margin at ss_cold_lowrc, 1.6 pF, extracted (°) | 56.0 | 56.1 |
| UGB at ss_cold_lowrc, 1.6 pF, extracted (MHz) | 65.2 | 65.1 |

The sweep overstated the gain: the drawn cell gained 0.44 dB, not 0.88, because one w = 7 finger
and two of 3.5 sit in different model bins (doc/failures.md). With N7 and N8 written as nf = 2, as
drawn, the schematic reads 40.47 dB.

The catcal_ota benches, all blocks extracted, nominal at the four corners (`signoff sim
signoff/catcal_ota.toml ... --samples 0`), and held_offset over its 10 seeds at tt: every row met,
tail_headroom missed at ss_cold as before (37.8 mV, out of reach). Before: README's Results (the CI
run of 4acb5ec, same cc_ota); after: these runs, with the 22 µs system testbench, which reads the
same THD as the 41 µs one within 0.03 dB.

| Row | Before (worst corner) | After (worst corner) |
|---|---|---|
| THD after calibration, system (dBc) | −79.4 ss_hot | −77.3 ff_cold |
| THD, thd (dBc) | −78.9 ss_hot | −79.2 ff_cold |
| phase margin, 1.6 pF (°) | 59.5 ss_cold | 59.6 ss_cold |
| UGB, 2.4 pF (MHz) | 39.6 ss_cold | 39.6 ss_cold |
| noise (µVrms) | 60.9 ss_hot | 62.9 ss_hot |
| pair Vds − Vdsat (mV) | 186 ss_cold | 173 ss_cold |
| offset after trim, nominal (mV) | 0.297 ff_cold | 0.197 ff_cold |
| offset held at −40 and 85 °C, worst of 10 seeds, tt (mV) | 0.469 | 0.619 |
| trim reach (mV) | 20.5 ff_cold | 20.5 ff_cold |
| model residual (mV) | 0.481 ss_hot | 0.480 ss_hot |
| model THD against transistors (dB) | 1.05 | 0.72 |

THD moved by up to 4 dB (tt −82.6 to −80.2, ff_cold −83.0 to −79.2 on the thd bench) and the held
offset by 0.15 mV, each well inside its limit. The rows over 10 seeds of the system testbench
(offset_trimmed, thd_seeded) were not run here; CI runs them.

Kept: 0.44 dB more at ss_hot on the drawn cell, with the crossing at 56.1°.
