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
