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
| out | output | buffered signal, 1.6 to 2.4 pF load |
| iref | input | 10 µA bias reference into the chip |
| clk | input | 10 MHz controller clock |
| rst_n | input | asynchronous reset, active low |
| cal_en | input | a rising edge starts a calibration; synchronised to clk |
| done | output | high once a calibration has finished |

The controller (catcal_ctrl) drives the analog block's trim code c0 to c5, the half-LSB unit, the
switch controls in_vcm and fb_open and the comparator clock cmp_clk through sky130_fd_sc_hd__buf_2
cells, and reads the comparator's decision cmp.

## Power-up and calibration

| Step | Time |
|---|---|
| supply settled to cal_en rising, at least | 8 µs |
| cal_en rising to done rising | 64 clock cycles, 6.4 µs at 10 MHz |
| cal_en falling during the search to code 32 restored, at most | 3 clock cycles |

After reset the controller holds normal mode at code 32 with done low, and the buffer works
untrimmed. The wait after the supply is needed because the DAC's bias takes about 6 µs to settle.
A rising cal_en clears done, ties both amplifier inputs to vcm, switches on the half-LSB unit and
clears the code for one clock cycle. Each bit, MSB first, then takes one cycle with the loop closed
and the trial bit set, eight cycles with the loop open while the output integrates the residual
offset, and one cycle in which the comparator is clocked. The bit is kept when out lies above vcm.
After bit 0 the loop closes, the half unit is switched off and done rises. The code and done are
held until reset or the next rising cal_en. A falling cal_en or a low rst_n during the search
restores code 32 with done low. The output is not valid between cal_en rising and done rising.

![Calibration at tt](calibration.png)

## Electrical characteristics

Conditions are unity gain, vcm at 0.9 V, iref at 10 µA, the input driven through 1 kΩ, and the
four sign-off corners: tt (1.8 V, 27 °C), ss_cold (ss, 1.71 V, −40 °C, high resistors and
capacitors), ss_hot (ss, 1.71 V, 85 °C, high) and ff_cold (ff, 1.89 V, −40 °C, low). Min and max are
over those corners. A limit is the specification's, or a project row where marked. The view says
whether a figure comes from the transistors with cc_ota and cc_trimdac extracted from their layout
(the other blocks are schematics with estimated wire loads), from the schematic alone, or from the
behavioural model. The runs are listed under Runs.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | View | Run |
|---|---|---|---|---|---|---|---|---|
| offset after trim | nominal, 2.4 pF | 0.056 | 0.290 | 0.290 | mV | ≤ 1.0 | extracted | A |
| offset after trim, worst of 10 seeds | each corner | 0.276 | 0.401 | 0.401 | mV | ≤ 1.0 | extracted | A |
| offset before trim, worst of 10 seeds | each corner | 5.97 | 6.22 | 6.73 | mV | | extracted | A |
| calibration time | cal_en rising to done | 6.40 | 6.40 | 6.40 | µs | ≤ 8 | extracted | A |
| THD | 0.5 Vpp, 100 kHz, 2.4 pF | −82.6 | −76.8 | −74.3 | dBc | ≤ −60 | extracted | A |
| THD after calibration | 0.5 Vpp, 100 kHz, 2.4 pF | −80.8 | −78.5 | −75.5 | dBc | ≤ −60 | extracted | A |
| unity-gain bandwidth | 2.4 pF | 39.2 | 41.3 | 44.7 | MHz | ≥ 25 | extracted | A |
| phase margin | 1.6 pF | 58.2 | 63.3 | 63.3 | ° | ≥ 55 | extracted | A |
| DC loop gain | | 39.5 | 40.7 | 41.6 | dB | | extracted | A |
| input-referred noise | 1 kHz to 10 MHz, .noise | 52.9 | 58.7 | 65.1 | µVrms | ≤ 100 | extracted | A |
| supply power | calibration idle | | 0.408 | | mW | ≤ 0.5 at tt | extracted | A |
| trim reach, input-referred | smaller sign | 19.3 | 22.2 | 25.3 | mV | ≥ 15 | extracted | A |
| LSB, input-referred | | 0.620 | 0.714 | 0.815 | mV | | extracted | A |
| gain error | DC, 0.85 to 0.95 V | 0.795 | 0.88 | 1.01 | % | | extracted | C |
| slew rate, rising | 20 to 80 % of 0.5 V, 2.4 pF | 30.0 | 30.8 | 31.0 | V/µs | | extracted | C |
| slew rate, falling | 80 to 20 % of 0.5 V, 2.4 pF | 22.4 | 23.5 | 23.5 | V/µs | | extracted | C |
| CMRR | 100 kHz | 68.3 | 69.3 | 70.0 | dB | | extracted | C |
| PSRR of vdd | 100 kHz | 63.0 | 67.2 | 73.3 | dB | | extracted | C |
| input pair Vds − Vdsat | input at 0.65 and 1.15 V | 252 | 381 | 383 | mV | ≥ 50 (project) | extracted | A |
| tail Vds − Vdsat | input at 0.65 and 1.15 V | 28.7 | 74.5 | 74.5 | mV | ≥ 50 (project), missed at ss_cold | extracted | A |
| Ron of S1 and S3 | 0.6 to 1.2 V | 418 | 632 | 1330 | Ω | ≤ 2000 (project) | schematic | A |
| comparator resolution time | 1 mV, clock to q | 0.64 | 0.95 | 1.42 | ns | ≤ 10 (project) | schematic | A |
| comparator offset σ | 10 seeds, tt and ss_cold | 2.91 | 3.05 | 3.05 | mV | ≤ 5 (project) | schematic | A |
| DAC carry 31 to 32 | worst of 10 seeds, tt | | 0.031 | | LSB | ≤ 0.25 (project) | extracted | A |
| open-loop gain of cc_ota alone | 2 pF | 41.2 | 42.3 | 43.0 | dB | ≥ 40 (project) | extracted | A |
| DAC full-scale current | cc_trimdac alone | 18.3 | 18.9 | 19.0 | µA | 15.8 to 20.0 (project) | extracted | A |
| model THD against transistors | 0.5 Vpp, 100 kHz, 2.4 pF | 0.64 | 0.64 | 1.78 | dB | ≤ 3 at tt | model | A, B |
| residual offset after the search | half LSB, comparator, carry | 0.370 | 0.438 | 0.495 | mV | ≤ 1.0 (project) | model | A, B |
| dynamic range | 0.5 Vpp sine over the noise | 68.5 | 69.4 | 70.4 | dB | ≥ 66 (stretch) | model | A, B |
| slew rate | largest output current, 2.4 pF | 28.7 | 30.5 | 30.5 | V/µs | | model | B |
| calibration yield | within 1.0 mV, 100000 draws a corner | 100.000 | 100.000 | 100.000 | % | | model | D |

The figures of the whole buffer in run A come from the sign-off testbenches, whose netlists carry the drawn blocks' extraction. signoff's own
table calls these rows "on the schematic", because cc_bias, cc_switches and cc_comparator stay
schematic. The tail headroom row is missed at ss_cold and is out of reach (doc/attempts/). The THD
that it guards holds there, at −82.6 dBc.

The model takes its slew from the static output current at ±0.4 V of differential input, and its
figure lies within 1 % of the rising slope measured in run C. The falling slope is 23 % lower, and
the model has no term for it, because it takes the current from a static sweep.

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
THD is −76.1 dBc against −76.8 dBc from the transistors, and at the other corners it lies 0.7 to
1.8 dB above them. The model's A0 (41.3 dB at tt) is 0.6 dB above the loop gain of the ac testbench.

The calibration yield draws the untrimmed offset, the comparator offset and the carry error from the
spreads of 10 seeded runs at each corner, recorded in doc/yield.md, and runs the controller's search
on each draw. The largest residual over 100000 draws is 0.59 mV at ss_hot, so every draw at every
corner is trimmed to within 1.0 mV.

The noise is an estimate from .noise, because ngspice's devices make no noise in a transient and it
has no periodic noise analysis. The clocked comparator and the switches' charge injection are not in
the noise figure.

## Layout

| Block | Area | Matching |
|---|---|---|
| cc_ota | 4396.9 µm² | input pair ABBA with dummies, mirrors interdigitated, tail beside the pair, MIM capacitors over the PMOS mirrors |
| cc_trimdac | 24565 µm² | 64 units and the half unit in one array with dummy units around it, bit 5 on a checkerboard, small bits at the centre |

Both blocks are DRC clean and LVS matched. Centroid errors from `make centroid` are 0.000 pitch for
the pair and the mirrors, and at most 0.5 pitch from the array centre for each DAC bit.

![cc_ota](cc_ota.png)

![cc_trimdac](cc_trimdac.png)

The controller is taken through the stock OpenROAD flow on sky130hd (flow/run.sh) with the slow
(ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty views and a 5 % derate. These are the
kit's nearest views, and they lie just outside the supply and temperature range on either side. It routes with 0 violations, a worst setup slack of 77.8 ns and
a worst hold slack of 0.171 ns at 10 MHz (run A).

## Runs

| Run | Command | Date |
|---|---|---|
| A | `make test` through `.ci/run` on a fresh clone (`signoff run` on every configuration) | 2026-12-25 |
| B | `signoff sim signoff/catcal_ota.toml model --corner tt,ss_cold,ss_hot,ff_cold`, inside `make yield` | 2026-12-25 |
| C | `make datasheet-figures`, figures in doc/datasheet_figures.md | 2026-12-25 |
| D | `make yield`, recorded in doc/yield.md | 2026-12-25 |

All runs simulate cc_ota and cc_trimdac from their Magic extraction (capacitance only). Run A judges
the model's rows at tt (THD agreement, dynamic range) and at every corner (residual), and gives the
same figures as run B. The model's THD against the transistors at the other three corners is from
run B.
