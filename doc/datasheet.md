# catcal_ota datasheet

catcal_ota is a self-calibrating unity-gain buffer on SKY130 for the sampling and switched-capacitor
stages of a mixed-signal chip. It drives 2 pF ±20 % from a 1.71 to 1.89 V supply over −40 to 85 °C
and buffers a 0.5 Vpp signal centred at 0.9 V. The amplifier is a current-mirror OTA with an
nfet_01v8_lvt input pair and three simple mirrors of ratio 1, so the output is its only
high-impedance node and the load capacitor compensates the loop. At power-up a successive-
approximation controller measures the buffer's offset with a StrongARM comparator and trims it
through a 6-bit current DAC that injects into the mirror diode nodes.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vin | input | signal input, 0.65 to 1.15 V |
| vcm | input | common-mode reference, 0.9 V, decoupled on the chip |
| out | output | buffered signal, 1.6 to 2.4 pF load, held still from cal_en rising to done rising |
| iref | input | 10 µA bias reference into the chip |
| clk | input | 10 MHz controller clock |
| rst_n | input | asynchronous reset, active low |
| cal_en | input | a rising edge starts a calibration; synchronised to clk |
| done | output | high once a calibration has finished |

The controller (catcal_ctrl) drives the analog macro's trim code c0 to c5, the half-LSB unit, the
switch controls in_vcm and fb_open and the comparator clock cmp_clk through sky130_fd_sc_hd__buf_2
cells, and reads the comparator's decision cmp. The macro's own pins, with their layers and sides,
are listed under Layout.

## Power-up and calibration

| Step | Time |
|---|---|
| vdd and iref settled to rst_n released, at least | 1 µs |
| rst_n released to cal_en rising, at least | 50 ns |
| cal_en rising to the first comparison | 13 clock cycles, 1.3 µs at 10 MHz |
| cal_en rising to done rising | 64 clock cycles, 6.4 µs at 10 MHz |
| cal_en falling during the search to code 32 restored, at most | 3 clock cycles |

After reset the controller holds normal mode at code 32 with done low, and the buffer works
untrimmed. A chip that calibrates at power-up can raise cal_en as soon as rst_n is released. In the
system testbench vdd and iref ramp over 1 µs, rst_n rises at 2 µs and cal_en at 2.05 µs, so the
first comparison falls at 3.35 µs. The DAC's reference node carries 1.4 pF fed by 5 µA, and the DAC
current is then within 0.004 % of its final value at every corner (dac_ready, run A).
A rising cal_en clears done, ties both amplifier inputs to vcm, switches on the half-LSB unit and
clears the code for one clock cycle. Each bit, MSB first, then takes one cycle with the loop closed
and the trial bit set, eight cycles with the loop open while the output integrates the residual
offset, and one cycle in which the comparator is clocked. The bit is kept when out lies above vcm.
After bit 0 the loop closes, the half unit is switched off and done rises. The code and done are
held until reset or the next rising cal_en. A falling cal_en or a low rst_n during the search
restores code 32 with done low. The output is not valid between cal_en rising and done rising.
The load must also be held still over that interval: a sampling or switched-capacitor stage that
switches on out during the search puts charge on the open-loop output, which the comparator reads
as offset, and the trim then misses the specification's 1.0 mV.

![Calibration at tt](calibration.png)

## Electrical characteristics

Conditions are unity gain, vcm at 0.9 V, iref at 10 µA, the input driven through 1 kΩ, and the
four sign-off corners: tt (1.8 V, 27 °C), ss_cold (ss, 1.71 V, −40 °C, high resistors and
capacitors), ss_hot (ss, 1.71 V, 85 °C, high) and ff_cold (ff, 1.89 V, −40 °C, low). Min and max are
over those corners. A limit is the specification's, or a project row where marked. The view says
whether a figure comes from the transistors with every block extracted from its layout and the top
level's wire estimates between them (extracted), from the schematic alone, or from the behavioural
model. The runs are listed under Runs.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | View | Run |
|---|---|---|---|---|---|---|---|---|
| offset after trim | nominal, 2.4 pF | 0.025 | 0.097 | 0.197 | mV | ≤ 1.0 | extracted | A |
| offset after trim, worst of 10 seeds | each corner | 0.231 | 0.231 | 0.410 | mV | ≤ 1.0 | extracted | A |
| offset before trim, worst of 10 seeds | each corner | 4.80 | 4.80 | 5.33 | mV |  | extracted | A |
| offset with the code held, worst of 10 seeds | trimmed at 27 °C, read at −40 and 85 °C, tt |  | 0.619 |  | mV | ≤ 1.0 (project) | extracted | A |
| offset after trim at 27 °C, worst of the same 10 seeds | tt |  | 0.320 |  | mV |  | extracted | A |
| LSB drift, −40 °C against 27 °C | tt, ss with high R, ff with low R | −0.66 | −0.60 | −0.60 | % | | extracted | E |
| LSB drift, 85 °C against 27 °C | tt, ss with high R, ff with low R | 2.97 | 3.04 | 3.15 | % | | extracted | E |
| calibration time | cal_en rising to done | 6.40 | 6.40 | 6.40 | µs | ≤ 8 | extracted | A |
| DAC current at the first comparison against final | cal_en 50 ns after rst_n | 0.0001 | 0.0006 | 0.0034 | % | ≤ 1 (project) | extracted | A |
| THD | 0.5 Vpp, 100 kHz, 2.4 pF | −81.1 | −80.2 | −79.2 | dBc | ≤ −60 | extracted | A |
| THD after calibration | 0.5 Vpp, 100 kHz, 2.4 pF | −79.7 | −78.4 | −77.3 | dBc | ≤ −60 | extracted | A |
| THD after calibration, worst of 10 seeds | each corner | −75.6 | −74.0 | −72.2 | dBc | ≤ −60 (project) | extracted | A |
| unity-gain bandwidth | 2.4 pF | 39.6 | 44.3 | 48.6 | MHz | ≥ 25 | extracted | A |
| phase margin | 1.6 pF | 59.6 | 62.6 | 63.4 | ° | ≥ 55 | extracted | A |
| DC loop gain |  | 40.4 | 41.5 | 42.2 | dB |  | extracted | A |
| input-referred noise | 1 kHz to 10 MHz, .noise | 50.5 | 56.2 | 62.9 | µVrms | ≤ 100 | extracted | A |
| supply power, vdd and vdig | calibration idle |  | 0.437 |  | mW | ≤ 0.5 at tt | extracted | A |
| controller power, flow estimate | 10 MHz, typical Liberty, 0.1 toggles a cycle at the inputs | | 22.6 | | µW | | routed netlist | A |
| trim reach, input-referred | smaller sign | 20.5 | 22.5 | 24.6 | mV | ≥ 15 | extracted | A |
| LSB, input-referred |  | 0.659 | 0.721 | 0.791 | mV |  | extracted | A |
| iref for a 15 mV reach at ff_cold, at least | trim testbench, `--at iref_ua` | | 7 | | µA | | extracted | F |
| gain error | DC, 0.85 to 0.95 V | 0.817 | 0.863 | 0.955 | % | | extracted | C |
| slew rate, rising | 20 to 80 % of 0.5 V, 2.4 pF | 23.4 | 30.3 | 30.9 | V/µs | | extracted | C |
| slew rate, falling | 80 to 20 % of 0.5 V, 2.4 pF | 17.9 | 23.6 | 24.0 | V/µs | | extracted | C |
| CMRR | 100 kHz | 68.6 | 69.1 | 69.4 | dB | | extracted | C |
| PSRR of vdd | 100 kHz | 60.8 | 63.1 | 65.3 | dB | | extracted | C |
| input pair Vds − Vdsat | input at 0.65 and 1.15 V | 173 | 344 | 354 | mV | ≥ 50 (project) | extracted | A |
| tail Vds − Vdsat | input at 0.65 and 1.15 V | 37.8 | 74.8 | 74.8 | mV | ≥ 50 (project), missed at ss_cold | extracted | A |
| tail reference after a 1 µs supply ramp against its operating point | cc_ota as the load | 0.00002 | 0.00002 | 0.00009 | % | ≤ 1 (project) | extracted | A |
| Ron of S1 and S3 | 0.6 to 1.2 V | 418 | 632 | 1330 | Ω | ≤ 2000 (project) | extracted | A |
| comparator resolution time | 1 mV, clock to q | 1.26 | 1.72 | 2.66 | ns | ≤ 10 (project) | extracted | A |
| comparator offset σ | 10 seeds, tt and ss_cold | 1.73 | 1.79 | 1.79 | mV | ≤ 5 (project) | extracted | A |
| DAC carry 31 to 32 | worst of 10 seeds, tt | | 0.091 | | LSB | ≤ 0.25 (project) | extracted | A |
| DAC unit current σ | rms of 10 seeds' estimate, tt | | 0.61 | | % | | extracted | A |
| capacitance on vbd | | 1.34 | 1.39 | 1.42 | pF | | extracted | A |
| open-loop gain of cc_ota alone | 2 pF, DAC at code 32 | 40.45 | 41.51 | 42.23 | dB | ≥ 40 (project) | cc_ota extracted, cc_bias and cc_trimdac schematic | A |
| DAC full-scale current | cc_trimdac with cc_bias | 17.6 | 18.6 | 18.6 | µA | 15.8 to 20.0 (project) | cc_trimdac extracted, cc_bias schematic | A |
| tail unit current, 85 °C over −40 °C | cc_bias alone, drain at 0.4 V | 1.319 | 1.321 | 1.322 | | 1.15 to 1.5 (project) | extracted | A |
| model THD against transistors | 0.5 Vpp, 100 kHz, 2.4 pF | 0.67 | 0.73 | 1.89 | dB | ≤ 3 at tt | model | A, D |
| residual offset after the search | half LSB, comparator, carry | 0.398 | 0.426 | 0.480 | mV | ≤ 1.0 (project) | model | A |
| dynamic range | 0.5 Vpp sine over the noise | 68.8 | 69.8 | 70.8 | dB | ≥ 66 (stretch) | model | A |
| slew rate | largest output current, 2.4 pF | 23.2 | 30.7 | 31.6 | V/µs | | model | A |
| calibration yield | within 1.0 mV, 100000 draws a corner | 100.000 | 100.000 | 100.000 | % | | model | D |

The figures of the whole buffer in run A come from the sign-off testbenches, whose netlists carry
every block's extraction, and signoff's own table labels each row by that view. The blocks' own rows
(open-loop gain, full-scale current, tail ratio) come from each block's configuration, which extracts
that block alone. The tail headroom row is missed at ss_cold and is out of reach (doc/attempts/). The
THD that it guards holds there, at −81.1 dBc. The phase margin at ss_cold is 59.6° extracted (run A)
against 66.3° on the schematic (run G), and 56.1° at the crossing with low resistors and capacitors
(doc/attempts/ota_gain_1.md; run E gave 56.0° before P3 to P6 went to l = 0.55).

The held offset is the trim's drift with temperature. The held_offset testbench finds each seeded
part's code at 27 °C by a successive approximation with the loop closed, holds it, and reads the
same part at −40 and 85 °C. The tail reference follows temperature, so gm of the pair and with it
the LSB hold within −0.7 and +3.2 % over the range at each process and resistor corner (run E).
The DAC units follow iref while the tail does not, so the reach scales about as iref^0.8 and falls
to 15.5 mV at ff_cold with iref at 7 µA (run F). iref must therefore stay above 7 µA. At 12 µA the
LSB is 0.914 mV at ss_hot (run F).

The model takes its slew from the static output current at ±0.4 V of differential input. At tt and
at ss_cold its figure lies within 2 % of the rising slope measured in run C. The falling slope is
about 22 % lower, and the model has no term for it, because it takes the current from a static
sweep.

## Curves

![Unity-gain loop gain at tt](loop_gain.png)

![Input-referred noise density](noise_density.png)

![THD against amplitude](thd_amplitude.png)

![Calibration yield of the model](calibration_yield.png)

## Behavioural model

catcal/model.py models the buffer from parameters that the model testbench simulates at each corner
on the same netlists as the sign-off testbenches (catcal/model_bench.py, bench `model`):

| Quantity | Equation | Parameters from |
|---|---|---|
| gain error | 1 / (1 + A0) | A0 = Gm / gout of the transfer table |
| integration gain | A0 (1 − exp(−T Gm / (A0 CL))) | T, eight clock periods of catcal_ctrl |
| residual after the search | LSB / 2 + \|Vos,cmp\| / G + \|carry\| LSB | LSB and carry from op points at codes 0, 31, 32 and 63, Vos,cmp by bisection of the comparator testbench |
| slew | Imax / CL | output current at ±0.4 V of differential input |
| distortion | CL dvo/dt = I(vin − vo, vo) | I fitted to a dc table of the buffer with its output held |
| noise | Sw (f2 − f1) + Sw fc ln(f2 / f1) | Sw and fc fitted to the .noise density |
| dynamic range | 20 log10(0.177 V / vn) | vn from the noise line |

The transfer table has 7 differential inputs from −6 to 6 mV and 15 output levels from 0.55 to
1.25 V, and the fit is a polynomial of order 3 in the input and 6 in the output. At tt the model's
THD is −79.5 dBc against −80.2 dBc from the transistors (run A), and at the other corners it lay
0.7 to 1.9 dB above them in run D. The model's A0 (41.7 dB at tt) is 0.2 dB above the loop gain of
the ac testbench (run A).

The calibration yield draws the untrimmed offset, the comparator offset and the carry error from the
spreads of 10 seeded runs at each corner, recorded in doc/yield.md, and runs the controller's search
on each draw. The largest residual over 100000 draws is 0.65 mV at ss_hot, so every draw at every
corner is trimmed to within 1.0 mV.

The noise is an estimate from .noise, because ngspice's devices make no noise in a transient and it
has no periodic noise analysis. The clocked comparator and the switches' charge injection are not in
the noise figure.

## Layout

catcal_ota is delivered as one macro. layout/catcal_ota.tcl places the five drawn blocks and joins
them, and `make layout` writes build/layout/catcal_ota.gds and its abstract,
build/layout/catcal_ota.lef (CLASS BLOCK, pins on metal3 and metal4, every other shape an
obstruction). The macro measures 186.75 × 165.61 µm (30 928 µm²) and uses metal1 to metal4, with
metal4 in the straps and pins and in cc_ota's capacitor plates and joins.

![catcal_ota macro](catcal_ota.png)

| Pin | Use | Layer | Side | Centre from the lower-left corner (µm) | Width (µm) |
|---|---|---|---|---|---|
| vdd | power | met3 | west | y = 77.33 | 1.50 |
| vss | ground | met3 | west | y = 85.63 | 1.50 |
| out | signal | met3 | west | y = 83.28 | 0.40 |
| vin | signal | met3 | west | y = 87.98 | 0.40 |
| vcm | signal | met3 | west | y = 88.88 | 0.40 |
| iref | signal | met3 | east | y = 82.38 | 0.40 |
| half | signal | met4 | south | x = 89.25 | 0.50 |
| c5 | signal | met4 | south | x = 94.25 | 0.50 |
| c4 | signal | met4 | south | x = 99.25 | 0.50 |
| c3 | signal | met4 | south | x = 104.25 | 0.50 |
| c2 | signal | met4 | south | x = 109.25 | 0.50 |
| c1 | signal | met4 | south | x = 114.25 | 0.50 |
| c0 | signal | met4 | south | x = 119.25 | 0.50 |
| cmp | signal | met4 | north | x = 2.50 | 0.50 |
| cmp_clk | signal | met4 | north | x = 27.50 | 0.50 |
| in_vcm | signal | met4 | north | x = 35.18 | 0.50 |
| fb_open | signal | met4 | north | x = 59.68 | 0.50 |

The blocks lie in two rows about a channel of named metal3 tracks. cc_ota and cc_trimdac form the
south row, with cc_trimdac turned left to right so that its steering faces cc_ota's channel lines.
cc_comparator, cc_switches and cc_bias form the north row, the last two upside down so that their
pins face the channel. Each block port is joined by a metal4 strap from its metal3 pin to its track.
From south to north the channel holds a 1.5 µm vdd rail, tl, vbd, tr, vbn, iref, out, inn, a 1.5 µm
vss rail, inp, vin and vcm, so vss lies between the input's tracks and those of the output and the
feedback node, and tl and tr lie apart. The clocked and digital nets never enter the channel: each
leaves its block on a strap straight to the nearer edge, north for the comparator and the switch
controls and south for the DAC code, so no clocked line crosses or runs beside vcm, inp, inn, tl or
tr. The controller is placed by the integrator north and south of the macro, or anywhere its routes
can reach those pins.

The top-level wiring of each inner net, from `make wires`, is the macro's extracted capacitance less
that of the blocks' own extractions. The simulations of signoff/catcal_ota.toml carry an estimate at
least as large on each net (spice/catcal_ota.spice), and `make test` fails if the drawn wiring
exceeds it.

| Net | Drawn top-level wiring (fF) | Estimate (fF) |
|---|---|---|
| inp | 21.2 | 25 |
| inn | 18.0 | 22 |
| out | 23.2 | 28 |
| tl | 9.6 | 12 |
| tr | 11.2 | 14 |
| vbn | 20.6 | 25 |
| vbd | 7.3 | 10 |

| Block | Area (µm²) | Matching |
|---|---|---|
| cc_bias | 8598.5 | ΔVgs/R cell interleaved in two mirrored rows, PMOS 1:8 and 4:2 mirrors common-centroid with dummies, the source resistor in three segments between dummies, the DAC reference units in two columns between dummy rows |
| cc_ota | 5560.9 | input pair ABBA with dummies, mirrors interdigitated, level-shift sink stacks common-centroid, tail beside the pair, 0.8 pF MIM capacitors over the PMOS mirrors |
| cc_trimdac | 4226.6 | 63 native units and the half unit in two columns of 34 rows with a dummy row at each end, bit 5 alternating between the columns, the other bits in pairs of rows mirrored about the centre |
| cc_switches | 1512.2 | each transmission gate over its own break-before-make logic, the inn side the mirror image of the inp side |
| cc_comparator | 1742.0 | input pair D A B B A D, latch, precharge and logic mirrored about the pair's axis, the clocked devices away from the pair |

Every block and the macro are DRC clean and LVS matched in their own configurations. Centroid errors
from `make centroid`, which extracts the drawn cells, are 0.000 pitch for every matched pair of
groups and at most 0.5 pitch from the array centre for each DAC bit.

![cc_ota](cc_ota.png)

![cc_trimdac](cc_trimdac.png)

![cc_bias](cc_bias.png)

![cc_switches](cc_switches.png)

![cc_comparator](cc_comparator.png)

The controller is taken through the stock OpenROAD flow on sky130hd (flow/run.sh) with the slow
(ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty views and a 5 % derate. These are the
kit's nearest views, and they lie just outside the supply and temperature range on either side. It routes with 0 violations, a worst setup slack of 77.8 ns and
a worst hold slack of 0.171 ns at 10 MHz (run A).

## Runs

| Run | Command | Date |
|---|---|---|
| A | `make signoff` (`signoff run` on every configuration) on the tree of the last CI run | 2026-12-26 |
| C | `make datasheet-figures`, figures in doc/datasheet_figures.md | 2026-12-26 |
| D | `make yield`, recorded in doc/yield.md | 2026-12-26 |
| E | `make crossings`, the crossings and the LSB against temperature in doc/crossings.md | 2026-12-26 |
| F | `signoff sim signoff/catcal_ota.toml trim --corner ff_cold,ss_hot --at iref_ua=7,8,10,12` | 2026-12-26 |
| G | `signoff sim signoff/catcal_ota.toml ac --corner ss_cold --schematic`, every block and standard cell from its schematic, with the top level's wire estimates | 2026-12-26 |

All runs but G simulate every block from its Magic extraction (capacitance only) with the top
level's wire estimates between them, except the blocks' own rows as marked. Run A judges the model's rows at tt
(THD agreement, dynamic range) and at every corner (residual). It simulates the transistors' THD for
the model at tt alone, and run D, which asks the model testbench for it at every corner
(`-D model_thd_corners=all`), gives the THD against the transistors at the other three corners.

Runs C, D and E were made before P3 to P6 of cc_ota went to l = 0.55 and N7, N8 to w = 7, l = 1.25
(doc/attempts/ota_gain_1.md), and were not made again since; their figures are of that earlier
cc_ota. Run A's figures of the same quantities moved by up to 3.3 dB (THD after calibration at tt)
and 0.41 mV (offsets) across that change.