* cc_bias: tail reference and trim dac reference

.subckt cc_bias vdd vss iref vbn vbd

* gate link from the iref pad to the diode, a few squares of poly
xlink iref vbn sky130_fd_pr__res_generic_po w=0.5 l=1

* tail unit, the ota tail is eight of these
xtail vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58

* four tail units in series, about 2.4 uA for the dac reference
* a narrow copy loses 18 % at ss and -40 C, the series stack holds its ratio within 2 %
xcopy1 pgate vbn stack1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xcopy2 stack1 vbn stack2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xcopy3 stack2 vbn stack3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xcopy4 stack3 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58

* long l, strong inversion for ratio matching, vov kept near 0.25 V for headroom at 1.71 V
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcopy vbd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* dac reference diode, eight dac units in parallel for about 0.28 uA a unit
xtop0 vbd vbd mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbottom0 mid vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtop1 vbd vbd mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbottom1 mid vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtop2 vbd vbd mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbottom2 mid vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtop3 vbd vbd mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbottom3 mid vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtop4 vbd vbd mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbottom4 mid vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtop5 vbd vbd mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbottom5 mid vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtop6 vbd vbd mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbottom6 mid vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtop7 vbd vbd mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbottom7 mid vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58

* wire estimates
cw_pgate pgate vss 2f
cw_stack1 stack1 vss 2f
cw_stack2 stack2 vss 2f
cw_stack3 stack3 vss 2f
cw_mid mid vss 3f
.ends cc_bias
