# fd_cm_error, attempt 1: larger cmfb mirrors

The row's spread comes from the current ratios of cc_cmfb's mirrors (xpo against xpm1 to xpm3, and
the cmfb diode xncm against the sinks' cmfb parts xnc_n and xnc_p), each 1 to 4 µm² of gate. A ratio
error ε moves the output common mode by about ε·2n·kT/q, near 70 mV for each unit of ε, because the
sense pairs work in weak inversion.

The mirror devices were made larger at the same W/L: xpo, xpi and xpm1 to xpm3 at w = 4, l = 1
(pfet_01v8_lvt), xncm at w = 4, l = 1, and xnc_n and xnc_p at w = 16, l = 1. fd_cm was run over 10
seeds at tt and fd_ac at the four corners into 1.6 pF a side, on the schematic of cc_fd_ota and
cc_cmfb.

| Figure | Before | Attempt |
|---|---|---|
| CM error, worst of 10 seeds at tt (mV) | 23.9 | 37.1 |
| output CM against input CM, nominal, tt (mV) | −1.1 | +20.5 |
| CM phase margin, 1.6 pF, worst corner (°) | 67.9 | 45.2 |

The gates on the sense and cmfb nodes lowered both poles, and the ratio of the longer devices moved
the operating point by 20 mV. Not kept. A cut of the spread by three at the same poles needs about
nine times the mirrors' current, against the 20 µA that cc_cmfb may draw.
