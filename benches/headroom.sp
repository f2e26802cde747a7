catcal_ota headroom: input pair and tail margin at both crests of the input swing
.include ../spice/catcal_ota.spice

vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg

* input and common mode through 1 kohm kit poly
vsig sig 0 0.65
xrin sig vin 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vvcm vcm_src 0 0.9
xrcm vcm_src vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.14
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* code 32, normal mode
vlow low 0 0
xbc0 low 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbc1 low 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbc2 low 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbc3 low 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbc4 low 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbc5 vdd 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xbhalf low 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
xbinvcm low 0 0 vdd vdd in_vcm sky130_fd_sc_hd__buf_2
xbfb low 0 0 vdd vdd fb_open sky130_fd_sc_hd__buf_2
xbclk low 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

xdut vdd 0 vin vcm out iref_pin c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp catcal_ota
cload out 0 {cload}

* replicas of the pair and the tail at the drawn devices' terminal voltages
* Extraction renumbers the devices of cc_ota, so their operating points cannot be read by name.
* Each replica has the schematic size and sits at the same gate, drain and source voltages.
ed1 d1 0 xdut.xcore.tl 0 1
eg1 g1 0 xdut.inn 0 1
ed2 d2 0 xdut.xcore.tr 0 1
eg2 g2 0 xdut.xcore.inp 0 1
es s 0 xdut.xcore.xota.tail 0 1
egt gt 0 xdut.xcore.vbn 0 1
xrep1 d1 g1 s 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xrep2 d2 g2 s 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xrept s gt 0 0 sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22

.control
set num_threads=1

* low crest
op
let pair1 = @m.xrep1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair2 = @m.xrep2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail = @m.xrept.msky130_fd_pr__nfet_01v8[vds] - @m.xrept.msky130_fd_pr__nfet_01v8[vdsat]
if pair2 < pair1
  let pair1 = pair2
end
set pair_low = $&pair1
set tail_low = $&tail
echo "input 0.65 V: out $&v(out) V, tl $&v(xdut.xcore.tl) V, tr $&v(xdut.xcore.tr) V, tail node $&v(xdut.xcore.xota.tail) V"

* high crest
alter vsig dc = 1.15
op
let pair1 = @m.xrep1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair2 = @m.xrep2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail = @m.xrept.msky130_fd_pr__nfet_01v8[vds] - @m.xrept.msky130_fd_pr__nfet_01v8[vdsat]
if pair2 < pair1
  let pair1 = pair2
end
echo "input 1.15 V: out $&v(out) V, tl $&v(xdut.xcore.tl) V, tr $&v(xdut.xcore.tr) V, tail node $&v(xdut.xcore.xota.tail) V"

* worst of both crests
let pair_low = $pair_low
let tail_low = $tail_low
if pair_low < pair1
  let pair1 = pair_low
end
if tail_low < tail
  let tail = tail_low
end
let pair_margin_mv = 1000 * pair1
let tail_margin_mv = 1000 * tail
echo "pair_margin_mv = $&pair_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"
.endc
.end
