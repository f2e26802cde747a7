# tail_headroom, attempt 1: a tail of eight units

The tail M9 was built from eight units of w = 8 µm, l = 1 µm in place of the first cut's sizing. The
headroom testbench was run at the four sign-off corners on the schematic.

| Corner | tail Vds − Vdsat (mV) |
|---|---|
| ss_cold | −6.3 |
| tt, ss_hot, ff_cold | 25 to 34 |

The tail's Vdsat was 83 mV, so the tail left saturation at the 0.65 V crest at ss_cold. Not kept.
