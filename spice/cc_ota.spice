* cc_ota: current-mirror ota, k = 1

.subckt cc_ota vdd vss inp inn out vbn tl tr

* input pair
* lvt near weak inversion for headroom, w*l = 40 um2 for flicker
xm1 tl inn tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* same as m1
xm2 tr inp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* tail
* eight tail units of the bias diode, 80 ua
* short and wide for a low vdsat at the 0.65 V crest
xm9 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22

* pmos mirrors
* the diode gates sit one level shift below tl and tr. a plain pfet_01v8 diode drops about 1.2 v
* at ss_cold, which leaves tl near 0.47 v and puts the pair in triode at the 1.15 v crest.
* wide for a small source-gate drop, short l keeps the tl pole high. l = 0.55 rather than 0.5 for
* p6's output conductance, which sets the open-loop gain at ss_hot
xp3 tl gl vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.55 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* k = 1, matches p3
xp5 nd gl vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.55 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* same as p3
xp4 tr gr vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.55 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* k = 1, matches p4
xp6 out gr vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.55 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* level shift
* about 70 kohm, 0.35 V shift at 5 ua
xrl tl gl vss sky130_fd_pr__res_high_po_0p35 l=67
* same as xrl
xrr tr gr vss sky130_fd_pr__res_high_po_0p35 l=67
* about 0.8 pf, several times the two gates and their wiring, so the mirror sees nearly all of tl
* above a few mhz. at 0.4 pf the divider lost 2 deg of phase margin at ss_cold with low r and c
xcl tl gl sky130_fd_pr__cap_mim_m3_1 w=14 l=28
* same as xcl
xcr tr gr sky130_fd_pr__cap_mim_m3_1 w=14 l=28
* two tail units in series, about 5 ua
* four times the area of half a unit at the same current, which more than halves the sinks' share
* of the offset, and a stack of the diode's own unit follows it over process and temperature
xsl gl vbn shift_left vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xsl_bottom shift_left vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
* same as xsl
xsr gr vbn shift_right vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xsr_bottom shift_right vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58

* nmos mirror
* gm/id near 7.5, where vgs at the mirror current hardly moves with temperature. nd then moves
* about 20 mv from -40 to 85 C, so the vds differences of p5 against p6 and of n7 against n8
* hardly move the offset once the code is held. l = 1.25 gives back the phase margin at ss_cold with
* low resistors and capacitors that the longer pmos mirrors cost. Two fingers of 3.5 are written as
* drawn, because the models are binned by finger width and one finger of 7 reads 0.45 dB more gain.
xn7 nd nd vss vss sky130_fd_pr__nfet_01v8 w=7 l=1.25 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
* matches n7
xn8 out nd vss vss sky130_fd_pr__nfet_01v8 w=7 l=1.25 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16

.ends cc_ota
