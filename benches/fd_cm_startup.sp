catcal_fd cm_startup: output common mode against input common mode 1 us after a 1 us supply ramp
.include ../spice/catcal_fd.spice
.include fd_idle.spi

.param t_ramp=1u

* supply and reference ramped together, as at power-up
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
iref vdd iref_pin pwl(0 0 {t_ramp} 10u)
rref vdd iref_pin 10meg

* both inputs and the common mode at 0.9 v through 1 kohm kit poly
vsigp sigp 0 0.9
xrinp sigp vinp 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vsign sign 0 0.9
xrinn sign vinn 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vvcm vcm_src 0 0.9
xrcm vcm_src vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.14
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* control pins at code 32 in normal mode, their buffers on the ramping supply
xidle vdd c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk fd_idle
xdut vdd 0 vinp vinn vcm outp outn iref_pin c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp catcal_fd
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
set num_threads=1
save outp outn vinp vinn
tran 5n 2u
let output_cm = (v(outp) + v(outn)) / 2
let input_cm = (v(vinp) + v(vinn)) / 2
let last = length(time) - 1
let cm_error_mv = 1000 * abs(output_cm[$&last] - input_cm[$&last])
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
