# tail_headroom, attempt 3: a wider, then a shorter tail unit

Two tail units were tried, each run with the headroom testbench at the four sign-off corners on the
schematic.

| Tail unit | ss_cold (mV) | tt, ss_hot, ff_cold (mV) |
|---|---|---|
| w = 32 µm, l = 1 µm | 23.4 | 64 to 69 |
| w = 16 µm, l = 0.5 µm (same area) | 28.4 | 70 to 74 |

The shorter unit is kept. The pair's Vgs of about 0.575 V at ss_cold leaves the tail node near 76 mV,
and a saturated nfet_01v8 tail at 80 µA and −40 °C needs at least about 33 mV of Vdsat however wide
it is, so no tail reaches 50 mV there. A pair four times wider (w = 320 µm) gives 64.5 mV but 45° of
phase margin at ss_cold. With the core drawn and extracted the kept design gives 28.7 mV at ss_cold.
