* catcal_fd: self-calibrating fully differential current-mirror ota buffer

.include cc_bias.spice
.include cc_fd_ota.spice
.include cc_cmfb.spice
.include cc_trimdac.spice
.include cc_switches.spice
.include cc_comparator.spice

.subckt catcal_fd vdd vss vinp vinn vcm outp outn iref c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp
xcore vdd vss vinp vinn vcm outp outn iref c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp
+ fbp fbp fbn fbn cmfb cmfb catcal_fd_core
.ends catcal_fd

* the leaves, with the switches' side of fbp and fbn (fbp_sw, fbn_sw) kept apart from the ota's, and
* the cmfb diode's side of cmfb (cmfb_sense) apart from the sinks', so that the loop testbenches can
* break both differential feedback paths and the common-mode loop there
.subckt catcal_fd_core vdd vss vinp vinn vcm outp outn iref c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp
+ fbp_sw fbp fbn_sw fbn cmfb_sense cmfb
xbias vdd vss iref vbn vbd cc_bias
xota vdd vss inp inn fbp fbn outp outn vbn cmfb tl tr cc_fd_ota
xcmfb vdd vss outp outn inp inn vbn cmfb_sense cc_cmfb
xdac vdd vss vbd c0 c1 c2 c3 c4 c5 half tl tr cc_trimdac
xswp vdd vss vinp vcm outp inp fbp_sw in_vcm fb_open cc_switches
xswn vdd vss vinn vcm outn inn fbn_sw in_vcm fb_open cc_switches
xcmp vdd vss outp outn cmp_clk cmp cc_comparator

* wire estimates between blocks, catcal_ota's where the net has a twin there, longer for the
* nets that reach both switches or both halves of the ota
cw_vbn vbn vss 35f
cw_vbd vbd vss 10f
cw_inp inp vss 25f
cw_inn inn vss 25f
cw_fbp fbp_sw vss 22f
cw_fbn fbn_sw vss 22f
cw_tl tl vss 14f
cw_tr tr vss 14f
cw_outp outp vss 28f
cw_outn outn vss 28f
cw_cmfb cmfb vss 10f
.ends catcal_fd_core
