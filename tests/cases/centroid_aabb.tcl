# the pair typed AABB
set placement(pair) {
    {D A A B B D}
}
set centroid(pair) common
