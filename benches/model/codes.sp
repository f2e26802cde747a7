catcal_ota model: closed-loop output at codes 0, 31, 32 and 63

vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg

* input and common mode through 1 kohm kit poly
vsig sig 0 0.9
xrin sig vin 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vvcm vcm_src 0 0.9
xrcm vcm_src vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.14
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* code bits, stepped by alter
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
xbc0 code0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbc1 code1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbc2 code2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbc3 code3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbc4 code4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbc5 code5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2

* normal mode, comparator idle
vlow low 0 0
xbhalf low 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
xbinvcm low 0 0 vdd vdd in_vcm sky130_fd_sc_hd__buf_2
xbfb low 0 0 vdd vdd fb_open sky130_fd_sc_hd__buf_2
xbclk low 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

xdut vdd 0 vin vcm out iref_pin c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp catcal_ota
cload out 0 {cload}

.control
set num_threads=1
save out vdd

destroy all
op
set out0 = $&v(out)
set supply = $&v(vdd)

alter vcode0 dc = $supply
alter vcode1 dc = $supply
alter vcode2 dc = $supply
alter vcode3 dc = $supply
alter vcode4 dc = $supply
destroy all
op
set out31 = $&v(out)

alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = $supply
destroy all
op
set out32 = $&v(out)

alter vcode0 dc = $supply
alter vcode1 dc = $supply
alter vcode2 dc = $supply
alter vcode3 dc = $supply
alter vcode4 dc = $supply
destroy all
op
set out63 = $&v(out)

echo "out0_v = $out0"
echo "out31_v = $out31"
echo "out32_v = $out32"
echo "out63_v = $out63"
.endc
.end
