# the pair typed AABB
set placement(pair) {
    {D A A B B D}
}
set centroid(pair) common

set terminals(pair) {A {inn tl tail} B {inp tr tail} D {vss vss vss}}
