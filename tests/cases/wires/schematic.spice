* a top level of two blocks with its wire estimates
.subckt catcal_ota vdd vss a
xcore vdd vss a inner inner catcal_ota_core
.ends catcal_ota

.subckt catcal_ota_core vdd vss a b_sw b
xone vdd vss a b_sw one
xtwo vdd vss b two
cw_a a vss 4f
cw_b b_sw vss 3f
.ends catcal_ota_core
