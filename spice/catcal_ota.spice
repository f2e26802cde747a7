* catcal_ota: self-calibrating current-mirror ota buffer

.include cc_bias.spice
.include cc_ota.spice
.include cc_trimdac.spice
.include cc_switches.spice
.include cc_comparator.spice

.subckt catcal_ota vdd vss vin vcm out iref c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp
xcore vdd vss vin vcm out iref c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp inn inn catcal_ota_core
.ends catcal_ota

* the leaves, with the switches' side of inn (inn_sw) kept apart from the ota's, so that the loop
* testbenches can break the feedback there with a probe
.subckt catcal_ota_core vdd vss vin vcm out iref c0 c1 c2 c3 c4 c5 half in_vcm fb_open cmp_clk cmp inn_sw inn
xbias vdd vss iref vbn vbd cc_bias
xota vdd vss inp inn out vbn tl tr cc_ota
xdac vdd vss vbd c0 c1 c2 c3 c4 c5 half tl tr cc_trimdac
xsw vdd vss vin vcm out inp inn_sw in_vcm fb_open cc_switches
xcmp vdd vss out vcm cmp_clk cmp cc_comparator

* wire estimates between blocks, each at least the drawn macro's top-level wiring (make wires)
cw_vbn vbn vss 25f
cw_vbd vbd vss 10f
cw_inp inp vss 25f
cw_inn inn_sw vss 22f
cw_tl tl vss 12f
cw_tr tr vss 14f
cw_out out vss 28f
.ends catcal_ota_core
