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
  phase margin at ss_cold. The row stays pending at 28.4 mV.
- **DC gain 40.5 to 42.3 dB against the 44 dB planned.** Output resistance is 170 to 200 kΩ, and the
  5 µA of level-shift current in the output branches costs about 1 dB. Not fixed, because THD has
  more than 15 dB of margin.
- **Fatal model error for nfet_01v8 w = 4, l = 1, nf = 2** ("Dsub negative" on 2 µm fingers). Fix:
  single-finger level-shift sinks.

## cc_trimdac and cc_bias

- **Trim reach 12.7 mV at ss_cold with Iu = 0.20 µA.** gm1 came out near 850 µS at tt and 970 µS
  cold rather than the planned 600 µS. Fix: Iu of 0.27 µA, which costs 17.5 µA in the DAC against
  14 µA planned. Reach is now 17.6 mV at ss_cold.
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

## System

- **Offset before trim still drifting 4 µs after the supply ramp.** vbd carries several picofarads of
  unit gates fed by about 2 µA, so the DAC current reaches 99 % only 5.8 µs after the ramp. Fix in the
  system testbench: enable at 9.05 µs, 8 µs after the ramp ends. The datasheet states the wait.
