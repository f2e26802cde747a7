catcal_ota trim: closed-loop output at codes 0, 32 and 63
.include ../spice/catcal_ota.spice

vdd vdd 0 {vdd}
* iref_ua is swept for the reach against the reference's tolerance
.param iref_ua=10
iref vdd iref_pin {iref_ua*1u}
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
save out vin vdd xdut.xcore.tl xdut.xcore.tr

* Every plot is dropped before the next operating point, so a point that does not converge leaves
* no v(out) behind and the run stops on the missing vector instead of reading the previous code.
destroy all
op
set out0 = $&v(out)
set supply = $&v(vdd)
echo "code 0: out $&v(out) V, in $&v(vin) V, tl $&v(xdut.xcore.tl) V, tr $&v(xdut.xcore.tr) V"

* code 32
alter vcode5 dc = $supply
destroy all
op
set out32 = $&v(out)
echo "code 32: out $&v(out) V, in $&v(vin) V, tl $&v(xdut.xcore.tl) V, tr $&v(xdut.xcore.tr) V"

* code 63
alter vcode0 dc = $supply
alter vcode1 dc = $supply
alter vcode2 dc = $supply
alter vcode3 dc = $supply
alter vcode4 dc = $supply
destroy all
op
set out63 = $&v(out)
echo "code 63: out $&v(out) V, in $&v(vin) V, tl $&v(xdut.xcore.tl) V, tr $&v(xdut.xcore.tr) V"

* figures
let low_side = 1000 * abs($out0 - $out32)
let high_side = 1000 * abs($out63 - $out32)
let range = low_side
if high_side < low_side
  let range = high_side
end
let lsb = 1000 * abs($out0 - $out63) / 63
echo "range_mv = $&range"
echo "lsb_mv = $&lsb"
.endc
.end
