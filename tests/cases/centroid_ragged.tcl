# rows of unequal length
set placement(pair) {
    {D A B B A D}
    {D B A A B}
}
set centroid(pair) common
