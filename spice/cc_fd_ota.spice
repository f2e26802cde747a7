* cc_fd_ota: fully differential current-mirror ota, two pairs on shared mirror nodes

.subckt cc_fd_ota vdd vss inp inn fbp fbn outp outn vbn cmfb tl tr

* pair a, inp against fbp
* as cc_ota's pair, lvt near weak inversion for headroom, w*l = 40 um2 for flicker
xm1a tr inp tail_a vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* same as m1a
xm2a tl fbp tail_a vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* eight tail units, cc_ota's tail, so each pair keeps cc_ota's gm
xm9a tail_a vbn vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22

* pair b, inn against fbn
* same as pair a
xm1b tl inn tail_b vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xm2b tr fbn tail_b vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xm9b tail_b vbn vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22

* pmos mirrors
* tl and tr each carry two half tails, about 88 ua. l = 0.75 for the output resistance of p5 and
* p6, which set the dc gain, with p3 and p4 alike so that the mirrors copy exactly and the sinks'
* fixed part can be set by tail units. w for cc_ota's source-gate drop at twice its current
xp3 tl gl vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.75 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
* k = 1, matches p3
xp5 outn gl vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.75 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
* same as p3
xp4 tr gr vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.75 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
* k = 1, matches p4
xp6 outp gr vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.75 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* level shift
* cc_ota's, about 70 kohm at 5 ua
xrl tl gl vss sky130_fd_pr__res_high_po_0p35 l=67
* same as xrl
xrr tr gr vss sky130_fd_pr__res_high_po_0p35 l=67
* about 2.7 pf in two plates, several times the gates on gl. twice this gained 0.2 deg of phase
* margin at ss_cold
xcl1 tl gl sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcl2 tl gl sky130_fd_pr__cap_mim_m3_1 w=26 l=26
* same as xcl
xcr1 tr gr sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcr2 tr gr sky130_fd_pr__cap_mim_m3_1 w=26 l=26
* cc_ota's sinks, two tail units in series, about 5 ua
xsl gl vbn shift_left vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xsl_bottom shift_left vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
* same as xsl
xsr gr vbn shift_right vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xsr_bottom shift_right vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58

* output sinks
* Each sink is a fixed part on vbn and a cmfb part, both under one cascode. The cascode holds the
* sinks' output resistance far above p5's, and lets the cmfb part stay short and small, so the
* cmfb node carries little gate and its pole sits far above the cm loop's crossover.
* short and wide for a low vdsat at the 0.65 v crest
xcas_n outn vcas sink_n vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
* fixed part, four tail units, about 37 ua. tail units track the pairs' tails, which carry most
* of p5's current, so the cmfb part's share moves little over the corners
xnf_n sink_n vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* cmfb part, the rest of p5's current, about 52 ua at tt, w = 8 against the cmfb diode's 1.8
xnc_n sink_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as the outn sink
xcas_p outp vcas sink_p vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xnf_p sink_p vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xnc_p sink_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode bias
* half a tail unit, about 4.6 ua
xcb_sink cas_pgate vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* long pmos mirror 1:1, small
xcb_diode cas_pgate cas_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb_copy vcas cas_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* narrow and long, vcas near 0.97 v, which leaves the sink nodes near 0.26 v
xcb_gate vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cw_tail_a tail_a vss 4f
cw_tail_b tail_b vss 4f
cw_gl gl vss 5f
cw_gr gr vss 5f
cw_shift_left shift_left vss 2f
cw_shift_right shift_right vss 2f
cw_sink_n sink_n vss 3f
cw_sink_p sink_p vss 3f
cw_vcas vcas vss 4f
cw_cas_pgate cas_pgate vss 2f

.ends cc_fd_ota
