* catcal_ota, extracted by Magic
.subckt catcal_ota vdd vss a
X0 inner a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 a vss 6f
C1 inner vss 4.0e-15
C2 a inner 1f
C3 xcore_xone_n vss 2f
.ends
