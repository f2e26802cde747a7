* catcal_ctrl co-simulated through d_cosim, with the kit cells around it as on the chip

.subckt catcal_ctrl_cells vdig clk_src rst_n cal_en cmp c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk done

* clock and comparator enter through kit cells
xclk clk_src 0 0 vdig vdig clk sky130_fd_sc_hd__inv_1
xcmp cmp 0 0 vdig vdig cmp_d sky130_fd_sc_hd__buf_1

* the bridges' own 1 ns defaults would skew the edges
aadc [clk rst_n cal_en cmp_d] [d_clk d_rst_n d_cal_en d_cmp] to_digital
actrl [d_cmp d_cal_en d_rst_n d_clk] [d_done d_cmp_clk d_fb_open d_in_vcm d_half d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] controller
adac [d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_half d_in_vcm d_fb_open d_cmp_clk d_done]
+ [a_c0 a_c1 a_c2 a_c3 a_c4 a_c5 a_half a_in_vcm a_fb_open a_cmp_clk a_done] to_analog
.model to_digital adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.model controller d_cosim simulation="$ROOT/build/cosim/catcal_ctrl.so"

* outputs drive the ip through kit buffers
xb0 a_c0 0 0 vdig vdig c0 sky130_fd_sc_hd__buf_2
xb1 a_c1 0 0 vdig vdig c1 sky130_fd_sc_hd__buf_2
xb2 a_c2 0 0 vdig vdig c2 sky130_fd_sc_hd__buf_2
xb3 a_c3 0 0 vdig vdig c3 sky130_fd_sc_hd__buf_2
xb4 a_c4 0 0 vdig vdig c4 sky130_fd_sc_hd__buf_2
xb5 a_c5 0 0 vdig vdig c5 sky130_fd_sc_hd__buf_2
xbh a_half 0 0 vdig vdig half sky130_fd_sc_hd__buf_2
xbv a_in_vcm 0 0 vdig vdig in_vcm sky130_fd_sc_hd__buf_2
xbf a_fb_open 0 0 vdig vdig fb_open sky130_fd_sc_hd__buf_2
xbc a_cmp_clk 0 0 vdig vdig cmp_clk sky130_fd_sc_hd__buf_2
xbd a_done 0 0 vdig vdig done sky130_fd_sc_hd__buf_2
.ends catcal_ctrl_cells
