catcal_fd power: supply current in normal mode with calibration idle
.include ../spice/catcal_fd.spice
.include controller.spi

* the reference current is drawn from the ip's own supply
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg

vsigp sigp 0 0.9
xrinp sigp vinp 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vsign sign 0 0.9
xrinn sign vinn 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vvcm vcm_src 0 0.9
xrcm vcm_src vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.14
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

xdut vdd 0 vinp vinn vcm outp outn iref_pin c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp catcal_fd
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* out of reset, cal_en low
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 0.5u 0 0.502u {vdd})
ven cal_en 0 0
xctrl vdig clk_src rst_n cal_en cmp c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk done catcal_ctrl_cells

.control
set num_threads=1
save i(vdd) v(vdd) i(vdig) v(vdig)
tran 1n 5u

* the controller's kit cells run from vdig, which counts with the ip's own supply
let analog_power = -i(vdd) * v(vdd)
let digital_power = -i(vdig) * v(vdig)
meas tran average_analog avg analog_power from=3u to=5u
meas tran average_digital avg digital_power from=3u to=5u
let power_mw = (average_analog + average_digital) * 1e3
let vdd_mw = average_analog * 1e3
let vdig_mw = average_digital * 1e3
echo "power_mw = $&power_mw"
echo "vdd_mw = $&vdd_mw"
echo "vdig_mw = $&vdig_mw"
.endc
.end
