* one, extracted by Magic
.subckt one vdd vss p q
C0 p vss 2f
C1 q vss 1f
.ends
