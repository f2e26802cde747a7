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

Every figure below is from the schematic of the first cut with estimated wire loads. The rows come
from `make test` (`signoff run signoff/catcal_ota.toml`) on a fresh clone. The figures that no row
judges yet (DC loop gain, LSB, and THD, UGB and phase margin, whose rows need the extracted core) come
from `signoff sim signoff/catcal_ota.toml BENCH --corner CORNER` on the same circuit. Offsets are
nominal except where seeds are named.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| offset after trim (mV) | ≤ 1.0 | 0.293 | 0.317 | 0.108 | 0.010 | system |
| offset after trim, worst of 10 seeds (mV) | ≤ 1.0 | 0.356 | 0.311 | 0.317 | 0.400 | system |
| offset before trim (mV) | | 0.293 | 0.291 | 0.683 | 0.010 | system |
| offset before trim, worst of 10 seeds (mV) | | 2.34 | 2.31 | 2.49 | 2.67 | system |
| done after enable (µs) | ≤ 8 | 6.40 | 6.40 | 6.40 | 6.40 | system |
| THD after calibration, 2.4 pF (dBc) | ≤ −60 | −79.0 | −79.0 | −77.8 | −80.7 | system |
| THD, 2.4 pF (dBc), needs extraction | ≤ −60 | −79.0 | −81.8 | −76.4 | −80.7 | thd |
| UGB, 2.4 pF (MHz), needs extraction | ≥ 25 | 47.3 | 51.8 | 42.1 | 53.4 | ac |
| phase margin, 1.6 pF (°), needs extraction | ≥ 55 | 69.9 | 63.5 | 68.8 | 70.6 | ac |
| DC loop gain (dB) | | 41.0 | 41.8 | 39.9 | 41.8 | ac |
| noise, 1 kHz to 10 MHz (µVrms) | ≤ 100 | 57.3 | 53.6 | 64.3 | 51.3 | noise |
| trim reach (mV) | ≥ 15 | 22.2 | 19.2 | 25.0 | 19.6 | trim |
| LSB (mV) | | 0.714 | 0.618 | 0.806 | 0.630 | trim |
| supply power (mW) | ≤ 0.5 | 0.408 | | | | power |
| pair Vds − Vdsat (mV) | ≥ 50 | 381 | 252 | 382 | 374 | headroom |
| tail Vds − Vdsat (mV) | ≥ 50 | 74.4 | 28.4 | 72.5 | 70.2 | headroom |
| Ron of S1 and S3 (Ω) | ≤ 2000 | 632 | 1330 | 918 | 418 | switch_ron |
| comparator, 1 mV resolved (ns) | ≤ 10 | 1.09 | 1.11 | 1.40 | 0.83 | comparator |
| comparator offset σ, 10 seeds (mV) | ≤ 5 | 3.04 | | | | comparator |
| DAC carry 31→32, 10 seeds at tt (LSB) | ≤ 0.25 | 0.106 | | | | dac |

The THD, UGB and phase-margin rows of the specification are judged on the extracted core, which
is not drawn yet. Their benches fail on schematics, so these rows stand in signoff/pending with the
schematic figures above. The tail headroom row is missed at ss_cold and is pending too. The
controller passes its own bench (`logic`: 0 failures over 396 searches from placed offsets and 134
aborts) and the Icarus reset test (0 unknown outputs). The run of `make test` took 16 minutes on
8 cores.

## Use

```
make        # builds the controller's d_cosim library with Verilator (ngspice vlnggen)
make sim    # runs the whole IP at tt and prints its figures
make test   # pytest, then signoff run on every configuration in signoff/, then the pending list
```

`signoff` is a tool this project needs: it runs the benches at the corners and holds each figure to
the specification's locked limits. Its last line decides. Only SIGNOFF PASS is signed off, and
SIGNOFF OPEN means that everything that failed is in signoff/pending, the list of what is not met or
not built yet. The other tools are ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with
NumPy and pytest, and the sky130A PDK under $PDK_ROOT.

## Layout of the project

| Path | Holds |
|---|---|
| spice/ | one subcircuit a file, and catcal_ota.spice |
| rtl/, tb/ | catcal_ctrl.sv, its d_cosim wrapper, its bench and reset test |
| benches/ | ngspice testbenches, one a bench |
| catcal/ | Python: harmonics.py (THD), offset.py (offset readout), extracted.py |
| tests/ | pytest, with cases/ |
| signoff/ | catcal_ota.toml, the locked limits, pending |
| doc/ | design_review.rst, failures.md |
