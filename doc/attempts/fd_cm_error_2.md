# fd_cm_error, attempt 2: cmfb mirrors a little larger, tails a little wider

After attempt 1, the mirror devices were made larger by less, so that the poles on the sense and
cmfb nodes moved less. Each variant ran fd_cm over 10 seeds at the four corners and fd_ac at the
four corners (1.6 and 2.4 pF a side), on the schematic of cc_fd_ota and cc_cmfb, into the design
as it stood before attempt 3 (xnc at w = 8, l = 0.5; xpo, xpi, xpm1 to xpm3 at w = 2, l = 0.5).

| Variant | CM error, worst of 40 runs (mV) | CM phase margin, 1.6 and 2.4 pF over the corners (°) |
|---|---|---|
| before | 37.2 (ss_cold, seed 7) | 67.9 to 75.8 |
| a: pmos w = 3, l = 0.8; xncm w = 3, l = 0.75; xnc w = 12, l = 0.75; sense tails w = 7 | 24.8 | 53.6 to 57.6 |
| b: pmos w = 3, l = 0.6; xncm and xnc at l = 0.75; sense tails w = 7 | 24.7 | 57.8 to 61.4 |
| c: pmos w = 3, l = 0.8 only; sense tails w = 7 | 25.1 | 58.3 to 60.1 |
| b, with the sense pairs at w = 6, l = 1.5 | 25.0 | 53.4 at the worst corner |

Each variant cut the worst case by about a third and cost 7 to 14° of CM phase margin; variant a
missed the 55° row. The larger sense pairs did not move the worst seed, so their own offset was
not the main term. None was kept: attempt 3 looked for the cause of the spread first.
