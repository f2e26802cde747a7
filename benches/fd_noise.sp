catcal_fd noise: differential input-referred noise in unity gain, 1 khz to 10 mhz
.include ../spice/catcal_fd.spice
.include fd_idle.spi

* klu gives wrong .noise results here
.options sparse

vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg

* the differential source is split half a side in antiphase, so inoise is referred to vinp - vinn
vsig sigd 0 dc 0 ac 1
epos sigp midp sigd 0 0.5
vmidp midp 0 0.9
eneg sign midn sigd 0 -0.5
vmidn midn 0 0.9

* inputs and the common mode through 1 kohm kit poly
xrinp sigp vinp 0 sky130_fd_pr__res_high_po_1p41 l=3.14
xrinn sign vinn 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vvcm vcm_src 0 0.9
xrcm vcm_src vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.14
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

xidle vdd c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk fd_idle
xdut vdd 0 vinp vinn vcm outp outn iref_pin c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp catcal_fd
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
set num_threads=1
noise v(outp, outn) vsig dec 20 1k 10meg 1
setplot noise2
let noise_uvrms = inoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
