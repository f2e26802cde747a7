# fd_cm_error, attempt 3: the chain's ratios held over the corners

## What the spread is made of
The operating point of fd_cm was read at four seeds and at the nominal part of each corner (device
currents of cc_cmfb and of the sinks, read from `op`). At every seed read, the sense pairs' current
imbalance, over their gm, accounts for most of the output CM error (21.8 of 23.1 mV at tt, seed 7),
so the pairs' own offset is a small term. The error follows the gain of the chain from the sense
pairs to the sinks:

- xpm1 to xpm3 against xpo: the diode xpo sits at Vds = Vsg and the copies at vdd − cmfb. At
  l = 0.5 their ratio was 1.18 at tt and 1.07 at ss_cold at the nominal part, and 0.86 to 1.25
  over the seeds read.
- xnc against xncm: 4.0 to 4.6 over the seeds and corners read.
- the current that the cmfb part must carry, p5's current less the fixed part, which holds the trim
  DAC's common-mode current and the level shift's, and so does not follow vbn exactly.

## Variants
Each ran fd_noise and fd_ac at their corners and fd_cm over 10 seeds at the four corners, on the
schematic of cc_fd_ota and cc_cmfb; from N7 on, fd_thd (with fd_input_cm_thd) at its corners too.
N5's THD comes from a whole `signoff run`, N2 ran the nominal parts only, and an empty cell was not
run. "Nominal" is the signed CM error of the nominal part at each corner. The N series started from
the design before this attempt; the P series keeps its sinks and changes only cc_cmfb's mirror and
the fixed part.

| Variant | CM error, worst of 40 (mV) | nominal (mV) | CM PM, worst (°) | noise, ss_hot (µV) | THD, ss_cold, vicm 0.85 (dBc) |
|---|---|---|---|---|---|
| before: xnc w = 8, l = 0.5; xncm w = 2, l = 0.5; pmos w = 2, l = 0.5 | 37.2 | | 67.9 | 100.4 | −62.8 |
| N1: xnc w = 8, l = 1; xncm w = 2, l = 1 | 50.6 | +7.6 to +18.0 | 61.8 | 87.6 | |
| N2: N1 with the pmos at w = 1, l = 1 | | +22.5 to +27.0 | | | |
| N3: N2 with xnc at w = 10 | 20.9 | −7.4 to +1.5 | 41.2 | 88.0 | |
| N4: N2 with xnc w = 5, xncm w = 1 | 20.0 | −4.6 to +4.8 | 48.3 | 84.6 | |
| N5: N4 with the fixed part at six tail units, xncm w = 1.5 | 25.7 | −5.8 to +7.3 | 61.2 | 88.0 | −52.3 |
| N6: N5 with the pmos at w = 1.4, l = 1.4 | 23.9 | −5.5 to +8.1 | 53.4 | 88.0 | |
| N7: N5 with xnc at w = 8, l = 0.5 | 30.6 | −13.4 to −6.2 | 63.5 | 97.7 | −47.5 |
| N8: N5 with the fixed part at five units | 22.2 | −5.0 to +5.8 | 54.3 | 86.4 | −54.4 |
| N9: pmos w = 1, l = 1; xnc w = 12, l = 0.75; xncm w = 2.4, l = 0.75 | 20.2 | −5.9 to +1.3 | 45.6 | 92.5 | −60.7 |
| P2: pmos w = 1, l = 1; xncm w = 1.8 | 21.8 | +0.8 to +3.6 | 56.0 | 100.4 | −61.0 |
| P4: P2 with the fixed part at l = 0.75 | 21.6 | −3.7 to +3.5 | 56.0 | 99.6 | −54.5 |
| P5: P2 with the pmos at w = 1.4, l = 0.7 | 24.4 | −3.3 to +0.4 | 61.4 | 100.4 | −58.2 |

Two single runs of fd_thd at ss_cold, vicm 0.85, split N5's loss of THD: the pmos at w = 1, l = 1
alone gave −73.0 dBc, and xnc at w = 5, l = 1 (xncm w = 1, l = 1) alone −50.9 dBc. At the 0.6 V
trough the sinks' node sits near 0.20 V, and a narrow or long cmfb part there leaves saturation.

The pmos at l = 1 brought the mirror's ratio to 1.00 to 1.03 at every corner (N2, P2). The cmfb
parts at l = 1 cut their flicker noise, the largest share of fd_noise at ss_hot (35 % of the output
noise power came from xnc_n and xnc_p at l = 0.5 as flicker noise).

The CM loop's transconductance is the cmfb part's current over n·kT/q, since the sense pairs work in
weak inversion. With the cmfb part carrying 52 µA, gate added on cmfb or on the sense node brings
those poles down to the crossover (N3, N4, N9); carrying a third (N5), the loop keeps its margin but
the sinks' cmfb part lacks the range to follow the main tails at the trough.

## Outcome
P2 is kept: fd_cm_error 37.2 to 21.8 mV over the 40 runs, the nominal parts within 4 mV, and
fd_cm_phase_margin, fd_thd and fd_input_cm_thd still met, the last two with about 1° and 1 dB to
spare. fd_noise stays at 100.4 µV (P4 meets it at the cost of fd_input_cm_thd). The row stays
unmet. The spread left is the chain's mismatch, about ε·2n·kT/q, and larger mirrors cost the CM
phase margin (attempts 1 and 2, N6). What is left untried is a CMFB amplifier with gain ahead of the
chain, which divides the chain's ratio errors, with its own compensation for the extra pole.
