* cc_cmfb: output common mode against input common mode, sensed by two small pairs

.subckt cc_cmfb vdd vss outp outn inp inn vbn cmfb

* pair c, outp against inp
* lvt near weak inversion for gm at 1.75 ua. small, because their gate capacitance on the outputs
* and the sense nodes cost the cm loop 20 deg of phase margin at w = 16
xc1 sense_out outp tail_c vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as c1
xc2 sense_in inp tail_c vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* three eighths of a tail unit, 3.5 ua
xct tail_c vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pair d, outn against inn
* same as pair c
xd1 sense_out outn tail_d vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 sense_in inn tail_d vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdt tail_d vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* loads
* lvt, because a pfet_01v8 diode left the sense drains near 0.53 v at ss_cold, below the sources of
* the pair device at the 1.15 v crest. l = 1, so that the copies' ratio to xpo holds within 3.5 % at
* every corner although their vds differs (at l = 0.5 it ran 1.07 to 1.22), at 1 um2 of gate so that
* the sense node's pole stays above the cm crossover
xpo sense_out sense_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xpo, so both sides of each pair see the same drain voltage
xpi sense_in sense_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output side into the cmfb diode, 1:3
* three copies of xpo
xpm1 cmfb sense_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm2 cmfb sense_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm3 cmfb sense_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cmfb diode. w = 1.8 against 8 for the cmfb parts, so that the sense pairs sit balanced at the
* nominal part of every corner (within 4 mV)
xncm cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18

* wire estimates
cw_tail_c tail_c vss 2f
cw_tail_d tail_d vss 2f
cw_sense_out sense_out vss 3f
cw_sense_in sense_in vss 3f

.ends cc_cmfb
