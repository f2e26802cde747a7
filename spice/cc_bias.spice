* cc_bias: tail reference and trim dac reference

.subckt cc_bias vdd vss iref vbn vbd

* gate link from the iref pad to the diode, a few squares of poly
xlink iref nir sky130_fd_pr__res_generic_po w=0.5 l=1

* delta-vgs cell
* wide and long for near weak inversion at 10 ua, so the cell current follows kT/q
xdiode nir nir vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* eight diode units on one source resistor, ln(8 iref / i) near 4.2 at 1.25 ua
xwide1 pcell nir cell_source vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xwide2 pcell nir cell_source vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xwide3 pcell nir cell_source vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xwide4 pcell nir cell_source vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xwide5 pcell nir cell_source vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xwide6 pcell nir cell_source vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xwide7 pcell nir cell_source vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xwide8 pcell nir cell_source vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* about 108 kohm, 0.13 v at 1.25 ua, for a 74 ua tail at tt and 27 C
xrcell cell_source vss vss sky130_fd_pr__res_high_po_0p35 l=107

* cell current into the tail diode, 1:8
* long l for ratio matching
xpcell pcell pcell vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptail1 vbn pcell vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptail2 vbn pcell vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptail3 vbn pcell vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptail4 vbn pcell vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptail5 vbn pcell vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptail6 vbn pcell vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptail7 vbn pcell vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptail8 vbn pcell vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail unit, the ota tail is eight of these and each level-shift sink two in series
xtail vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58

* iref into the dac reference, a copy of the iref diode
xcopy pgate nir vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* pmos mirror 2:1, iref in and 5 uA out to the dac reference
* long l for ratio matching, 2.5 uA a unit keeps vov near 0.28 V for headroom at 1.71 V
xpdiode0 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpdiode1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpdiode2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpdiode3 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcopy0 vbd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcopy1 vbd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* dac reference diode, 17 dac units in parallel for about 0.29 uA a unit
* the 5 uA copy charges vbd, about 1.3 pF, within a microsecond of the supply ramp
xunit0 vbd vbd vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit1 vbd vbd vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit2 vbd vbd vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit3 vbd vbd vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4 vbd vbd vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit5 vbd vbd vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit6 vbd vbd vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit7 vbd vbd vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit8 vbd vbd vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit9 vbd vbd vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit10 vbd vbd vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit11 vbd vbd vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit12 vbd vbd vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit13 vbd vbd vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit14 vbd vbd vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit15 vbd vbd vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit16 vbd vbd vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends cc_bias
