catcal_fd trim: closed-loop differential output at codes 0, 32 and 63
.include ../spice/catcal_fd.spice

vdd vdd 0 {vdd}
.param iref_ua=10
iref vdd iref_pin {iref_ua*1u}
rref vdd iref_pin 10meg

* both inputs and the common mode at 0.9 v through 1 kohm kit poly
vsigp sigp 0 0.9
xrinp sigp vinp 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vsign sign 0 0.9
xrinn sign vinn 0 sky130_fd_pr__res_high_po_1p41 l=3.14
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
xbhalf 0 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
xbinvcm 0 0 0 vdd vdd in_vcm sky130_fd_sc_hd__buf_2
xbfb 0 0 0 vdd vdd fb_open sky130_fd_sc_hd__buf_2
xbclk 0 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

xdut vdd 0 vinp vinn vcm outp outn iref_pin c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp catcal_fd
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
set num_threads=1
save outp outn vinp vinn vdd xdut.xcore.tl xdut.xcore.tr xdut.cmfb

* each plot is dropped before the next point, so a point that does not converge stops the run
destroy all
op
set supply = $&v(vdd)
let offset = v(outp) - v(outn) - v(vinp) + v(vinn)
set out0 = $&offset
let common = (v(outp) + v(outn)) / 2
echo "code 0: outp $&v(outp) V, outn $&v(outn) V, cm $&common V, tl $&v(xdut.xcore.tl) V, tr $&v(xdut.xcore.tr) V, cmfb $&v(xdut.cmfb) V"

* code 32
alter vcode5 dc = $supply
destroy all
op
let offset = v(outp) - v(outn) - v(vinp) + v(vinn)
set out32 = $&offset
let common = (v(outp) + v(outn)) / 2
echo "code 32: outp $&v(outp) V, outn $&v(outn) V, cm $&common V, tl $&v(xdut.xcore.tl) V, tr $&v(xdut.xcore.tr) V, cmfb $&v(xdut.cmfb) V"

* code 63
alter vcode0 dc = $supply
alter vcode1 dc = $supply
alter vcode2 dc = $supply
alter vcode3 dc = $supply
alter vcode4 dc = $supply
destroy all
op
let offset = v(outp) - v(outn) - v(vinp) + v(vinn)
set out63 = $&offset
let common = (v(outp) + v(outn)) / 2
echo "code 63: outp $&v(outp) V, outn $&v(outn) V, cm $&common V, tl $&v(xdut.xcore.tl) V, tr $&v(xdut.xcore.tr) V, cmfb $&v(xdut.cmfb) V"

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
