catcal_fd input_cm: closed-loop differential offset trimmed at 0.9 V input common mode, then read at 0.85 and 0.95 V with the code held
.include ../spice/catcal_fd.spice

vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg

* both inputs and the common mode at 0.9 v through 1 kohm kit poly
vsigp sigp 0 0.9
xrinp sigp vinp 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vsign sign 0 0.9
xrinn sign vinn 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vvcm vcm_src 0 0.9
xrcm vcm_src vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.14
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* code bits, stepped by alter, starting at code 32
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}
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
save outp outn vinp vinn vdd

* The mismatch draw is made once, when the netlist is read, so every operating point below sees
* the same part. Each plot is dropped before the next point, so a point that does not converge
* stops the run on a missing vector instead of reading the previous one.

* search at 0.9 v
.include fd_search.spi

* both inputs at 0.85 v and at 0.95 v with the code held, vcm at 0.9 v
alter vsigp dc = 0.85
alter vsign dc = 0.85
destroy all
op
let offset_low = 1000 * abs(v(outp) - v(outn) - v(vinp) + v(vinn))
set low_mv = $&offset_low
alter vsigp dc = 0.95
alter vsign dc = 0.95
destroy all
op
let offset_high = 1000 * abs(v(outp) - v(outn) - v(vinp) + v(vinn))
set high_mv = $&offset_high

let offset_low_mv = $low_mv
let offset_high_mv = $high_mv
let offset_mv = offset_low_mv
if offset_high_mv > offset_low_mv
  let offset_mv = offset_high_mv
end
echo "offset_low_mv = $&offset_low_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
