cc_trimdac full scale: code 63 into tl held at 1.0 V, vbd from a copy of the bias reference

* reference as in cc_bias: tail unit diode, four tail units in series, pfet mirror, eight-unit diode
.subckt reference vdd vss iref vbd
xtail iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xcopy1 pgate iref stack1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xcopy2 stack1 iref stack2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xcopy3 stack2 iref stack3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xcopy4 stack3 iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcopy vbd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtop0 vbd vbd mid0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbottom0 mid0 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtop1 vbd vbd mid1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbottom1 mid1 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtop2 vbd vbd mid2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbottom2 mid2 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtop3 vbd vbd mid3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbottom3 mid3 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtop4 vbd vbd mid4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbottom4 mid4 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtop5 vbd vbd mid5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbottom5 mid5 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtop6 vbd vbd mid6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbottom6 mid6 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtop7 vbd vbd mid7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbottom7 mid7 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends reference

vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg
xreference vdd 0 iref_pin vbd reference

* every bit on tl, the half unit parked on vdd
vtl tl 0 1.0
vtr tr 0 1.0
xdac vdd 0 vbd code code code code code code half tl tr cc_trimdac
vcode code 0 {vdd}
vhalf half 0 0

.control
set num_threads=1
op
let fullscale_ua = -i(vtl) * 1e6
let vbd_mv = v(vbd) * 1e3
echo "fullscale_ua = $&fullscale_ua"
echo "vbd_mv = $&vbd_mv"
.endc
.end
