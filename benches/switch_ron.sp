switch_ron: on-resistance of the input and feedback switches over the signal range

.include ../spice/cc_switches.spice

vdd vdd 0 {vdd}
vsig sig 0 0.9
vmid mid 0 0.9

* controls
vlow low 0 0
xbl0 low 0 0 vdd vdd ctl_low sky130_fd_sc_hd__buf_2
xbh0 vdd 0 0 vdd vdd ctl_high sky130_fd_sc_hd__buf_2

* s1 and s3 closed, signal on vin and out
xra1 sig vin_a 0 sky130_fd_pr__res_high_po_1p41 l=3.24
xra3 sig out_a 0 sky130_fd_pr__res_high_po_1p41 l=3.24
xrav mid vcm_a 0 sky130_fd_pr__res_high_po_1p41 l=3.24
xa vdd 0 vin_a vcm_a out_a inp_a inn_a ctl_low ctl_low cc_switches
ia1 inp_a 0 10u
ia3 inn_a 0 10u

* s2 and s4 closed, signal on vcm
xrbi mid vin_b 0 sky130_fd_pr__res_high_po_1p41 l=3.24
xrbo mid out_b 0 sky130_fd_pr__res_high_po_1p41 l=3.24
xrbv sig vcm_b 0 sky130_fd_pr__res_high_po_1p41 l=3.24
xb vdd 0 vin_b vcm_b out_b inp_b inn_b ctl_high ctl_high cc_switches
ib2 inp_b 0 10u
ib4 inn_b 0 10u

.control
set num_threads=1
save vin_a inp_a out_a inn_a vcm_b inp_b inn_b
dc vsig 0.6 1.2 0.01
let ron1 = (v(vin_a) - v(inp_a)) / 10u
let ron3 = (v(out_a) - v(inn_a)) / 10u
let ron2 = (v(vcm_b) - v(inp_b)) / 10u
let ron4 = (v(vcm_b) - v(inn_b)) / 10u
let ron_s1 = vecmax(ron1)
let ron_s3 = vecmax(ron3)
let ron_max = vecmax(ron1)
if ron_s3 > ron_max
  let ron_max = ron_s3
end
let ron_vcm = vecmax(ron2)
if vecmax(ron4) > ron_vcm
  let ron_vcm = vecmax(ron4)
end
echo "ron_s1_ohm = $&ron_s1"
echo "ron_s3_ohm = $&ron_s3"
echo "ron_max_ohm = $&ron_max"
echo "ron_vcm_max_ohm = $&ron_vcm"
.endc

.end
