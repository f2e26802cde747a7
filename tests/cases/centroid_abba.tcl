# pair as ABBA with end dummies, mirror in two rows
set placement(pair) {
    {D A B B A D}
}
set centroid(pair) common

set placement(mirror) {
    {P Q Q P}
    {Q P P Q}
}
set centroid(mirror) common

set terminals(pair) {A {inn tl tail} B {inp tr tail} D {vss vss vss}}
set terminals(mirror) {P {gl tl vdd} Q {gl nd vdd}}
