# tail_headroom, attempt 2: an input pair twice as wide

The nfet_01v8_lvt input pair was made twice as wide, which lowers its Vgs and raises the tail node.
The headroom and ac testbenches were run at the four sign-off corners on the schematic.

The tail gained 12 mV at ss_cold, which still leaves it below 50 mV, and the phase margin into
1.6 pF fell by 6°, because the pair's gate capacitance loads the mirror nodes. Not kept.
