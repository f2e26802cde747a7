# rows of unequal length
set placement(pair) {
    {D A B B A D}
    {D B A A B}
}
set centroid(pair) common

set terminals(pair) {A {inn tl tail} B {inp tr tail} D {vss vss vss}}
