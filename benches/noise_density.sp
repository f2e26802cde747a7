catcal_ota noise density: input-referred noise spectrum in unity gain, 100 hz to 100 mhz, written for plots
.include ../spice/catcal_ota.spice

* klu gives wrong .noise results here
.options sparse

vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg

* input and common mode through 1 kohm kit poly
vsig sig 0 dc 0.9 ac 1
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsig dec 20 100 100meg
setplot noise1
wrdata noise_density.txt inoise_spectrum onoise_spectrum

* 20 points a decade from 100 hz, so 1 khz and 1 mhz are points 20 and 80
let density_1k_nv = inoise_spectrum[20] * 1e9
let density_1meg_nv = inoise_spectrum[80] * 1e9
echo "density_1k_nv = $&density_1k_nv"
echo "density_1meg_nv = $&density_1meg_nv"
.endc
.end
