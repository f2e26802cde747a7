# a row cut short and a brace lost
set placement(pair) {
    {D A B B A D}
    {D B A A
}
set centroid(pair) common

set terminals(pair) {A {inn tl tail} B {inp tr tail} D {vss vss vss}}
