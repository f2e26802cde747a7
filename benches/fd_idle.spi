* catcal_fd's control pins in normal mode at code 32, through kit buffers as from the controller

.subckt fd_idle vdd c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk
xbc0 0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbc1 0 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbc2 0 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbc3 0 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbc4 0 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbc5 vdd 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xbhalf 0 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
xbinvcm 0 0 0 vdd vdd in_vcm sky130_fd_sc_hd__buf_2
xbfb 0 0 0 vdd vdd fb_open sky130_fd_sc_hd__buf_2
xbclk 0 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
.ends fd_idle
