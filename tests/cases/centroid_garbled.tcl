# a row cut short and a brace lost
set placement(pair) {
    {D A B B A D}
    {D B A A
}
set centroid(pair) common
