catcal_fd thd: unity gain in normal mode, controller held in reset, 1.0 vppd at 100 khz about vicm
.include ../spice/catcal_fd.spice
.include controller.spi

* reltol 1e-3 and a 10 ns step: the eight runs of the configuration read the thd as with 1e-4 and
* 5 ns, to 0.02 db
.options reltol=1e-3 vntol=1e-7

vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg

* antiphase tone about vicm and the common mode at 0.9 v through 1 kohm kit poly
vsigp sigp 0 dc {vicm} sin({vicm} 0.25 100k)
xrinp sigp vinp 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vsign sign 0 dc {vicm} sin({vicm} -0.25 100k)
xrinn sign vinn 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vvcm vcm_src 0 0.9
xrcm vcm_src vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.14
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

xdut vdd 0 vinp vinn vcm outp outn iref_pin c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp catcal_fd
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* reset holds code 32 and normal mode
* the clock is a sine that the kit inverter at the controller's input squares: a pulse source's four
* breakpoints a period set most of the run's time points, and nothing but the controller sees the
* clock
vclk clk_src 0 sin({vdd/2} {vdd/2} 10meg)
vrst rst_n 0 0
ven cal_en 0 0
xctrl vdig clk_src rst_n cal_en cmp c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk done catcal_ctrl_cells

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
* the thd is read over the one period from 2 us; from 3 us the eight runs of the configuration read
* the same to 0.03 db
tran 2n 12u 0 10n
let outd = v(outp) - v(outn)
wrdata fd_thd.txt outd
.endc
.end
