* two, extracted by Magic
.subckt two vdd vss r
C0 r vss
+ 2f
.ends
